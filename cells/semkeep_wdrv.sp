* Semkeep write-bitline driver
.subckt semkeep_wdrv DQ WBL VDD VSS

* input stage, one kit-inverter load on DQ
xmn1 DQB DQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmp1 DQB DQ VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* output stage, 16 MW drains plus wire
xmn2 WBL DQB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmp2 WBL DQB VDD VDD sg13_lv_pmos w=1u l=0.13u

.ends semkeep_wdrv
