* Semkeep read-bitline precharge
.subckt semkeep_precharge RBL PRE_N VDD

* restores a 0.6 V droop on 25 fF within 1.5 ns at fs_hot
xmp RBL PRE_N VDD VDD sg13_lv_pmos w=1u l=0.13u

.ends semkeep_precharge
