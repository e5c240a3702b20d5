* headers of the cells that the column_read, offset and neighbours runs list, bodies cut
* semkeep_column, extracted by Magic
.subckt semkeep_column RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 PRE_N SAE DQ VREF Q VDD VSS
X0 rbl xc15_sn RWL15 VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
.ends semkeep_column

* semkeep_sense, extracted by Magic
.subckt semkeep_sense RBL VREF SAE Q VDD VSS
X0 VSS VSS VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=14.40925p ps=97.34u w=2u l=0.5u pre_layout=0
.ends semkeep_sense

* semkeep_column_x3, extracted by Magic
.subckt semkeep_column_x3 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 PRE_N SAE DQ0 DQ1 DQ2 VREF Q0 Q1 Q2 VDD VSS
.ends semkeep_column_x3

* sg13g2_buf_2
.subckt sg13g2_buf_2 X A VDD VSS
.ends sg13g2_buf_2
