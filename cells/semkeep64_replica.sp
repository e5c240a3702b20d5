* Semkeep64 replica bitline: replica wordline, replica cells and detector
.include semkeep_cell.sp

.subckt semkeep64_replica RDENR PRE_N DET VDD VSS

* copy of a third-group enable gate and its line
* 16 row-gate inputs and the same wire as a data line; the 15 rows this copy does not select are
* held off through their other inputs, as the deselected rows of a group are
xrcn rcr_n RDENR VDD VDD VDD VSS sg13g2_nand3_1
xrc rcr rcr_n VDD VSS sg13g2_inv_4
xwrc rcr VSS cparasitic c=12f
xload0 load0 rcr VSS VSS VDD VSS sg13g2_nand3_1
xload1 load1 rcr VSS VSS VDD VSS sg13g2_nand3_1
xload2 load2 rcr VSS VSS VDD VSS sg13g2_nand3_1
xload3 load3 rcr VSS VSS VDD VSS sg13g2_nand3_1
xload4 load4 rcr VSS VSS VDD VSS sg13g2_nand3_1
xload5 load5 rcr VSS VSS VDD VSS sg13g2_nand3_1
xload6 load6 rcr VSS VSS VDD VSS sg13g2_nand3_1
xload7 load7 rcr VSS VSS VDD VSS sg13g2_nand3_1
xload8 load8 rcr VSS VSS VDD VSS sg13g2_nand3_1
xload9 load9 rcr VSS VSS VDD VSS sg13g2_nand3_1
xload10 load10 rcr VSS VSS VDD VSS sg13g2_nand3_1
xload11 load11 rcr VSS VSS VDD VSS sg13g2_nand3_1
xload12 load12 rcr VSS VSS VDD VSS sg13g2_nand3_1
xload13 load13 rcr VSS VSS VDD VSS sg13g2_nand3_1
xload14 load14 rcr VSS VSS VDD VSS sg13g2_nand3_1

* replica read wordline, a data row's gate with its driver at 4/16 of a row's
* Four replica cells lift RWLR as sixteen conducting cells lift a data RWL, so they see the same
* source voltage and lose the same share of their current.
xrd rdr_n rcr VDD VDD VDD VSS sg13g2_nand3_1
xrdb rdr rdr_n VDD VSS sg13g2_inv_1
xmrwlp RWLR rdr VDD VDD sg13_lv_pmos w=2u l=0.13u $ a quarter of the row's 8 um
xmrwln RWLR rdr VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ a quarter of the row's 24 um
xwrwl RWLR VSS cparasitic c=5.9f $ four cells' share of the row wire, 1.48 fF a cell

* replica storage level
* The level of the weakest stored 1 is set at 0.85 VDD, so the divider follows the supply. The MIM
* is four cells' storage capacitors, so RWLR couples the replica gates down as it does a cell's SN.
* At 0.8 VDD the replica fired 1.15 ns after RWL at ss_cold, and clock to Q was 3.52 ns there.
xrtop VDD SNR VSS rhigh w=0.5u l=12u
xrbot SNR VSS VSS rhigh w=0.5u l=68u
xcsr VSS SNR cap_cmim w=3.2u l=3.2u

* replica cells: the data cell's read device with SN at the replica level
xmr0 RBLR SNR RWLR VSS sg13_lv_nmos w=0.5u l=0.13u
xmr1 RBLR SNR RWLR VSS sg13_lv_nmos w=0.5u l=0.13u
xmr2 RBLR SNR RWLR VSS sg13_lv_nmos w=0.5u l=0.13u
xmr3 RBLR SNR RWLR VSS sg13_lv_nmos w=0.5u l=0.13u

* the other 60 cell positions, deselected and storing 0
xc4 VSS VSS RBLR VDD VSS semkeep_cell
xc5 VSS VSS RBLR VDD VSS semkeep_cell
xc6 VSS VSS RBLR VDD VSS semkeep_cell
xc7 VSS VSS RBLR VDD VSS semkeep_cell
xc8 VSS VSS RBLR VDD VSS semkeep_cell
xc9 VSS VSS RBLR VDD VSS semkeep_cell
xc10 VSS VSS RBLR VDD VSS semkeep_cell
xc11 VSS VSS RBLR VDD VSS semkeep_cell
xc12 VSS VSS RBLR VDD VSS semkeep_cell
xc13 VSS VSS RBLR VDD VSS semkeep_cell
xc14 VSS VSS RBLR VDD VSS semkeep_cell
xc15 VSS VSS RBLR VDD VSS semkeep_cell
xc16 VSS VSS RBLR VDD VSS semkeep_cell
xc17 VSS VSS RBLR VDD VSS semkeep_cell
xc18 VSS VSS RBLR VDD VSS semkeep_cell
xc19 VSS VSS RBLR VDD VSS semkeep_cell
xc20 VSS VSS RBLR VDD VSS semkeep_cell
xc21 VSS VSS RBLR VDD VSS semkeep_cell
xc22 VSS VSS RBLR VDD VSS semkeep_cell
xc23 VSS VSS RBLR VDD VSS semkeep_cell
xc24 VSS VSS RBLR VDD VSS semkeep_cell
xc25 VSS VSS RBLR VDD VSS semkeep_cell
xc26 VSS VSS RBLR VDD VSS semkeep_cell
xc27 VSS VSS RBLR VDD VSS semkeep_cell
xc28 VSS VSS RBLR VDD VSS semkeep_cell
xc29 VSS VSS RBLR VDD VSS semkeep_cell
xc30 VSS VSS RBLR VDD VSS semkeep_cell
xc31 VSS VSS RBLR VDD VSS semkeep_cell
xc32 VSS VSS RBLR VDD VSS semkeep_cell
xc33 VSS VSS RBLR VDD VSS semkeep_cell
xc34 VSS VSS RBLR VDD VSS semkeep_cell
xc35 VSS VSS RBLR VDD VSS semkeep_cell
xc36 VSS VSS RBLR VDD VSS semkeep_cell
xc37 VSS VSS RBLR VDD VSS semkeep_cell
xc38 VSS VSS RBLR VDD VSS semkeep_cell
xc39 VSS VSS RBLR VDD VSS semkeep_cell
xc40 VSS VSS RBLR VDD VSS semkeep_cell
xc41 VSS VSS RBLR VDD VSS semkeep_cell
xc42 VSS VSS RBLR VDD VSS semkeep_cell
xc43 VSS VSS RBLR VDD VSS semkeep_cell
xc44 VSS VSS RBLR VDD VSS semkeep_cell
xc45 VSS VSS RBLR VDD VSS semkeep_cell
xc46 VSS VSS RBLR VDD VSS semkeep_cell
xc47 VSS VSS RBLR VDD VSS semkeep_cell
xc48 VSS VSS RBLR VDD VSS semkeep_cell
xc49 VSS VSS RBLR VDD VSS semkeep_cell
xc50 VSS VSS RBLR VDD VSS semkeep_cell
xc51 VSS VSS RBLR VDD VSS semkeep_cell
xc52 VSS VSS RBLR VDD VSS semkeep_cell
xc53 VSS VSS RBLR VDD VSS semkeep_cell
xc54 VSS VSS RBLR VDD VSS semkeep_cell
xc55 VSS VSS RBLR VDD VSS semkeep_cell
xc56 VSS VSS RBLR VDD VSS semkeep_cell
xc57 VSS VSS RBLR VDD VSS semkeep_cell
xc58 VSS VSS RBLR VDD VSS semkeep_cell
xc59 VSS VSS RBLR VDD VSS semkeep_cell
xc60 VSS VSS RBLR VDD VSS semkeep_cell
xc61 VSS VSS RBLR VDD VSS semkeep_cell
xc62 VSS VSS RBLR VDD VSS semkeep_cell
xc63 VSS VSS RBLR VDD VSS semkeep_cell

* RBLR loaded like a data RBL: the same wire, precharge and latch input
xwrbl RBLR VSS cparasitic c=32.5f
xmpre RBLR PRE_N VDD VDD sg13_lv_pmos w=3u l=0.13u
xmin VSS RBLR VSS VSS sg13_lv_nmos w=4u l=0.5u $ the latch's input device, off

* detector, an inverter that trips high on the falling RBLR and drives the control's gates
* sizing: ss_cold, lv_pmos L=0.13 at |VGS| 0.53 V gives 1.5 uA/um and lv_nmos L=0.5 at VGS 0.55 V
* 13 uA/um, so 4 um against 0.3 um balance with RBLR near 0.55 V, about half of VDD below it
xmdp DET RBLR VDD VDD sg13_lv_pmos w=4u l=0.13u
xmdn DET RBLR VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xwdet DET VSS cparasitic c=10f

.ends semkeep64_replica
