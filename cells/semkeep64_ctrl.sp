* Semkeep64 control: address and data registers around the access timing
.include semkeep64_timing.sp

.subckt semkeep64_ctrl CLK RE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ DET PRE_N SAE DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 AQ0_N AQ1_N AQ2_N AQ3_N AQ4_N AQ5_N RDEN RDENR WREN
+ VDD VSS

* reset held inactive
xtie reset_n VDD VSS sg13g2_tiehi

* clock, command registers and access timing
xtiming CLK RE WE reset_n DET clk_flop RDEN RDENR WREN SAE PRE_N VDD VSS semkeep64_timing

* address registers
xfa0 AQ0 AQ0_N clk_flop A0 reset_n VDD VSS sg13g2_dfrbp_1
xfa1 AQ1 AQ1_N clk_flop A1 reset_n VDD VSS sg13g2_dfrbp_1
xfa2 AQ2 AQ2_N clk_flop A2 reset_n VDD VSS sg13g2_dfrbp_1
xfa3 AQ3 AQ3_N clk_flop A3 reset_n VDD VSS sg13g2_dfrbp_1
xfa4 AQ4 AQ4_N clk_flop A4 reset_n VDD VSS sg13g2_dfrbp_1
xfa5 AQ5 AQ5_N clk_flop A5 reset_n VDD VSS sg13g2_dfrbp_1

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

.ends semkeep64_ctrl
