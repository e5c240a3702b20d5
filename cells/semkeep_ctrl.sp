* Semkeep control: input registers and access timing from CLK

.subckt semkeep_ctrl CLK RE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ PRE_N SAE DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ AQ0 AQ1 AQ2 AQ3 AQ0_N AQ1_N AQ2_N AQ3_N RDEN WREN
+ VDD VSS

* clock buffers
xclkin clk_n CLK VDD VSS sg13g2_inv_4
xclkff clk_flop clk_n VDD VSS sg13g2_inv_8

* reset held inactive
xtie reset_n VDD VSS sg13g2_tiehi

* address and command registers
xfa0 AQ0 AQ0_N clk_flop A0 reset_n VDD VSS sg13g2_dfrbp_1
xfa1 AQ1 AQ1_N clk_flop A1 reset_n VDD VSS sg13g2_dfrbp_1
xfa2 AQ2 AQ2_N clk_flop A2 reset_n VDD VSS sg13g2_dfrbp_1
xfa3 AQ3 AQ3_N clk_flop A3 reset_n VDD VSS sg13g2_dfrbp_1
xfre re_q re_q_n clk_flop RE reset_n VDD VSS sg13g2_dfrbp_1
xfwe we_q we_q_n clk_flop WE reset_n VDD VSS sg13g2_dfrbp_1

* data register, clocked on write cycles only
xgate clk_data_g clk_flop WE VDD VSS sg13g2_lgcp_1
xclkd clk_data clk_data_g VDD VSS sg13g2_buf_4
xfd0 DQ0 clk_data D0 reset_n VDD VSS sg13g2_dfrbpq_1
xfd1 DQ1 clk_data D1 reset_n VDD VSS sg13g2_dfrbpq_1
xfd2 DQ2 clk_data D2 reset_n VDD VSS sg13g2_dfrbpq_1
xfd3 DQ3 clk_data D3 reset_n VDD VSS sg13g2_dfrbpq_1
xfd4 DQ4 clk_data D4 reset_n VDD VSS sg13g2_dfrbpq_1
xfd5 DQ5 clk_data D5 reset_n VDD VSS sg13g2_dfrbpq_1
xfd6 DQ6 clk_data D6 reset_n VDD VSS sg13g2_dfrbpq_1
xfd7 DQ7 clk_data D7 reset_n VDD VSS sg13g2_dfrbpq_1
xfd8 DQ8 clk_data D8 reset_n VDD VSS sg13g2_dfrbpq_1
xfd9 DQ9 clk_data D9 reset_n VDD VSS sg13g2_dfrbpq_1
xfd10 DQ10 clk_data D10 reset_n VDD VSS sg13g2_dfrbpq_1
xfd11 DQ11 clk_data D11 reset_n VDD VSS sg13g2_dfrbpq_1
xfd12 DQ12 clk_data D12 reset_n VDD VSS sg13g2_dfrbpq_1
xfd13 DQ13 clk_data D13 reset_n VDD VSS sg13g2_dfrbpq_1
xfd14 DQ14 clk_data D14 reset_n VDD VSS sg13g2_dfrbpq_1
xfd15 DQ15 clk_data D15 reset_n VDD VSS sg13g2_dfrbpq_1

* delayed clock
* The enables must trail the predecoded address by two gate delays or more at every corner,
* so their rising edge waits for this delay cell. The undelayed clock also enters each enable
* gate, so CLK falling ends them at once.
xdlyclk clk_late clk_flop VDD VSS sg13g2_dlygate4sd2_1

* read enable and sense timing
xrdpre rd_pre_n clk_late clk_flop re_q we_q_n VDD VSS sg13g2_nand4_1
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
xsaeff sae_q sae_q_n chain2 reset_n sae_clear_n VDD VSS sg13g2_dfrbp_1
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
xwren wren_n clk_late clk_flop we_q VDD VSS sg13g2_nand3_1
xwrenbuf wren_late wren_n VDD VSS sg13g2_dlygate4sd1_1
xwrenb WREN wren_late VDD VSS sg13g2_inv_4

.ends semkeep_ctrl
