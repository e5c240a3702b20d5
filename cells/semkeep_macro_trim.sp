* Semkeep macro for read benches: columns 0 and 1 whole, and in the other
* columns the periphery and the cells of rows 3 and 12
* Written by cells/make_macro.py; edit the script, not this file.

.subckt semkeep_column_trim RWL3 RWL12 WWL3 WWL12 PRE_N SAE DQ VREF Q VDD VSS

* cells of the kept rows
xc3 WBL WWL3 RBL RWL3 VSS semkeep_cell
xc12 WBL WWL12 RBL RWL12 VSS semkeep_cell

* periphery
xpre RBL PRE_N VDD semkeep_precharge
xwd DQ WBL VDD VSS semkeep_wdrv
xsa RBL VREF SAE Q VDD VSS semkeep_sense

* wiring of the drawn column, and the devices of its 14 cells that are left out
xlrbl RBL VSS cparasitic c=14.583f
xlwbl WBL VSS cparasitic c=11.622f
xlpre_n PRE_N VSS cparasitic c=0.809f
xlsae SAE VSS cparasitic c=0.186f
xlvref VREF VSS cparasitic c=0.233f
xldq DQ VSS cparasitic c=0.757f

* RBL wiring over the kept cells' read wordlines
xk3 RBL RWL3 cparasitic c=0.149f
xk12 RBL RWL12 cparasitic c=0.149f

.ends semkeep_column_trim

.subckt semkeep_macro_trim CLK RE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14
+ D15 VREF Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VWL VSS

* control and row decoder, every port on the net of its own name
xctrl CLK RE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 PRE_N SAE DQ0 DQ1
+ DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 AQ0 AQ1 AQ2 AQ3 AQ0_N AQ1_N AQ2_N
+ AQ3_N RDEN WREN VDD VSS semkeep_ctrl
xrowdec AQ0 AQ1 AQ2 AQ3 AQ0_N AQ1_N AQ2_N AQ3_N RDEN WREN RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7
+ RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9
+ WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VWL VSS semkeep_rowdec

* drawn columns
xcol0 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 PRE_N SAE DQ0
+ VREF Q0 VDD VSS semkeep_column
xcol1 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 PRE_N SAE DQ1
+ VREF Q1 VDD VSS semkeep_column

* trimmed columns
xcol2 RWL3 RWL12 WWL3 WWL12 PRE_N SAE DQ2 VREF Q2 VDD VSS semkeep_column_trim
xcol3 RWL3 RWL12 WWL3 WWL12 PRE_N SAE DQ3 VREF Q3 VDD VSS semkeep_column_trim
xcol4 RWL3 RWL12 WWL3 WWL12 PRE_N SAE DQ4 VREF Q4 VDD VSS semkeep_column_trim
xcol5 RWL3 RWL12 WWL3 WWL12 PRE_N SAE DQ5 VREF Q5 VDD VSS semkeep_column_trim
xcol6 RWL3 RWL12 WWL3 WWL12 PRE_N SAE DQ6 VREF Q6 VDD VSS semkeep_column_trim
xcol7 RWL3 RWL12 WWL3 WWL12 PRE_N SAE DQ7 VREF Q7 VDD VSS semkeep_column_trim
xcol8 RWL3 RWL12 WWL3 WWL12 PRE_N SAE DQ8 VREF Q8 VDD VSS semkeep_column_trim
xcol9 RWL3 RWL12 WWL3 WWL12 PRE_N SAE DQ9 VREF Q9 VDD VSS semkeep_column_trim
xcol10 RWL3 RWL12 WWL3 WWL12 PRE_N SAE DQ10 VREF Q10 VDD VSS semkeep_column_trim
xcol11 RWL3 RWL12 WWL3 WWL12 PRE_N SAE DQ11 VREF Q11 VDD VSS semkeep_column_trim
xcol12 RWL3 RWL12 WWL3 WWL12 PRE_N SAE DQ12 VREF Q12 VDD VSS semkeep_column_trim
xcol13 RWL3 RWL12 WWL3 WWL12 PRE_N SAE DQ13 VREF Q13 VDD VSS semkeep_column_trim
xcol14 RWL3 RWL12 WWL3 WWL12 PRE_N SAE DQ14 VREF Q14 VDD VSS semkeep_column_trim
xcol15 RWL3 RWL12 WWL3 WWL12 PRE_N SAE DQ15 VREF Q15 VDD VSS semkeep_column_trim

* rows across the trimmed columns
xtrwl0 RWL0 VSS cparasitic c=26.670f
xtrwl1 RWL1 VSS cparasitic c=26.670f
xtrwl2 RWL2 VSS cparasitic c=26.670f
xtrwl3 RWL3 VSS cparasitic c=18.690f
xtrwl4 RWL4 VSS cparasitic c=26.670f
xtrwl5 RWL5 VSS cparasitic c=26.670f
xtrwl6 RWL6 VSS cparasitic c=26.670f
xtrwl7 RWL7 VSS cparasitic c=26.670f
xtrwl8 RWL8 VSS cparasitic c=26.670f
xtrwl9 RWL9 VSS cparasitic c=26.670f
xtrwl10 RWL10 VSS cparasitic c=26.670f
xtrwl11 RWL11 VSS cparasitic c=26.670f
xtrwl12 RWL12 VSS cparasitic c=18.690f
xtrwl13 RWL13 VSS cparasitic c=26.670f
xtrwl14 RWL14 VSS cparasitic c=26.670f
xtrwl15 RWL15 VSS cparasitic c=26.670f
xtwwl0 WWL0 VSS cparasitic c=30.450f
xtwwl1 WWL1 VSS cparasitic c=30.450f
xtwwl2 WWL2 VSS cparasitic c=30.450f
xtwwl3 WWL3 VSS cparasitic c=22.106f
xtwwl4 WWL4 VSS cparasitic c=30.450f
xtwwl5 WWL5 VSS cparasitic c=30.450f
xtwwl6 WWL6 VSS cparasitic c=30.450f
xtwwl7 WWL7 VSS cparasitic c=30.450f
xtwwl8 WWL8 VSS cparasitic c=30.450f
xtwwl9 WWL9 VSS cparasitic c=30.450f
xtwwl10 WWL10 VSS cparasitic c=30.450f
xtwwl11 WWL11 VSS cparasitic c=30.450f
xtwwl12 WWL12 VSS cparasitic c=22.106f
xtwwl13 WWL13 VSS cparasitic c=30.450f
xtwwl14 WWL14 VSS cparasitic c=30.450f
xtwwl15 WWL15 VSS cparasitic c=30.450f

* VREF reservoir, 16 times the RBL capacitance, so latch kickback is common mode
xcref VSS VREF cap_cmim w=18u l=18u

* estimated wire loads across the columns
xwvref VREF VSS cparasitic c=10f
xwpre_n PRE_N VSS cparasitic c=20f
xwsae SAE VSS cparasitic c=20f
xwrwl0 RWL0 VSS cparasitic c=10f
xwrwl1 RWL1 VSS cparasitic c=10f
xwrwl2 RWL2 VSS cparasitic c=10f
xwrwl3 RWL3 VSS cparasitic c=10f
xwrwl4 RWL4 VSS cparasitic c=10f
xwrwl5 RWL5 VSS cparasitic c=10f
xwrwl6 RWL6 VSS cparasitic c=10f
xwrwl7 RWL7 VSS cparasitic c=10f
xwrwl8 RWL8 VSS cparasitic c=10f
xwrwl9 RWL9 VSS cparasitic c=10f
xwrwl10 RWL10 VSS cparasitic c=10f
xwrwl11 RWL11 VSS cparasitic c=10f
xwrwl12 RWL12 VSS cparasitic c=10f
xwrwl13 RWL13 VSS cparasitic c=10f
xwrwl14 RWL14 VSS cparasitic c=10f
xwrwl15 RWL15 VSS cparasitic c=10f
xwwwl0 WWL0 VSS cparasitic c=10f
xwwwl1 WWL1 VSS cparasitic c=10f
xwwwl2 WWL2 VSS cparasitic c=10f
xwwwl3 WWL3 VSS cparasitic c=10f
xwwwl4 WWL4 VSS cparasitic c=10f
xwwwl5 WWL5 VSS cparasitic c=10f
xwwwl6 WWL6 VSS cparasitic c=10f
xwwwl7 WWL7 VSS cparasitic c=10f
xwwwl8 WWL8 VSS cparasitic c=10f
xwwwl9 WWL9 VSS cparasitic c=10f
xwwwl10 WWL10 VSS cparasitic c=10f
xwwwl11 WWL11 VSS cparasitic c=10f
xwwwl12 WWL12 VSS cparasitic c=10f
xwwwl13 WWL13 VSS cparasitic c=10f
xwwwl14 WWL14 VSS cparasitic c=10f
xwwwl15 WWL15 VSS cparasitic c=10f

.ends semkeep_macro_trim
