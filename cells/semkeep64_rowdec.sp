* Semkeep64 row decoder: three 2-to-4 predecoders, enables in the third group, 64 rows
.include semkeep_rowdec.sp

* Supplies come first: ngspice-45 renames a node that shares a parameter's name (vdd, vwl)
* once it stands past the 99th node of a subcircuit call, and leaves the block unpowered.
.subckt semkeep64_rowdec VDD VWL VSS AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 AQ0_N AQ1_N AQ2_N AQ3_N AQ4_N AQ5_N RDEN WREN
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWL16 RWL17 RWL18 RWL19 RWL20 RWL21 RWL22 RWL23 RWL24 RWL25 RWL26 RWL27 RWL28 RWL29 RWL30 RWL31
+ RWL32 RWL33 RWL34 RWL35 RWL36 RWL37 RWL38 RWL39 RWL40 RWL41 RWL42 RWL43 RWL44 RWL45 RWL46 RWL47
+ RWL48 RWL49 RWL50 RWL51 RWL52 RWL53 RWL54 RWL55 RWL56 RWL57 RWL58 RWL59 RWL60 RWL61 RWL62 RWL63
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WWL16 WWL17 WWL18 WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29 WWL30 WWL31
+ WWL32 WWL33 WWL34 WWL35 WWL36 WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45 WWL46 WWL47
+ WWL48 WWL49 WWL50 WWL51 WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61 WWL62 WWL63

* predecode A1:A0, each line to both gates of 16 rows
* 32 NAND3 inputs and about 200 um of wire, 135 fF, four times the 16-row line, so a NAND2
* and an 8x inverter, twice the pull-up the line needs, so the lines settle well ahead of the enables
xpan0 pa0_n AQ0_N AQ1_N VDD VSS sg13g2_nand2_2
xpa0 pa0 pa0_n VDD VSS sg13g2_inv_8
xpan1 pa1_n AQ0 AQ1_N VDD VSS sg13g2_nand2_2
xpa1 pa1 pa1_n VDD VSS sg13g2_inv_8
xpan2 pa2_n AQ0_N AQ1 VDD VSS sg13g2_nand2_2
xpa2 pa2 pa2_n VDD VSS sg13g2_inv_8
xpan3 pa3_n AQ0 AQ1 VDD VSS sg13g2_nand2_2
xpa3 pa3 pa3_n VDD VSS sg13g2_inv_8

* predecode A3:A2, each line to both gates of 16 rows
xpbn0 pb0_n AQ2_N AQ3_N VDD VSS sg13g2_nand2_2
xpb0 pb0 pb0_n VDD VSS sg13g2_inv_8
xpbn1 pb1_n AQ2 AQ3_N VDD VSS sg13g2_nand2_2
xpb1 pb1 pb1_n VDD VSS sg13g2_inv_8
xpbn2 pb2_n AQ2_N AQ3 VDD VSS sg13g2_nand2_2
xpb2 pb2 pb2_n VDD VSS sg13g2_inv_8
xpbn3 pb3_n AQ2 AQ3 VDD VSS sg13g2_nand2_2
xpb3 pb3 pb3_n VDD VSS sg13g2_inv_8

* third group A5:A4, gated by the enables, each line to 16 rows
* The enables arrive only here, two stages ahead of the row gates, so the first two groups
* settle while every third-group line is still low.
xrcn0 rc0_n RDEN AQ4_N AQ5_N VDD VSS sg13g2_nand3_1
xrc0 rc0 rc0_n VDD VSS sg13g2_inv_4
xrcn1 rc1_n RDEN AQ4 AQ5_N VDD VSS sg13g2_nand3_1
xrc1 rc1 rc1_n VDD VSS sg13g2_inv_4
xrcn2 rc2_n RDEN AQ4_N AQ5 VDD VSS sg13g2_nand3_1
xrc2 rc2 rc2_n VDD VSS sg13g2_inv_4
xrcn3 rc3_n RDEN AQ4 AQ5 VDD VSS sg13g2_nand3_1
xrc3 rc3 rc3_n VDD VSS sg13g2_inv_4
xwcn0 wc0_n WREN AQ4_N AQ5_N VDD VSS sg13g2_nand3_1
xwc0 wc0 wc0_n VDD VSS sg13g2_inv_4
xwcn1 wc1_n WREN AQ4 AQ5_N VDD VSS sg13g2_nand3_1
xwc1 wc1 wc1_n VDD VSS sg13g2_inv_4
xwcn2 wc2_n WREN AQ4_N AQ5 VDD VSS sg13g2_nand3_1
xwc2 wc2 wc2_n VDD VSS sg13g2_inv_4
xwcn3 wc3_n WREN AQ4 AQ5 VDD VSS sg13g2_nand3_1
xwc3 wc3 wc3_n VDD VSS sg13g2_inv_4

* wire, about 200 um along the decoder for the first two groups and 60 um for the third
xwpa0 pa0 VSS cparasitic c=40f
xwpa1 pa1 VSS cparasitic c=40f
xwpa2 pa2 VSS cparasitic c=40f
xwpa3 pa3 VSS cparasitic c=40f
xwpb0 pb0 VSS cparasitic c=40f
xwpb1 pb1 VSS cparasitic c=40f
xwpb2 pb2 VSS cparasitic c=40f
xwpb3 pb3 VSS cparasitic c=40f
xwrc0 rc0 VSS cparasitic c=12f
xwrc1 rc1 VSS cparasitic c=12f
xwrc2 rc2 VSS cparasitic c=12f
xwrc3 rc3 VSS cparasitic c=12f
xwwc0 wc0 VSS cparasitic c=12f
xwwc1 wc1 VSS cparasitic c=12f
xwwc2 wc2 VSS cparasitic c=12f
xwwc3 wc3 VSS cparasitic c=12f
xwrden RDEN VSS cparasitic c=10f
xwwren WREN VSS cparasitic c=10f

* rows: the 16-row macro's NAND3, row driver, level shifter and WWL driver
xrow0 rc0 wc0 pa0 pb0 RWL0 WWL0 VDD VWL VSS semkeep_wordline
xrow1 rc0 wc0 pa1 pb0 RWL1 WWL1 VDD VWL VSS semkeep_wordline
xrow2 rc0 wc0 pa2 pb0 RWL2 WWL2 VDD VWL VSS semkeep_wordline
xrow3 rc0 wc0 pa3 pb0 RWL3 WWL3 VDD VWL VSS semkeep_wordline
xrow4 rc0 wc0 pa0 pb1 RWL4 WWL4 VDD VWL VSS semkeep_wordline
xrow5 rc0 wc0 pa1 pb1 RWL5 WWL5 VDD VWL VSS semkeep_wordline
xrow6 rc0 wc0 pa2 pb1 RWL6 WWL6 VDD VWL VSS semkeep_wordline
xrow7 rc0 wc0 pa3 pb1 RWL7 WWL7 VDD VWL VSS semkeep_wordline
xrow8 rc0 wc0 pa0 pb2 RWL8 WWL8 VDD VWL VSS semkeep_wordline
xrow9 rc0 wc0 pa1 pb2 RWL9 WWL9 VDD VWL VSS semkeep_wordline
xrow10 rc0 wc0 pa2 pb2 RWL10 WWL10 VDD VWL VSS semkeep_wordline
xrow11 rc0 wc0 pa3 pb2 RWL11 WWL11 VDD VWL VSS semkeep_wordline
xrow12 rc0 wc0 pa0 pb3 RWL12 WWL12 VDD VWL VSS semkeep_wordline
xrow13 rc0 wc0 pa1 pb3 RWL13 WWL13 VDD VWL VSS semkeep_wordline
xrow14 rc0 wc0 pa2 pb3 RWL14 WWL14 VDD VWL VSS semkeep_wordline
xrow15 rc0 wc0 pa3 pb3 RWL15 WWL15 VDD VWL VSS semkeep_wordline
xrow16 rc1 wc1 pa0 pb0 RWL16 WWL16 VDD VWL VSS semkeep_wordline
xrow17 rc1 wc1 pa1 pb0 RWL17 WWL17 VDD VWL VSS semkeep_wordline
xrow18 rc1 wc1 pa2 pb0 RWL18 WWL18 VDD VWL VSS semkeep_wordline
xrow19 rc1 wc1 pa3 pb0 RWL19 WWL19 VDD VWL VSS semkeep_wordline
xrow20 rc1 wc1 pa0 pb1 RWL20 WWL20 VDD VWL VSS semkeep_wordline
xrow21 rc1 wc1 pa1 pb1 RWL21 WWL21 VDD VWL VSS semkeep_wordline
xrow22 rc1 wc1 pa2 pb1 RWL22 WWL22 VDD VWL VSS semkeep_wordline
xrow23 rc1 wc1 pa3 pb1 RWL23 WWL23 VDD VWL VSS semkeep_wordline
xrow24 rc1 wc1 pa0 pb2 RWL24 WWL24 VDD VWL VSS semkeep_wordline
xrow25 rc1 wc1 pa1 pb2 RWL25 WWL25 VDD VWL VSS semkeep_wordline
xrow26 rc1 wc1 pa2 pb2 RWL26 WWL26 VDD VWL VSS semkeep_wordline
xrow27 rc1 wc1 pa3 pb2 RWL27 WWL27 VDD VWL VSS semkeep_wordline
xrow28 rc1 wc1 pa0 pb3 RWL28 WWL28 VDD VWL VSS semkeep_wordline
xrow29 rc1 wc1 pa1 pb3 RWL29 WWL29 VDD VWL VSS semkeep_wordline
xrow30 rc1 wc1 pa2 pb3 RWL30 WWL30 VDD VWL VSS semkeep_wordline
xrow31 rc1 wc1 pa3 pb3 RWL31 WWL31 VDD VWL VSS semkeep_wordline
xrow32 rc2 wc2 pa0 pb0 RWL32 WWL32 VDD VWL VSS semkeep_wordline
xrow33 rc2 wc2 pa1 pb0 RWL33 WWL33 VDD VWL VSS semkeep_wordline
xrow34 rc2 wc2 pa2 pb0 RWL34 WWL34 VDD VWL VSS semkeep_wordline
xrow35 rc2 wc2 pa3 pb0 RWL35 WWL35 VDD VWL VSS semkeep_wordline
xrow36 rc2 wc2 pa0 pb1 RWL36 WWL36 VDD VWL VSS semkeep_wordline
xrow37 rc2 wc2 pa1 pb1 RWL37 WWL37 VDD VWL VSS semkeep_wordline
xrow38 rc2 wc2 pa2 pb1 RWL38 WWL38 VDD VWL VSS semkeep_wordline
xrow39 rc2 wc2 pa3 pb1 RWL39 WWL39 VDD VWL VSS semkeep_wordline
xrow40 rc2 wc2 pa0 pb2 RWL40 WWL40 VDD VWL VSS semkeep_wordline
xrow41 rc2 wc2 pa1 pb2 RWL41 WWL41 VDD VWL VSS semkeep_wordline
xrow42 rc2 wc2 pa2 pb2 RWL42 WWL42 VDD VWL VSS semkeep_wordline
xrow43 rc2 wc2 pa3 pb2 RWL43 WWL43 VDD VWL VSS semkeep_wordline
xrow44 rc2 wc2 pa0 pb3 RWL44 WWL44 VDD VWL VSS semkeep_wordline
xrow45 rc2 wc2 pa1 pb3 RWL45 WWL45 VDD VWL VSS semkeep_wordline
xrow46 rc2 wc2 pa2 pb3 RWL46 WWL46 VDD VWL VSS semkeep_wordline
xrow47 rc2 wc2 pa3 pb3 RWL47 WWL47 VDD VWL VSS semkeep_wordline
xrow48 rc3 wc3 pa0 pb0 RWL48 WWL48 VDD VWL VSS semkeep_wordline
xrow49 rc3 wc3 pa1 pb0 RWL49 WWL49 VDD VWL VSS semkeep_wordline
xrow50 rc3 wc3 pa2 pb0 RWL50 WWL50 VDD VWL VSS semkeep_wordline
xrow51 rc3 wc3 pa3 pb0 RWL51 WWL51 VDD VWL VSS semkeep_wordline
xrow52 rc3 wc3 pa0 pb1 RWL52 WWL52 VDD VWL VSS semkeep_wordline
xrow53 rc3 wc3 pa1 pb1 RWL53 WWL53 VDD VWL VSS semkeep_wordline
xrow54 rc3 wc3 pa2 pb1 RWL54 WWL54 VDD VWL VSS semkeep_wordline
xrow55 rc3 wc3 pa3 pb1 RWL55 WWL55 VDD VWL VSS semkeep_wordline
xrow56 rc3 wc3 pa0 pb2 RWL56 WWL56 VDD VWL VSS semkeep_wordline
xrow57 rc3 wc3 pa1 pb2 RWL57 WWL57 VDD VWL VSS semkeep_wordline
xrow58 rc3 wc3 pa2 pb2 RWL58 WWL58 VDD VWL VSS semkeep_wordline
xrow59 rc3 wc3 pa3 pb2 RWL59 WWL59 VDD VWL VSS semkeep_wordline
xrow60 rc3 wc3 pa0 pb3 RWL60 WWL60 VDD VWL VSS semkeep_wordline
xrow61 rc3 wc3 pa1 pb3 RWL61 WWL61 VDD VWL VSS semkeep_wordline
xrow62 rc3 wc3 pa2 pb3 RWL62 WWL62 VDD VWL VSS semkeep_wordline
xrow63 rc3 wc3 pa3 pb3 RWL63 WWL63 VDD VWL VSS semkeep_wordline

.ends semkeep64_rowdec
