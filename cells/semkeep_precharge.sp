* Semkeep read-bitline precharge
.subckt semkeep_precharge RBL PRE_N VDD

* sizing: lv_pmos fs_hot L=0.13 gm/ID 4, 59 uA/um at 0.87 V, so about 0.3 ns to restore 0.6 V on 25 fF
* against the 1.5 ns budget at fs_hot; the margin covers the cells that still conduct as RWL returns
xmp RBL PRE_N VDD VDD sg13_lv_pmos w=1u l=0.13u

.ends semkeep_precharge
