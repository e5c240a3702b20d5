* Semkeep64 access timing: clock buffers, command registers, enables, SAE from the replica, precharge

.subckt semkeep64_timing CLK RE WE RESET_N DET CLK_FLOP RDEN WREN SAE PRE_N VDD VSS

* clock buffers
xclkin clk_n CLK VDD VSS sg13g2_inv_4
xclkff CLK_FLOP clk_n VDD VSS sg13g2_inv_8 $ every register of the control, about 18 fF of clock pins

* command registers
xfre re_q re_q_n CLK_FLOP RE RESET_N VDD VSS sg13g2_dfrbp_1
xfwe we_q we_q_n CLK_FLOP WE RESET_N VDD VSS sg13g2_dfrbp_1

* delayed clock
* The enables rise only after this delay cell, so they trail the predecoded address; the
* undelayed clock also enters each enable gate, so CLK falling ends them at once.
xdlyclk clk_late CLK_FLOP VDD VSS sg13g2_dlygate4sd2_1

* read enable, ended by the replica
* The detector stays high until precharge, which cannot start while rd_pre is high, so RDEN stays
* low for the rest of the cycle once the replica has fired.
xrdpre rd_pre_n clk_late CLK_FLOP re_q we_q_n VDD VSS sg13g2_nand4_1
xrdpreb rd_pre rd_pre_n VDD VSS sg13g2_inv_2
xfiren fire_n DET rd_pre VDD VSS sg13g2_nand2_2
xfire fire fire_n VDD VSS sg13g2_inv_2
xrden rden_n rd_pre fire_n VDD VSS sg13g2_nand2_2
xrdenb RDEN rden_n VDD VSS sg13g2_inv_4

* sense enable, timed from its own rise
* A flop set by the replica and cleared by its own delayed output, so the width never depends on
* CLK falling. At ss, 1.08 V, 85 C an SAE ended by CLK was narrower than the latch's decision.
xsaeff sae_q sae_q_n fire RESET_N sae_clear_n VDD VSS sg13g2_dfrbp_1
xsaebuf sae_n sae_q VDD VSS sg13g2_inv_4
xsaeb SAE sae_n VDD VSS sg13g2_inv_16

* SAE width: two delay cells and the flop's reset
xwidth1 width1 sae_q VDD VSS sg13g2_dlygate4sd3_1
xwidth2 width2 width1 VDD VSS sg13g2_dlygate4sd3_1
xclear sae_clear_n width2 VDD VSS sg13g2_inv_1

* bitline precharge, from the end of SAE to the next read enable
* 17 precharge devices of 3 um, three times the 16-row load, so an OR and a 16x buffer
xpreor pre_off rd_pre SAE VDD VSS sg13g2_or2_2
xpreb PRE_N pre_off VDD VSS sg13g2_buf_16

* write enable
* The write path has fewer stages than the read path, so a delay cell restores its lag.
xwren wren_n clk_late CLK_FLOP we_q VDD VSS sg13g2_nand3_1
xwrenbuf wren_late wren_n VDD VSS sg13g2_dlygate4sd1_1
xwrenb WREN wren_late VDD VSS sg13g2_inv_4

.ends semkeep64_timing
