* Drivers of the control inputs and the loads of semkeep_ctrl and semkeep_rowdec, shared by benches

.include ../cells/semkeep_wdrv.sp

* input drivers
xdclk clk clk_src vdd 0 sg13g2_inv_4
xda0 a0 a02_src vdd 0 sg13g2_inv_1
xda1 a1 a13_src vdd 0 sg13g2_inv_1
xda2 a2 a02_src vdd 0 sg13g2_inv_1
xda3 a3 a13_src vdd 0 sg13g2_inv_1
xdre re re_src vdd 0 sg13g2_inv_1
xdwe we we_src vdd 0 sg13g2_inv_1
xdd0 d0 d_src vdd 0 sg13g2_inv_1
xdd1 d1 d_src vdd 0 sg13g2_inv_1
xdd2 d2 d_src vdd 0 sg13g2_inv_1
xdd3 d3 d_src vdd 0 sg13g2_inv_1
xdd4 d4 d_src vdd 0 sg13g2_inv_1
xdd5 d5 d_src vdd 0 sg13g2_inv_1
xdd6 d6 d_src vdd 0 sg13g2_inv_1
xdd7 d7 d_src vdd 0 sg13g2_inv_1
xdd8 d8 d_src vdd 0 sg13g2_inv_1
xdd9 d9 d_src vdd 0 sg13g2_inv_1
xdd10 d10 d_src vdd 0 sg13g2_inv_1
xdd11 d11 d_src vdd 0 sg13g2_inv_1
xdd12 d12 d_src vdd 0 sg13g2_inv_1
xdd13 d13 d_src vdd 0 sg13g2_inv_1
xdd14 d14 d_src vdd 0 sg13g2_inv_1
xdd15 d15 d_src vdd 0 sg13g2_inv_1

* blocks under test
xctrl clk re we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ pre_n sae dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ aq0 aq1 aq2 aq3 aq0_n aq1_n aq2_n aq3_n rden wren vdd 0 semkeep_ctrl
xrowdec aq0 aq1 aq2 aq3 aq0_n aq1_n aq2_n aq3_n rden wren
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd vwl 0 semkeep_rowdec

* write drivers on DQ; column 0 has the real one, the others its input stage
xwdrv0 dq0 wbl0 vdd 0 semkeep_wdrv
xldq1 dq1_n dq1 vdd 0 sg13g2_inv_1
xldq2 dq2_n dq2 vdd 0 sg13g2_inv_1
xldq3 dq3_n dq3 vdd 0 sg13g2_inv_1
xldq4 dq4_n dq4 vdd 0 sg13g2_inv_1
xldq5 dq5_n dq5 vdd 0 sg13g2_inv_1
xldq6 dq6_n dq6 vdd 0 sg13g2_inv_1
xldq7 dq7_n dq7 vdd 0 sg13g2_inv_1
xldq8 dq8_n dq8 vdd 0 sg13g2_inv_1
xldq9 dq9_n dq9 vdd 0 sg13g2_inv_1
xldq10 dq10_n dq10 vdd 0 sg13g2_inv_1
xldq11 dq11_n dq11 vdd 0 sg13g2_inv_1
xldq12 dq12_n dq12 vdd 0 sg13g2_inv_1
xldq13 dq13_n dq13 vdd 0 sg13g2_inv_1
xldq14 dq14_n dq14 vdd 0 sg13g2_inv_1
xldq15 dq15_n dq15 vdd 0 sg13g2_inv_1

* 16 precharge gates and 100 um of wire on PRE_N
xlpre0 vdd pre_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xlpre1 vdd pre_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xlpre2 vdd pre_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xlpre3 vdd pre_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xlpre4 vdd pre_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xlpre5 vdd pre_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xlpre6 vdd pre_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xlpre7 vdd pre_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xlpre8 vdd pre_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xlpre9 vdd pre_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xlpre10 vdd pre_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xlpre11 vdd pre_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xlpre12 vdd pre_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xlpre13 vdd pre_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xlpre14 vdd pre_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xlpre15 vdd pre_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xwpre pre_n 0 cparasitic c=20f

* 16 latch clock inputs and 100 um of wire on SAE
xlsaen0 0 sae 0 0 sg13_lv_nmos w=2u l=0.13u
xlsaep0 vdd sae vdd vdd sg13_lv_pmos w=2u l=0.5u
xlsaen1 0 sae 0 0 sg13_lv_nmos w=2u l=0.13u
xlsaep1 vdd sae vdd vdd sg13_lv_pmos w=2u l=0.5u
xlsaen2 0 sae 0 0 sg13_lv_nmos w=2u l=0.13u
xlsaep2 vdd sae vdd vdd sg13_lv_pmos w=2u l=0.5u
xlsaen3 0 sae 0 0 sg13_lv_nmos w=2u l=0.13u
xlsaep3 vdd sae vdd vdd sg13_lv_pmos w=2u l=0.5u
xlsaen4 0 sae 0 0 sg13_lv_nmos w=2u l=0.13u
xlsaep4 vdd sae vdd vdd sg13_lv_pmos w=2u l=0.5u
xlsaen5 0 sae 0 0 sg13_lv_nmos w=2u l=0.13u
xlsaep5 vdd sae vdd vdd sg13_lv_pmos w=2u l=0.5u
xlsaen6 0 sae 0 0 sg13_lv_nmos w=2u l=0.13u
xlsaep6 vdd sae vdd vdd sg13_lv_pmos w=2u l=0.5u
xlsaen7 0 sae 0 0 sg13_lv_nmos w=2u l=0.13u
xlsaep7 vdd sae vdd vdd sg13_lv_pmos w=2u l=0.5u
xlsaen8 0 sae 0 0 sg13_lv_nmos w=2u l=0.13u
xlsaep8 vdd sae vdd vdd sg13_lv_pmos w=2u l=0.5u
xlsaen9 0 sae 0 0 sg13_lv_nmos w=2u l=0.13u
xlsaep9 vdd sae vdd vdd sg13_lv_pmos w=2u l=0.5u
xlsaen10 0 sae 0 0 sg13_lv_nmos w=2u l=0.13u
xlsaep10 vdd sae vdd vdd sg13_lv_pmos w=2u l=0.5u
xlsaen11 0 sae 0 0 sg13_lv_nmos w=2u l=0.13u
xlsaep11 vdd sae vdd vdd sg13_lv_pmos w=2u l=0.5u
xlsaen12 0 sae 0 0 sg13_lv_nmos w=2u l=0.13u
xlsaep12 vdd sae vdd vdd sg13_lv_pmos w=2u l=0.5u
xlsaen13 0 sae 0 0 sg13_lv_nmos w=2u l=0.13u
xlsaep13 vdd sae vdd vdd sg13_lv_pmos w=2u l=0.5u
xlsaen14 0 sae 0 0 sg13_lv_nmos w=2u l=0.13u
xlsaep14 vdd sae vdd vdd sg13_lv_pmos w=2u l=0.5u
xlsaen15 0 sae 0 0 sg13_lv_nmos w=2u l=0.13u
xlsaep15 vdd sae vdd vdd sg13_lv_pmos w=2u l=0.5u
xwsae sae 0 cparasitic c=20f

* Rows 5 and 10 carry 16 cells each. RBL sits at VDD, so every cell storing 1 conducts its
* full current while RWL is low, the worst case for the RWL low level. The 0 V sources only
* read the row current.
vrbl5 vdd rbl5 0
vrbl10 vdd rbl10 0
vwbl wbl_src 0 0
xdwbl wbl wbl_src vdd 0 sg13g2_inv_8
xcell5_0 wbl0 wwl5 rbl5 rwl5 0 semkeep_cell
xcell5_1 wbl wwl5 rbl5 rwl5 0 semkeep_cell
xcell5_2 wbl wwl5 rbl5 rwl5 0 semkeep_cell
xcell5_3 wbl wwl5 rbl5 rwl5 0 semkeep_cell
xcell5_4 wbl wwl5 rbl5 rwl5 0 semkeep_cell
xcell5_5 wbl wwl5 rbl5 rwl5 0 semkeep_cell
xcell5_6 wbl wwl5 rbl5 rwl5 0 semkeep_cell
xcell5_7 wbl wwl5 rbl5 rwl5 0 semkeep_cell
xcell5_8 wbl wwl5 rbl5 rwl5 0 semkeep_cell
xcell5_9 wbl wwl5 rbl5 rwl5 0 semkeep_cell
xcell5_10 wbl wwl5 rbl5 rwl5 0 semkeep_cell
xcell5_11 wbl wwl5 rbl5 rwl5 0 semkeep_cell
xcell5_12 wbl wwl5 rbl5 rwl5 0 semkeep_cell
xcell5_13 wbl wwl5 rbl5 rwl5 0 semkeep_cell
xcell5_14 wbl wwl5 rbl5 rwl5 0 semkeep_cell
xcell5_15 wbl wwl5 rbl5 rwl5 0 semkeep_cell
xcell10_0 wbl0 wwl10 rbl10 rwl10 0 semkeep_cell
xcell10_1 wbl wwl10 rbl10 rwl10 0 semkeep_cell
xcell10_2 wbl wwl10 rbl10 rwl10 0 semkeep_cell
xcell10_3 wbl wwl10 rbl10 rwl10 0 semkeep_cell
xcell10_4 wbl wwl10 rbl10 rwl10 0 semkeep_cell
xcell10_5 wbl wwl10 rbl10 rwl10 0 semkeep_cell
xcell10_6 wbl wwl10 rbl10 rwl10 0 semkeep_cell
xcell10_7 wbl wwl10 rbl10 rwl10 0 semkeep_cell
xcell10_8 wbl wwl10 rbl10 rwl10 0 semkeep_cell
xcell10_9 wbl wwl10 rbl10 rwl10 0 semkeep_cell
xcell10_10 wbl wwl10 rbl10 rwl10 0 semkeep_cell
xcell10_11 wbl wwl10 rbl10 rwl10 0 semkeep_cell
xcell10_12 wbl wwl10 rbl10 rwl10 0 semkeep_cell
xcell10_13 wbl wwl10 rbl10 rwl10 0 semkeep_cell
xcell10_14 wbl wwl10 rbl10 rwl10 0 semkeep_cell
xcell10_15 wbl wwl10 rbl10 rwl10 0 semkeep_cell

* column 0's write bitline: the other fourteen cells, off on RWL, and the drawn column's wire
* (8.4 fF from the extracted column)
xcell0_0 wbl0 wwl0 vdd vdd 0 semkeep_cell
xcell1_0 wbl0 wwl1 vdd vdd 0 semkeep_cell
xcell2_0 wbl0 wwl2 vdd vdd 0 semkeep_cell
xcell3_0 wbl0 wwl3 vdd vdd 0 semkeep_cell
xcell4_0 wbl0 wwl4 vdd vdd 0 semkeep_cell
xcell6_0 wbl0 wwl6 vdd vdd 0 semkeep_cell
xcell7_0 wbl0 wwl7 vdd vdd 0 semkeep_cell
xcell8_0 wbl0 wwl8 vdd vdd 0 semkeep_cell
xcell9_0 wbl0 wwl9 vdd vdd 0 semkeep_cell
xcell11_0 wbl0 wwl11 vdd vdd 0 semkeep_cell
xcell12_0 wbl0 wwl12 vdd vdd 0 semkeep_cell
xcell13_0 wbl0 wwl13 vdd vdd 0 semkeep_cell
xcell14_0 wbl0 wwl14 vdd vdd 0 semkeep_cell
xcell15_0 wbl0 wwl15 vdd vdd 0 semkeep_cell
xwwbl0 wbl0 0 cparasitic c=8.4f

* 20 um of wire on every row line, and for the other rows the cell load as a lumped estimate
* The WWL of rows 5 and 10 carries the macro's instead, 10 fF across the columns and 1.58 fF in each
* extracted column, so their edges are timed on the full line. The others keep the light estimate,
* the worse case for a glitch.
xwrwl0 rwl0 0 cparasitic c=4f
xwwwl0 wwl0 0 cparasitic c=4f
xwrwl1 rwl1 0 cparasitic c=4f
xwwwl1 wwl1 0 cparasitic c=4f
xwrwl2 rwl2 0 cparasitic c=4f
xwwwl2 wwl2 0 cparasitic c=4f
xwrwl3 rwl3 0 cparasitic c=4f
xwwwl3 wwl3 0 cparasitic c=4f
xwrwl4 rwl4 0 cparasitic c=4f
xwwwl4 wwl4 0 cparasitic c=4f
xwrwl5 rwl5 0 cparasitic c=4f
xwwwl5 wwl5 0 cparasitic c=35f
xwrwl6 rwl6 0 cparasitic c=4f
xwwwl6 wwl6 0 cparasitic c=4f
xwrwl7 rwl7 0 cparasitic c=4f
xwwwl7 wwl7 0 cparasitic c=4f
xwrwl8 rwl8 0 cparasitic c=4f
xwwwl8 wwl8 0 cparasitic c=4f
xwrwl9 rwl9 0 cparasitic c=4f
xwwwl9 wwl9 0 cparasitic c=4f
xwrwl10 rwl10 0 cparasitic c=4f
xwwwl10 wwl10 0 cparasitic c=35f
xwrwl11 rwl11 0 cparasitic c=4f
xwwwl11 wwl11 0 cparasitic c=4f
xwrwl12 rwl12 0 cparasitic c=4f
xwwwl12 wwl12 0 cparasitic c=4f
xwrwl13 rwl13 0 cparasitic c=4f
xwwwl13 wwl13 0 cparasitic c=4f
xwrwl14 rwl14 0 cparasitic c=4f
xwwwl14 wwl14 0 cparasitic c=4f
xwrwl15 rwl15 0 cparasitic c=4f
xwwwl15 wwl15 0 cparasitic c=4f
xcrwl0 rwl0 0 cparasitic c=20f
xcwwl0 wwl0 0 cparasitic c=10f
xcrwl1 rwl1 0 cparasitic c=20f
xcwwl1 wwl1 0 cparasitic c=10f
xcrwl2 rwl2 0 cparasitic c=20f
xcwwl2 wwl2 0 cparasitic c=10f
xcrwl3 rwl3 0 cparasitic c=20f
xcwwl3 wwl3 0 cparasitic c=10f
xcrwl4 rwl4 0 cparasitic c=20f
xcwwl4 wwl4 0 cparasitic c=10f
xcrwl6 rwl6 0 cparasitic c=20f
xcwwl6 wwl6 0 cparasitic c=10f
xcrwl7 rwl7 0 cparasitic c=20f
xcwwl7 wwl7 0 cparasitic c=10f
xcrwl8 rwl8 0 cparasitic c=20f
xcwwl8 wwl8 0 cparasitic c=10f
xcrwl9 rwl9 0 cparasitic c=20f
xcwwl9 wwl9 0 cparasitic c=10f
xcrwl11 rwl11 0 cparasitic c=20f
xcwwl11 wwl11 0 cparasitic c=10f
xcrwl12 rwl12 0 cparasitic c=20f
xcwwl12 wwl12 0 cparasitic c=10f
xcrwl13 rwl13 0 cparasitic c=20f
xcwwl13 wwl13 0 cparasitic c=10f
xcrwl14 rwl14 0 cparasitic c=20f
xcwwl14 wwl14 0 cparasitic c=10f
xcrwl15 rwl15 0 cparasitic c=20f
xcwwl15 wwl15 0 cparasitic c=10f

