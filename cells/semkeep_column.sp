* Semkeep column: 16 gain cells, precharge, sense latch, write driver
.include semkeep_cell.sp
.include semkeep_precharge.sp
.include semkeep_wdrv.sp

.subckt semkeep_column RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N SAE DQ VREF Q VDD VSS

* cells

xc0 WBL WWL0 RBL RWL0 VSS semkeep_cell
xc1 WBL WWL1 RBL RWL1 VSS semkeep_cell
xc2 WBL WWL2 RBL RWL2 VSS semkeep_cell
xc3 WBL WWL3 RBL RWL3 VSS semkeep_cell
xc4 WBL WWL4 RBL RWL4 VSS semkeep_cell
xc5 WBL WWL5 RBL RWL5 VSS semkeep_cell
xc6 WBL WWL6 RBL RWL6 VSS semkeep_cell
xc7 WBL WWL7 RBL RWL7 VSS semkeep_cell
xc8 WBL WWL8 RBL RWL8 VSS semkeep_cell
xc9 WBL WWL9 RBL RWL9 VSS semkeep_cell
xc10 WBL WWL10 RBL RWL10 VSS semkeep_cell
xc11 WBL WWL11 RBL RWL11 VSS semkeep_cell
xc12 WBL WWL12 RBL RWL12 VSS semkeep_cell
xc13 WBL WWL13 RBL RWL13 VSS semkeep_cell
xc14 WBL WWL14 RBL RWL14 VSS semkeep_cell
xc15 WBL WWL15 RBL RWL15 VSS semkeep_cell

* periphery
xpre RBL PRE_N VDD semkeep_precharge
xwd DQ WBL VDD VSS semkeep_wdrv
xsa RBL VREF SAE Q VDD VSS semkeep_sense

.ends semkeep_column
