* Semkeep64 access timing: clock buffers, command registers, enables, SAE from the replica, precharge

.subckt semkeep64_timing CLK RE WE RESET_N DET CLK_FLOP RDEN RDENR WREN SAE PRE_N VDD VSS

* clock buffers
xclkin clk_n CLK VDD VSS sg13g2_inv_4
xclkff CLK_FLOP clk_n VDD VSS sg13g2_inv_8 $ every register of the control, about 18 fF of clock pins

* command registers
xfre re_q re_q_n CLK_FLOP RE RESET_N VDD VSS sg13g2_dfrbp_1
xfwe we_q we_q_n CLK_FLOP WE RESET_N VDD VSS sg13g2_dfrbp_1

* delayed clock
* The enables rise only after these two inverters, so with the third-group gate they trail the
* predecoded address; the undelayed clock also enters each enable gate, so CLK falling ends them
* at once. The 16-row macro's delay cell here left 0.35 ns of lag at ss, 85 C and cost the bank
* its clock to Q there.
xlate1 clk_late_n CLK_FLOP VDD VSS sg13g2_inv_1
xlate2 clk_late clk_late_n VDD VSS sg13g2_inv_1

* read command, registered, so only the clock gates below stand in the access path
xrdcmd rd_cmd re_q we_q_n VDD VSS sg13g2_and2_1

* read enables
* RDEN ends as the replica fires, and DET stays high until precharge, so RDEN stays low for the
* rest of the cycle. The replica's own enable (RDENR) leaves an identical gate but lasts until CLK
* falls, so RBLR keeps falling well past the detector's threshold and cannot kick back over it.
xdetn det_n DET VDD VSS sg13g2_inv_1
xrden rden_n clk_late CLK_FLOP rd_cmd det_n VDD VSS sg13g2_nand4_1
xrdenb RDEN rden_n VDD VSS sg13g2_inv_4
xrdenr rdenr_n clk_late CLK_FLOP rd_cmd VDD VDD VSS sg13g2_nand4_1
xrdenrb RDENR rdenr_n VDD VSS sg13g2_inv_4
xrdpre rd_pre_n clk_late CLK_FLOP rd_cmd VDD VSS sg13g2_nand3_1
xrdpreb rd_pre rd_pre_n VDD VSS sg13g2_inv_2

* sense enable, a pulse from the replica's own edge
* SAE rises with DET and ends when DET has passed the width delay, so neither its start nor its
* width depends on CLK falling. At ss, 1.08 V, 85 C an SAE ended by CLK was narrower than the
* latch's decision. It is gated by the registered read command, which holds through the cycle.
* DET stays high while SAE is, because RBLR is not precharged until SAE ends.
xsaeset sae_set_n DET rd_cmd width_n VDD VSS sg13g2_nand3_1
xsaebuf sae_set sae_set_n VDD VSS sg13g2_inv_4
xsaeb SAE sae_set VDD VSS sg13g2_buf_16

* SAE width: three delay cells from DET, cleared by DET
* DET falling clears the chain's output at once and its first half within a gate delay. An
* ungated chain took its own 1.5 ns to clear at ss, 85 C and still held the next read's SAE off
* when its DET rose. The width must also end early enough for RBLR to be precharged and DET low
* before the next read enable: at 1.84 ns, DET still blocked RDEN there. Two cells gave 1.01 ns,
* 0.03 ns short of the latch and hold latch's decision, and a 1 at the replica's level read with
* VREF 100 mV low decides 0.15 ns later than that.
xwidth1 width1 DET VDD VSS sg13g2_dlygate4sd3_1
xgate1 gate1 width1 DET VDD VSS sg13g2_and2_1
xwidth2 width2 gate1 VDD VSS sg13g2_dlygate4sd3_1
xwidth3 width3 width2 VDD VSS sg13g2_dlygate4sd1_1
xwidthn width_n width3 DET VDD VSS sg13g2_nand2_1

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
