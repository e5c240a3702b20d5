* Semkeep row decoder: predecode, read wordline drivers, write wordline level shifters

* one row: read wordline driver and write wordline level shifter
.subckt semkeep_wordline RDEN WREN PA PB RWL WWL VDD VWL VSS

* read wordline, active low
xrd rd_n RDEN PA PB VDD VSS sg13g2_nand3_1
xrdb rd rd_n VDD VSS sg13g2_inv_4
xmrwlp RWL rd VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 $ RWL back above VDD/2 within 0.05 ns of SAE
* sizing: lv_nmos ss_cold L=0.13 gm/ID=4 (ID/W 148 uA/um, gm/W 0.59 mS/um), so 1 mA at 100 mV
* needs 17 um. 24 um keeps RWL under 80 mV with 2.5 mA from a freshly written row at ff_hot.
xmrwln RWL rd VSS VSS sg13_lv_nmos w=24u l=0.13u ng=8

* write wordline, level shifted to VWL
xwr wr_n WREN PA PB VDD VSS sg13g2_nand3_1
xwrb wr wr_n VDD VSS sg13g2_inv_2 $ drives the 6 um pull-down alone, so wr_n carries one gate
xwrd wr_d wr VDD VSS sg13g2_inv_2
xmlsna ls_x wr VSS VSS sg13_hv_nmos w=6u l=0.45u $ ls_x under VWL/2 0.5 ns after WREN at ss, 85 C, and 30 times the cross-coupled PMOS
xmlsnb ls_y wr_d VSS VSS sg13_hv_nmos w=2.4u l=0.45u $ 12 times the cross-coupled PMOS, so it wins at sf_cold
xmlspa ls_x ls_y VWL VWL sg13_hv_pmos w=0.2u l=0.45u $ narrow, to lose against the pull-down
xmlspb ls_y ls_x VWL VWL sg13_hv_pmos w=0.2u l=0.45u
xmwwlp WWL ls_x VWL VWL sg13_hv_pmos w=4u l=0.45u $ 16 columns of cells and wire (about 55 fF) to VWL/2 within 0.85 ns of WREN at ss, 85 C
xmwwln WWL ls_x VSS VSS sg13_hv_nmos w=1.5u l=0.45u $ the same line under 0.1 V 0.7 ns before the next edge at ss, 85 C

* turn-off
* The level shifter's narrow PMOS lifts ls_x too slowly, so while WWL is still high, wr_d rising
* pulls off_n down and a wide PMOS lifts ls_x instead. off_n recovers once WWL is low, and it stays
* high while the row is selected, so nothing opposes the turn-on.
xmoffn off_n wr_d off_m VSS sg13_hv_nmos w=2u l=0.45u $ VDD on its gate, off_n under VWL/2 0.3 ns after wr_d at ss, 85 C
xmoffw off_m WWL VSS VSS sg13_hv_nmos w=1u l=0.45u $ WWL at VWL on its gate, over twice the drive of the device above, so half its width
xmoffp off_n WWL VWL VWL sg13_hv_pmos w=0.3u l=0.45u $ only restores off_n between cycles, and loses to the stack meanwhile
xmlsup ls_x off_n VWL VWL sg13_hv_pmos w=3u l=0.45u $ ls_x past VWL/2 0.2 ns after off_n at ss, 85 C

.ends semkeep_wordline

.subckt semkeep_rowdec AQ0 AQ1 AQ2 AQ3 AQ0_N AQ1_N AQ2_N AQ3_N RDEN WREN
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDD VWL VSS

* predecode A1:A0
xpa0 pa0 AQ0 AQ1 VDD VSS sg13g2_nor2_2
xpa1 pa1 AQ0_N AQ1 VDD VSS sg13g2_nor2_2
xpa2 pa2 AQ0 AQ1_N VDD VSS sg13g2_nor2_2
xpa3 pa3 AQ0_N AQ1_N VDD VSS sg13g2_nor2_2

* predecode A3:A2
xpb0 pb0 AQ2 AQ3 VDD VSS sg13g2_nor2_2
xpb1 pb1 AQ2_N AQ3 VDD VSS sg13g2_nor2_2
xpb2 pb2 AQ2 AQ3_N VDD VSS sg13g2_nor2_2
xpb3 pb3 AQ2_N AQ3_N VDD VSS sg13g2_nor2_2

* wire along the decoder, about 50 um each
xwpa0 pa0 VSS cparasitic c=10f
xwpa1 pa1 VSS cparasitic c=10f
xwpa2 pa2 VSS cparasitic c=10f
xwpa3 pa3 VSS cparasitic c=10f
xwpb0 pb0 VSS cparasitic c=10f
xwpb1 pb1 VSS cparasitic c=10f
xwpb2 pb2 VSS cparasitic c=10f
xwpb3 pb3 VSS cparasitic c=10f
xwrden RDEN VSS cparasitic c=10f
xwwren WREN VSS cparasitic c=10f

* rows
xrow0 RDEN WREN pa0 pb0 RWL0 WWL0 VDD VWL VSS semkeep_wordline
xrow1 RDEN WREN pa1 pb0 RWL1 WWL1 VDD VWL VSS semkeep_wordline
xrow2 RDEN WREN pa2 pb0 RWL2 WWL2 VDD VWL VSS semkeep_wordline
xrow3 RDEN WREN pa3 pb0 RWL3 WWL3 VDD VWL VSS semkeep_wordline
xrow4 RDEN WREN pa0 pb1 RWL4 WWL4 VDD VWL VSS semkeep_wordline
xrow5 RDEN WREN pa1 pb1 RWL5 WWL5 VDD VWL VSS semkeep_wordline
xrow6 RDEN WREN pa2 pb1 RWL6 WWL6 VDD VWL VSS semkeep_wordline
xrow7 RDEN WREN pa3 pb1 RWL7 WWL7 VDD VWL VSS semkeep_wordline
xrow8 RDEN WREN pa0 pb2 RWL8 WWL8 VDD VWL VSS semkeep_wordline
xrow9 RDEN WREN pa1 pb2 RWL9 WWL9 VDD VWL VSS semkeep_wordline
xrow10 RDEN WREN pa2 pb2 RWL10 WWL10 VDD VWL VSS semkeep_wordline
xrow11 RDEN WREN pa3 pb2 RWL11 WWL11 VDD VWL VSS semkeep_wordline
xrow12 RDEN WREN pa0 pb3 RWL12 WWL12 VDD VWL VSS semkeep_wordline
xrow13 RDEN WREN pa1 pb3 RWL13 WWL13 VDD VWL VSS semkeep_wordline
xrow14 RDEN WREN pa2 pb3 RWL14 WWL14 VDD VWL VSS semkeep_wordline
xrow15 RDEN WREN pa3 pb3 RWL15 WWL15 VDD VWL VSS semkeep_wordline

.ends semkeep_rowdec
