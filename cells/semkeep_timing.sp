* Semkeep access timing: clock buffers, command registers, read and write enables, SAE, precharge

.subckt semkeep_timing CLK RE WE RESET_N CLK_FLOP RDEN WREN SAE PRE_N VDD VSS

* clock buffers
xclkin clk_n CLK VDD VSS sg13g2_inv_4
xclkff CLK_FLOP clk_n VDD VSS sg13g2_inv_8 $ every register of the control, about 16 fF of clock pins

* command registers
xfre re_q re_q_n CLK_FLOP RE RESET_N VDD VSS sg13g2_dfrbp_1
xfwe we_q we_q_n CLK_FLOP WE RESET_N VDD VSS sg13g2_dfrbp_1

* delayed clock
* The enables must trail the predecoded address by two gate delays or more at every corner,
* so their rising edge waits for this delay cell. The undelayed clock also enters each enable
* gate, so CLK falling ends them at once.
xdlyclk clk_late CLK_FLOP VDD VSS sg13g2_dlygate4sd2_1

* read enable and sense timing
xrdpre rd_pre_n clk_late CLK_FLOP re_q we_q_n VDD VSS sg13g2_nand4_1
xrdpreb rd_pre rd_pre_n VDD VSS sg13g2_inv_2
xchain1 chain1 rd_pre VDD VSS sg13g2_dlygate4sd3_1
xchain2 chain2 chain1 VDD VSS sg13g2_dlygate4sd3_1
xchain3 chain3 chain2 VDD VSS sg13g2_inv_1
xchain4 sense_del chain3 VDD VSS sg13g2_inv_1
xdeln sense_del_n sense_del VDD VSS sg13g2_inv_1
xrden rden_n rd_pre sense_del_n VDD VSS sg13g2_nand2_1
xrdenb RDEN rden_n VDD VSS sg13g2_inv_4

* sense enable, timed from its own rise
* SAE must outlast the latch's decision wherever CLK falls, so a flop sets it at the end of the
* chain, as the wordline closes, and its own delayed output clears it. At ss, 1.08 V, 85 C the
* SAE that ended with CLK was 0.64 ns wide against a decision of about 1 ns.
xsaeff sae_q sae_q_n chain2 RESET_N sae_clear_n VDD VSS sg13g2_dfrbp_1
xsaebuf sae_n sae_q VDD VSS sg13g2_inv_4
xsaeb SAE sae_n VDD VSS sg13g2_inv_16

* SAE width: two delay cells and the flop's reset
xwidth1 width1 sae_q VDD VSS sg13g2_dlygate4sd3_1
xwidth2 width2 width1 VDD VSS sg13g2_dlygate4sd3_1
xclear sae_clear_n width2 VDD VSS sg13g2_inv_1

* bitline precharge from the end of SAE to the next read enable
* SAE may end in the clock's low phase, close to the next edge at the slow corners, so precharge
* stays on through that edge until rd_pre starts the next read.
xprenor pre_on rd_pre SAE VDD VSS sg13g2_nor2_2
xprech PRE_N pre_on VDD VSS sg13g2_inv_8

* write enable
* The write path has fewer stages than the read path, so a delay cell restores its lag.
xwren wren_n clk_late CLK_FLOP we_q VDD VSS sg13g2_nand3_1
xwrenbuf wren_late wren_n VDD VSS sg13g2_dlygate4sd1_1
xwrenb WREN wren_late VDD VSS sg13g2_inv_4

.ends semkeep_timing
