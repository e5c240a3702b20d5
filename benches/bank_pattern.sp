* Semkeep64 bank_pattern bench: checkerboard and its inverse on four rows at 200 MHz
* Written by benches/make_bank_decks.py; edit the script, not this file.

.include ../cells/semkeep_cell.sp
.include ../cells/semkeep_rowdec.sp
.include ../cells/semkeep_sense.sp
.include ../cells/semkeep64_column.sp
.include ../cells/semkeep64_rowdec.sp
.include ../cells/semkeep64_replica.sp
.include ../cells/semkeep64_timing.sp
.include ../cells/semkeep64_ctrl.sp
.include ../cells/semkeep64_macro.sp

* supplies; the input buffers and Q loads have their own
vdd vdd 0 {vdd}
vwl vwl 0 {vwl}
vbench vdd_bench 0 {vdd}

* reference, VDD - 250 mV behind about 1 kOhm
vref_src vref_src 0 {vdd-0.25}
xrref vref_src vref 0 rppd w=0.5u l=1.8u

* clock and inputs, each through a kit buffer; inputs move as CLK falls
vclk clk_src 0 pwl(0.0000n 0 5.0000n 0 5.1000n {vdd} 7.5000n {vdd} 7.6000n 0 10.0000n 0 10.1000n {vdd} 12.5000n {vdd} 12.6000n 0 15.0000n 0 15.1000n {vdd} 17.5000n {vdd} 17.6000n 0 20.0000n 0 20.1000n {vdd} 22.5000n {vdd} 22.6000n 0 25.0000n 0 25.1000n {vdd} 27.5000n {vdd} 27.6000n 0 30.0000n 0 30.1000n {vdd} 32.5000n {vdd} 32.6000n 0 35.0000n 0 35.1000n {vdd} 37.5000n {vdd} 37.6000n 0 40.0000n 0 40.1000n {vdd} 42.5000n {vdd} 42.6000n 0 45.0000n 0 45.1000n {vdd} 47.5000n {vdd} 47.6000n 0 50.0000n 0 50.1000n {vdd} 52.5000n {vdd} 52.6000n 0 55.0000n 0 55.1000n {vdd} 57.5000n {vdd} 57.6000n 0 60.0000n 0 60.1000n {vdd} 62.5000n {vdd} 62.6000n 0 65.0000n 0 65.1000n {vdd} 67.5000n {vdd} 67.6000n 0 70.0000n 0 70.1000n {vdd} 72.5000n {vdd} 72.6000n 0 75.0000n 0 75.1000n {vdd} 77.5000n {vdd} 77.6000n 0 80.0000n 0 80.1000n {vdd} 82.5000n {vdd} 82.6000n 0 85.0000n 0 85.1000n {vdd} 87.5000n {vdd} 87.6000n 0 90.0000n 0 90.1000n {vdd} 92.5000n {vdd} 92.6000n 0)
xbclk clk clk_src vdd_bench 0 sg13g2_buf_2
vre re_src 0 pwl(0.0000n 0 27.5000n 0 27.6000n {vdd} 52.5000n {vdd} 52.6000n 0 72.5000n 0 72.6000n {vdd})
xbre re re_src vdd_bench 0 sg13g2_buf_1
vwe we_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 27.5000n {vdd} 27.6000n 0 52.5000n 0 52.6000n {vdd} 72.5000n {vdd} 72.6000n 0)
xbwe we we_src vdd_bench 0 sg13g2_buf_1
va0 a0_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd} 17.5000n {vdd} 17.6000n 0 22.5000n 0 22.6000n {vdd} 32.5000n {vdd} 32.6000n 0 37.5000n 0 37.6000n {vdd} 42.5000n {vdd} 42.6000n 0 47.5000n 0 47.6000n {vdd} 52.5000n {vdd} 52.6000n 0 57.5000n 0 57.6000n {vdd} 62.5000n {vdd} 62.6000n 0 67.5000n 0 67.6000n {vdd} 77.5000n {vdd} 77.6000n 0 82.5000n 0 82.6000n {vdd} 87.5000n {vdd} 87.6000n 0)
xba0 a0 a0_src vdd_bench 0 sg13g2_buf_1
va1 a1_src 0 pwl(0.0000n 0 17.5000n 0 17.6000n {vdd} 32.5000n {vdd} 32.6000n 0 42.5000n 0 42.6000n {vdd} 52.5000n {vdd} 52.6000n 0 62.5000n 0 62.6000n {vdd} 82.5000n {vdd} 82.6000n 0)
xba1 a1 a1_src vdd_bench 0 sg13g2_buf_1
va2 a2_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd} 17.5000n {vdd} 17.6000n 0 22.5000n 0 22.6000n {vdd} 32.5000n {vdd} 32.6000n 0 37.5000n 0 37.6000n {vdd} 42.5000n {vdd} 42.6000n 0 47.5000n 0 47.6000n {vdd} 52.5000n {vdd} 52.6000n 0 57.5000n 0 57.6000n {vdd} 62.5000n {vdd} 62.6000n 0 67.5000n 0 67.6000n {vdd} 77.5000n {vdd} 77.6000n 0 82.5000n 0 82.6000n {vdd} 87.5000n {vdd} 87.6000n 0)
xba2 a2 a2_src vdd_bench 0 sg13g2_buf_1
va3 a3_src 0 pwl(0.0000n 0 17.5000n 0 17.6000n {vdd} 32.5000n {vdd} 32.6000n 0 42.5000n 0 42.6000n {vdd} 52.5000n {vdd} 52.6000n 0 62.5000n 0 62.6000n {vdd} 82.5000n {vdd} 82.6000n 0)
xba3 a3 a3_src vdd_bench 0 sg13g2_buf_1
va4 a4_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd} 17.5000n {vdd} 17.6000n 0 22.5000n 0 22.6000n {vdd} 32.5000n {vdd} 32.6000n 0 37.5000n 0 37.6000n {vdd} 42.5000n {vdd} 42.6000n 0 47.5000n 0 47.6000n {vdd} 52.5000n {vdd} 52.6000n 0 57.5000n 0 57.6000n {vdd} 62.5000n {vdd} 62.6000n 0 67.5000n 0 67.6000n {vdd} 77.5000n {vdd} 77.6000n 0 82.5000n 0 82.6000n {vdd} 87.5000n {vdd} 87.6000n 0)
xba4 a4 a4_src vdd_bench 0 sg13g2_buf_1
va5 a5_src 0 pwl(0.0000n 0 17.5000n 0 17.6000n {vdd} 32.5000n {vdd} 32.6000n 0 42.5000n 0 42.6000n {vdd} 52.5000n {vdd} 52.6000n 0 62.5000n 0 62.6000n {vdd} 82.5000n {vdd} 82.6000n 0)
xba5 a5 a5_src vdd_bench 0 sg13g2_buf_1
vd0 d0_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 12.5000n {vdd} 12.6000n 0 17.5000n 0 17.6000n {vdd} 22.5000n {vdd} 22.6000n 0 57.5000n 0 57.6000n {vdd} 62.5000n {vdd} 62.6000n 0 67.5000n 0 67.6000n {vdd})
xbd0 d0 d0_src vdd_bench 0 sg13g2_buf_1
vd1 d1_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd} 17.5000n {vdd} 17.6000n 0 22.5000n 0 22.6000n {vdd} 57.5000n {vdd} 57.6000n 0 62.5000n 0 62.6000n {vdd} 67.5000n {vdd} 67.6000n 0)
xbd1 d1 d1_src vdd_bench 0 sg13g2_buf_1
vd2 d2_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 12.5000n {vdd} 12.6000n 0 17.5000n 0 17.6000n {vdd} 22.5000n {vdd} 22.6000n 0 57.5000n 0 57.6000n {vdd} 62.5000n {vdd} 62.6000n 0 67.5000n 0 67.6000n {vdd})
xbd2 d2 d2_src vdd_bench 0 sg13g2_buf_1
vd3 d3_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd} 17.5000n {vdd} 17.6000n 0 22.5000n 0 22.6000n {vdd} 57.5000n {vdd} 57.6000n 0 62.5000n 0 62.6000n {vdd} 67.5000n {vdd} 67.6000n 0)
xbd3 d3 d3_src vdd_bench 0 sg13g2_buf_1
vd4 d4_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 12.5000n {vdd} 12.6000n 0 17.5000n 0 17.6000n {vdd} 22.5000n {vdd} 22.6000n 0 57.5000n 0 57.6000n {vdd} 62.5000n {vdd} 62.6000n 0 67.5000n 0 67.6000n {vdd})
xbd4 d4 d4_src vdd_bench 0 sg13g2_buf_1
vd5 d5_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd} 17.5000n {vdd} 17.6000n 0 22.5000n 0 22.6000n {vdd} 57.5000n {vdd} 57.6000n 0 62.5000n 0 62.6000n {vdd} 67.5000n {vdd} 67.6000n 0)
xbd5 d5 d5_src vdd_bench 0 sg13g2_buf_1
vd6 d6_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 12.5000n {vdd} 12.6000n 0 17.5000n 0 17.6000n {vdd} 22.5000n {vdd} 22.6000n 0 57.5000n 0 57.6000n {vdd} 62.5000n {vdd} 62.6000n 0 67.5000n 0 67.6000n {vdd})
xbd6 d6 d6_src vdd_bench 0 sg13g2_buf_1
vd7 d7_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd} 17.5000n {vdd} 17.6000n 0 22.5000n 0 22.6000n {vdd} 57.5000n {vdd} 57.6000n 0 62.5000n 0 62.6000n {vdd} 67.5000n {vdd} 67.6000n 0)
xbd7 d7 d7_src vdd_bench 0 sg13g2_buf_1
vd8 d8_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 12.5000n {vdd} 12.6000n 0 17.5000n 0 17.6000n {vdd} 22.5000n {vdd} 22.6000n 0 57.5000n 0 57.6000n {vdd} 62.5000n {vdd} 62.6000n 0 67.5000n 0 67.6000n {vdd})
xbd8 d8 d8_src vdd_bench 0 sg13g2_buf_1
vd9 d9_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd} 17.5000n {vdd} 17.6000n 0 22.5000n 0 22.6000n {vdd} 57.5000n {vdd} 57.6000n 0 62.5000n 0 62.6000n {vdd} 67.5000n {vdd} 67.6000n 0)
xbd9 d9 d9_src vdd_bench 0 sg13g2_buf_1
vd10 d10_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 12.5000n {vdd} 12.6000n 0 17.5000n 0 17.6000n {vdd} 22.5000n {vdd} 22.6000n 0 57.5000n 0 57.6000n {vdd} 62.5000n {vdd} 62.6000n 0 67.5000n 0 67.6000n {vdd})
xbd10 d10 d10_src vdd_bench 0 sg13g2_buf_1
vd11 d11_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd} 17.5000n {vdd} 17.6000n 0 22.5000n 0 22.6000n {vdd} 57.5000n {vdd} 57.6000n 0 62.5000n 0 62.6000n {vdd} 67.5000n {vdd} 67.6000n 0)
xbd11 d11 d11_src vdd_bench 0 sg13g2_buf_1
vd12 d12_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 12.5000n {vdd} 12.6000n 0 17.5000n 0 17.6000n {vdd} 22.5000n {vdd} 22.6000n 0 57.5000n 0 57.6000n {vdd} 62.5000n {vdd} 62.6000n 0 67.5000n 0 67.6000n {vdd})
xbd12 d12 d12_src vdd_bench 0 sg13g2_buf_1
vd13 d13_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd} 17.5000n {vdd} 17.6000n 0 22.5000n 0 22.6000n {vdd} 57.5000n {vdd} 57.6000n 0 62.5000n 0 62.6000n {vdd} 67.5000n {vdd} 67.6000n 0)
xbd13 d13 d13_src vdd_bench 0 sg13g2_buf_1
vd14 d14_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 12.5000n {vdd} 12.6000n 0 17.5000n 0 17.6000n {vdd} 22.5000n {vdd} 22.6000n 0 57.5000n 0 57.6000n {vdd} 62.5000n {vdd} 62.6000n 0 67.5000n 0 67.6000n {vdd})
xbd14 d14 d14_src vdd_bench 0 sg13g2_buf_1
vd15 d15_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd} 17.5000n {vdd} 17.6000n 0 22.5000n 0 22.6000n {vdd} 57.5000n {vdd} 57.6000n 0 62.5000n 0 62.6000n {vdd} 67.5000n {vdd} 67.6000n 0)
xbd15 d15 d15_src vdd_bench 0 sg13g2_buf_1

* bank
xm clk re we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vwl 0 semkeep64_macro

* next stage on each Q
xlq0 qn0 q0 vdd_bench 0 sg13g2_inv_1
xwq0 q0 0 cparasitic c=10f
xlq1 qn1 q1 vdd_bench 0 sg13g2_inv_1
xwq1 q1 0 cparasitic c=10f
xlq2 qn2 q2 vdd_bench 0 sg13g2_inv_1
xwq2 q2 0 cparasitic c=10f
xlq3 qn3 q3 vdd_bench 0 sg13g2_inv_1
xwq3 q3 0 cparasitic c=10f
xlq4 qn4 q4 vdd_bench 0 sg13g2_inv_1
xwq4 q4 0 cparasitic c=10f
xlq5 qn5 q5 vdd_bench 0 sg13g2_inv_1
xwq5 q5 0 cparasitic c=10f
xlq6 qn6 q6 vdd_bench 0 sg13g2_inv_1
xwq6 q6 0 cparasitic c=10f
xlq7 qn7 q7 vdd_bench 0 sg13g2_inv_1
xwq7 q7 0 cparasitic c=10f
xlq8 qn8 q8 vdd_bench 0 sg13g2_inv_1
xwq8 q8 0 cparasitic c=10f
xlq9 qn9 q9 vdd_bench 0 sg13g2_inv_1
xwq9 q9 0 cparasitic c=10f
xlq10 qn10 q10 vdd_bench 0 sg13g2_inv_1
xwq10 q10 0 cparasitic c=10f
xlq11 qn11 q11 vdd_bench 0 sg13g2_inv_1
xwq11 q11 0 cparasitic c=10f
xlq12 qn12 q12 vdd_bench 0 sg13g2_inv_1
xwq12 q12 0 cparasitic c=10f
xlq13 qn13 q13 vdd_bench 0 sg13g2_inv_1
xwq13 q13 0 cparasitic c=10f
xlq14 qn14 q14 vdd_bench 0 sg13g2_inv_1
xwq14 q14 0 cparasitic c=10f
xlq15 qn15 q15 vdd_bench 0 sg13g2_inv_1
xwq15 q15 0 cparasitic c=10f

* the other rows hold checkerboard
.ic v(xm.xcol0.xc1.sn)=0
.ic v(xm.xcol1.xc1.sn)={vdd}
.ic v(xm.xcol2.xc1.sn)=0
.ic v(xm.xcol3.xc1.sn)={vdd}
.ic v(xm.xcol4.xc1.sn)=0
.ic v(xm.xcol5.xc1.sn)={vdd}
.ic v(xm.xcol6.xc1.sn)=0
.ic v(xm.xcol7.xc1.sn)={vdd}
.ic v(xm.xcol8.xc1.sn)=0
.ic v(xm.xcol9.xc1.sn)={vdd}
.ic v(xm.xcol10.xc1.sn)=0
.ic v(xm.xcol11.xc1.sn)={vdd}
.ic v(xm.xcol12.xc1.sn)=0
.ic v(xm.xcol13.xc1.sn)={vdd}
.ic v(xm.xcol14.xc1.sn)=0
.ic v(xm.xcol15.xc1.sn)={vdd}
.ic v(xm.xcol0.xc2.sn)={vdd}
.ic v(xm.xcol1.xc2.sn)=0
.ic v(xm.xcol2.xc2.sn)={vdd}
.ic v(xm.xcol3.xc2.sn)=0
.ic v(xm.xcol4.xc2.sn)={vdd}
.ic v(xm.xcol5.xc2.sn)=0
.ic v(xm.xcol6.xc2.sn)={vdd}
.ic v(xm.xcol7.xc2.sn)=0
.ic v(xm.xcol8.xc2.sn)={vdd}
.ic v(xm.xcol9.xc2.sn)=0
.ic v(xm.xcol10.xc2.sn)={vdd}
.ic v(xm.xcol11.xc2.sn)=0
.ic v(xm.xcol12.xc2.sn)={vdd}
.ic v(xm.xcol13.xc2.sn)=0
.ic v(xm.xcol14.xc2.sn)={vdd}
.ic v(xm.xcol15.xc2.sn)=0
.ic v(xm.xcol0.xc3.sn)=0
.ic v(xm.xcol1.xc3.sn)={vdd}
.ic v(xm.xcol2.xc3.sn)=0
.ic v(xm.xcol3.xc3.sn)={vdd}
.ic v(xm.xcol4.xc3.sn)=0
.ic v(xm.xcol5.xc3.sn)={vdd}
.ic v(xm.xcol6.xc3.sn)=0
.ic v(xm.xcol7.xc3.sn)={vdd}
.ic v(xm.xcol8.xc3.sn)=0
.ic v(xm.xcol9.xc3.sn)={vdd}
.ic v(xm.xcol10.xc3.sn)=0
.ic v(xm.xcol11.xc3.sn)={vdd}
.ic v(xm.xcol12.xc3.sn)=0
.ic v(xm.xcol13.xc3.sn)={vdd}
.ic v(xm.xcol14.xc3.sn)=0
.ic v(xm.xcol15.xc3.sn)={vdd}
.ic v(xm.xcol0.xc4.sn)={vdd}
.ic v(xm.xcol1.xc4.sn)=0
.ic v(xm.xcol2.xc4.sn)={vdd}
.ic v(xm.xcol3.xc4.sn)=0
.ic v(xm.xcol4.xc4.sn)={vdd}
.ic v(xm.xcol5.xc4.sn)=0
.ic v(xm.xcol6.xc4.sn)={vdd}
.ic v(xm.xcol7.xc4.sn)=0
.ic v(xm.xcol8.xc4.sn)={vdd}
.ic v(xm.xcol9.xc4.sn)=0
.ic v(xm.xcol10.xc4.sn)={vdd}
.ic v(xm.xcol11.xc4.sn)=0
.ic v(xm.xcol12.xc4.sn)={vdd}
.ic v(xm.xcol13.xc4.sn)=0
.ic v(xm.xcol14.xc4.sn)={vdd}
.ic v(xm.xcol15.xc4.sn)=0
.ic v(xm.xcol0.xc5.sn)=0
.ic v(xm.xcol1.xc5.sn)={vdd}
.ic v(xm.xcol2.xc5.sn)=0
.ic v(xm.xcol3.xc5.sn)={vdd}
.ic v(xm.xcol4.xc5.sn)=0
.ic v(xm.xcol5.xc5.sn)={vdd}
.ic v(xm.xcol6.xc5.sn)=0
.ic v(xm.xcol7.xc5.sn)={vdd}
.ic v(xm.xcol8.xc5.sn)=0
.ic v(xm.xcol9.xc5.sn)={vdd}
.ic v(xm.xcol10.xc5.sn)=0
.ic v(xm.xcol11.xc5.sn)={vdd}
.ic v(xm.xcol12.xc5.sn)=0
.ic v(xm.xcol13.xc5.sn)={vdd}
.ic v(xm.xcol14.xc5.sn)=0
.ic v(xm.xcol15.xc5.sn)={vdd}
.ic v(xm.xcol0.xc6.sn)={vdd}
.ic v(xm.xcol1.xc6.sn)=0
.ic v(xm.xcol2.xc6.sn)={vdd}
.ic v(xm.xcol3.xc6.sn)=0
.ic v(xm.xcol4.xc6.sn)={vdd}
.ic v(xm.xcol5.xc6.sn)=0
.ic v(xm.xcol6.xc6.sn)={vdd}
.ic v(xm.xcol7.xc6.sn)=0
.ic v(xm.xcol8.xc6.sn)={vdd}
.ic v(xm.xcol9.xc6.sn)=0
.ic v(xm.xcol10.xc6.sn)={vdd}
.ic v(xm.xcol11.xc6.sn)=0
.ic v(xm.xcol12.xc6.sn)={vdd}
.ic v(xm.xcol13.xc6.sn)=0
.ic v(xm.xcol14.xc6.sn)={vdd}
.ic v(xm.xcol15.xc6.sn)=0
.ic v(xm.xcol0.xc7.sn)=0
.ic v(xm.xcol1.xc7.sn)={vdd}
.ic v(xm.xcol2.xc7.sn)=0
.ic v(xm.xcol3.xc7.sn)={vdd}
.ic v(xm.xcol4.xc7.sn)=0
.ic v(xm.xcol5.xc7.sn)={vdd}
.ic v(xm.xcol6.xc7.sn)=0
.ic v(xm.xcol7.xc7.sn)={vdd}
.ic v(xm.xcol8.xc7.sn)=0
.ic v(xm.xcol9.xc7.sn)={vdd}
.ic v(xm.xcol10.xc7.sn)=0
.ic v(xm.xcol11.xc7.sn)={vdd}
.ic v(xm.xcol12.xc7.sn)=0
.ic v(xm.xcol13.xc7.sn)={vdd}
.ic v(xm.xcol14.xc7.sn)=0
.ic v(xm.xcol15.xc7.sn)={vdd}
.ic v(xm.xcol0.xc8.sn)={vdd}
.ic v(xm.xcol1.xc8.sn)=0
.ic v(xm.xcol2.xc8.sn)={vdd}
.ic v(xm.xcol3.xc8.sn)=0
.ic v(xm.xcol4.xc8.sn)={vdd}
.ic v(xm.xcol5.xc8.sn)=0
.ic v(xm.xcol6.xc8.sn)={vdd}
.ic v(xm.xcol7.xc8.sn)=0
.ic v(xm.xcol8.xc8.sn)={vdd}
.ic v(xm.xcol9.xc8.sn)=0
.ic v(xm.xcol10.xc8.sn)={vdd}
.ic v(xm.xcol11.xc8.sn)=0
.ic v(xm.xcol12.xc8.sn)={vdd}
.ic v(xm.xcol13.xc8.sn)=0
.ic v(xm.xcol14.xc8.sn)={vdd}
.ic v(xm.xcol15.xc8.sn)=0
.ic v(xm.xcol0.xc9.sn)=0
.ic v(xm.xcol1.xc9.sn)={vdd}
.ic v(xm.xcol2.xc9.sn)=0
.ic v(xm.xcol3.xc9.sn)={vdd}
.ic v(xm.xcol4.xc9.sn)=0
.ic v(xm.xcol5.xc9.sn)={vdd}
.ic v(xm.xcol6.xc9.sn)=0
.ic v(xm.xcol7.xc9.sn)={vdd}
.ic v(xm.xcol8.xc9.sn)=0
.ic v(xm.xcol9.xc9.sn)={vdd}
.ic v(xm.xcol10.xc9.sn)=0
.ic v(xm.xcol11.xc9.sn)={vdd}
.ic v(xm.xcol12.xc9.sn)=0
.ic v(xm.xcol13.xc9.sn)={vdd}
.ic v(xm.xcol14.xc9.sn)=0
.ic v(xm.xcol15.xc9.sn)={vdd}
.ic v(xm.xcol0.xc10.sn)={vdd}
.ic v(xm.xcol1.xc10.sn)=0
.ic v(xm.xcol2.xc10.sn)={vdd}
.ic v(xm.xcol3.xc10.sn)=0
.ic v(xm.xcol4.xc10.sn)={vdd}
.ic v(xm.xcol5.xc10.sn)=0
.ic v(xm.xcol6.xc10.sn)={vdd}
.ic v(xm.xcol7.xc10.sn)=0
.ic v(xm.xcol8.xc10.sn)={vdd}
.ic v(xm.xcol9.xc10.sn)=0
.ic v(xm.xcol10.xc10.sn)={vdd}
.ic v(xm.xcol11.xc10.sn)=0
.ic v(xm.xcol12.xc10.sn)={vdd}
.ic v(xm.xcol13.xc10.sn)=0
.ic v(xm.xcol14.xc10.sn)={vdd}
.ic v(xm.xcol15.xc10.sn)=0
.ic v(xm.xcol0.xc11.sn)=0
.ic v(xm.xcol1.xc11.sn)={vdd}
.ic v(xm.xcol2.xc11.sn)=0
.ic v(xm.xcol3.xc11.sn)={vdd}
.ic v(xm.xcol4.xc11.sn)=0
.ic v(xm.xcol5.xc11.sn)={vdd}
.ic v(xm.xcol6.xc11.sn)=0
.ic v(xm.xcol7.xc11.sn)={vdd}
.ic v(xm.xcol8.xc11.sn)=0
.ic v(xm.xcol9.xc11.sn)={vdd}
.ic v(xm.xcol10.xc11.sn)=0
.ic v(xm.xcol11.xc11.sn)={vdd}
.ic v(xm.xcol12.xc11.sn)=0
.ic v(xm.xcol13.xc11.sn)={vdd}
.ic v(xm.xcol14.xc11.sn)=0
.ic v(xm.xcol15.xc11.sn)={vdd}
.ic v(xm.xcol0.xc12.sn)={vdd}
.ic v(xm.xcol1.xc12.sn)=0
.ic v(xm.xcol2.xc12.sn)={vdd}
.ic v(xm.xcol3.xc12.sn)=0
.ic v(xm.xcol4.xc12.sn)={vdd}
.ic v(xm.xcol5.xc12.sn)=0
.ic v(xm.xcol6.xc12.sn)={vdd}
.ic v(xm.xcol7.xc12.sn)=0
.ic v(xm.xcol8.xc12.sn)={vdd}
.ic v(xm.xcol9.xc12.sn)=0
.ic v(xm.xcol10.xc12.sn)={vdd}
.ic v(xm.xcol11.xc12.sn)=0
.ic v(xm.xcol12.xc12.sn)={vdd}
.ic v(xm.xcol13.xc12.sn)=0
.ic v(xm.xcol14.xc12.sn)={vdd}
.ic v(xm.xcol15.xc12.sn)=0
.ic v(xm.xcol0.xc13.sn)=0
.ic v(xm.xcol1.xc13.sn)={vdd}
.ic v(xm.xcol2.xc13.sn)=0
.ic v(xm.xcol3.xc13.sn)={vdd}
.ic v(xm.xcol4.xc13.sn)=0
.ic v(xm.xcol5.xc13.sn)={vdd}
.ic v(xm.xcol6.xc13.sn)=0
.ic v(xm.xcol7.xc13.sn)={vdd}
.ic v(xm.xcol8.xc13.sn)=0
.ic v(xm.xcol9.xc13.sn)={vdd}
.ic v(xm.xcol10.xc13.sn)=0
.ic v(xm.xcol11.xc13.sn)={vdd}
.ic v(xm.xcol12.xc13.sn)=0
.ic v(xm.xcol13.xc13.sn)={vdd}
.ic v(xm.xcol14.xc13.sn)=0
.ic v(xm.xcol15.xc13.sn)={vdd}
.ic v(xm.xcol0.xc14.sn)={vdd}
.ic v(xm.xcol1.xc14.sn)=0
.ic v(xm.xcol2.xc14.sn)={vdd}
.ic v(xm.xcol3.xc14.sn)=0
.ic v(xm.xcol4.xc14.sn)={vdd}
.ic v(xm.xcol5.xc14.sn)=0
.ic v(xm.xcol6.xc14.sn)={vdd}
.ic v(xm.xcol7.xc14.sn)=0
.ic v(xm.xcol8.xc14.sn)={vdd}
.ic v(xm.xcol9.xc14.sn)=0
.ic v(xm.xcol10.xc14.sn)={vdd}
.ic v(xm.xcol11.xc14.sn)=0
.ic v(xm.xcol12.xc14.sn)={vdd}
.ic v(xm.xcol13.xc14.sn)=0
.ic v(xm.xcol14.xc14.sn)={vdd}
.ic v(xm.xcol15.xc14.sn)=0
.ic v(xm.xcol0.xc15.sn)=0
.ic v(xm.xcol1.xc15.sn)={vdd}
.ic v(xm.xcol2.xc15.sn)=0
.ic v(xm.xcol3.xc15.sn)={vdd}
.ic v(xm.xcol4.xc15.sn)=0
.ic v(xm.xcol5.xc15.sn)={vdd}
.ic v(xm.xcol6.xc15.sn)=0
.ic v(xm.xcol7.xc15.sn)={vdd}
.ic v(xm.xcol8.xc15.sn)=0
.ic v(xm.xcol9.xc15.sn)={vdd}
.ic v(xm.xcol10.xc15.sn)=0
.ic v(xm.xcol11.xc15.sn)={vdd}
.ic v(xm.xcol12.xc15.sn)=0
.ic v(xm.xcol13.xc15.sn)={vdd}
.ic v(xm.xcol14.xc15.sn)=0
.ic v(xm.xcol15.xc15.sn)={vdd}
.ic v(xm.xcol0.xc16.sn)={vdd}
.ic v(xm.xcol1.xc16.sn)=0
.ic v(xm.xcol2.xc16.sn)={vdd}
.ic v(xm.xcol3.xc16.sn)=0
.ic v(xm.xcol4.xc16.sn)={vdd}
.ic v(xm.xcol5.xc16.sn)=0
.ic v(xm.xcol6.xc16.sn)={vdd}
.ic v(xm.xcol7.xc16.sn)=0
.ic v(xm.xcol8.xc16.sn)={vdd}
.ic v(xm.xcol9.xc16.sn)=0
.ic v(xm.xcol10.xc16.sn)={vdd}
.ic v(xm.xcol11.xc16.sn)=0
.ic v(xm.xcol12.xc16.sn)={vdd}
.ic v(xm.xcol13.xc16.sn)=0
.ic v(xm.xcol14.xc16.sn)={vdd}
.ic v(xm.xcol15.xc16.sn)=0
.ic v(xm.xcol0.xc17.sn)=0
.ic v(xm.xcol1.xc17.sn)={vdd}
.ic v(xm.xcol2.xc17.sn)=0
.ic v(xm.xcol3.xc17.sn)={vdd}
.ic v(xm.xcol4.xc17.sn)=0
.ic v(xm.xcol5.xc17.sn)={vdd}
.ic v(xm.xcol6.xc17.sn)=0
.ic v(xm.xcol7.xc17.sn)={vdd}
.ic v(xm.xcol8.xc17.sn)=0
.ic v(xm.xcol9.xc17.sn)={vdd}
.ic v(xm.xcol10.xc17.sn)=0
.ic v(xm.xcol11.xc17.sn)={vdd}
.ic v(xm.xcol12.xc17.sn)=0
.ic v(xm.xcol13.xc17.sn)={vdd}
.ic v(xm.xcol14.xc17.sn)=0
.ic v(xm.xcol15.xc17.sn)={vdd}
.ic v(xm.xcol0.xc18.sn)={vdd}
.ic v(xm.xcol1.xc18.sn)=0
.ic v(xm.xcol2.xc18.sn)={vdd}
.ic v(xm.xcol3.xc18.sn)=0
.ic v(xm.xcol4.xc18.sn)={vdd}
.ic v(xm.xcol5.xc18.sn)=0
.ic v(xm.xcol6.xc18.sn)={vdd}
.ic v(xm.xcol7.xc18.sn)=0
.ic v(xm.xcol8.xc18.sn)={vdd}
.ic v(xm.xcol9.xc18.sn)=0
.ic v(xm.xcol10.xc18.sn)={vdd}
.ic v(xm.xcol11.xc18.sn)=0
.ic v(xm.xcol12.xc18.sn)={vdd}
.ic v(xm.xcol13.xc18.sn)=0
.ic v(xm.xcol14.xc18.sn)={vdd}
.ic v(xm.xcol15.xc18.sn)=0
.ic v(xm.xcol0.xc19.sn)=0
.ic v(xm.xcol1.xc19.sn)={vdd}
.ic v(xm.xcol2.xc19.sn)=0
.ic v(xm.xcol3.xc19.sn)={vdd}
.ic v(xm.xcol4.xc19.sn)=0
.ic v(xm.xcol5.xc19.sn)={vdd}
.ic v(xm.xcol6.xc19.sn)=0
.ic v(xm.xcol7.xc19.sn)={vdd}
.ic v(xm.xcol8.xc19.sn)=0
.ic v(xm.xcol9.xc19.sn)={vdd}
.ic v(xm.xcol10.xc19.sn)=0
.ic v(xm.xcol11.xc19.sn)={vdd}
.ic v(xm.xcol12.xc19.sn)=0
.ic v(xm.xcol13.xc19.sn)={vdd}
.ic v(xm.xcol14.xc19.sn)=0
.ic v(xm.xcol15.xc19.sn)={vdd}
.ic v(xm.xcol0.xc20.sn)={vdd}
.ic v(xm.xcol1.xc20.sn)=0
.ic v(xm.xcol2.xc20.sn)={vdd}
.ic v(xm.xcol3.xc20.sn)=0
.ic v(xm.xcol4.xc20.sn)={vdd}
.ic v(xm.xcol5.xc20.sn)=0
.ic v(xm.xcol6.xc20.sn)={vdd}
.ic v(xm.xcol7.xc20.sn)=0
.ic v(xm.xcol8.xc20.sn)={vdd}
.ic v(xm.xcol9.xc20.sn)=0
.ic v(xm.xcol10.xc20.sn)={vdd}
.ic v(xm.xcol11.xc20.sn)=0
.ic v(xm.xcol12.xc20.sn)={vdd}
.ic v(xm.xcol13.xc20.sn)=0
.ic v(xm.xcol14.xc20.sn)={vdd}
.ic v(xm.xcol15.xc20.sn)=0
.ic v(xm.xcol0.xc22.sn)={vdd}
.ic v(xm.xcol1.xc22.sn)=0
.ic v(xm.xcol2.xc22.sn)={vdd}
.ic v(xm.xcol3.xc22.sn)=0
.ic v(xm.xcol4.xc22.sn)={vdd}
.ic v(xm.xcol5.xc22.sn)=0
.ic v(xm.xcol6.xc22.sn)={vdd}
.ic v(xm.xcol7.xc22.sn)=0
.ic v(xm.xcol8.xc22.sn)={vdd}
.ic v(xm.xcol9.xc22.sn)=0
.ic v(xm.xcol10.xc22.sn)={vdd}
.ic v(xm.xcol11.xc22.sn)=0
.ic v(xm.xcol12.xc22.sn)={vdd}
.ic v(xm.xcol13.xc22.sn)=0
.ic v(xm.xcol14.xc22.sn)={vdd}
.ic v(xm.xcol15.xc22.sn)=0
.ic v(xm.xcol0.xc23.sn)=0
.ic v(xm.xcol1.xc23.sn)={vdd}
.ic v(xm.xcol2.xc23.sn)=0
.ic v(xm.xcol3.xc23.sn)={vdd}
.ic v(xm.xcol4.xc23.sn)=0
.ic v(xm.xcol5.xc23.sn)={vdd}
.ic v(xm.xcol6.xc23.sn)=0
.ic v(xm.xcol7.xc23.sn)={vdd}
.ic v(xm.xcol8.xc23.sn)=0
.ic v(xm.xcol9.xc23.sn)={vdd}
.ic v(xm.xcol10.xc23.sn)=0
.ic v(xm.xcol11.xc23.sn)={vdd}
.ic v(xm.xcol12.xc23.sn)=0
.ic v(xm.xcol13.xc23.sn)={vdd}
.ic v(xm.xcol14.xc23.sn)=0
.ic v(xm.xcol15.xc23.sn)={vdd}
.ic v(xm.xcol0.xc24.sn)={vdd}
.ic v(xm.xcol1.xc24.sn)=0
.ic v(xm.xcol2.xc24.sn)={vdd}
.ic v(xm.xcol3.xc24.sn)=0
.ic v(xm.xcol4.xc24.sn)={vdd}
.ic v(xm.xcol5.xc24.sn)=0
.ic v(xm.xcol6.xc24.sn)={vdd}
.ic v(xm.xcol7.xc24.sn)=0
.ic v(xm.xcol8.xc24.sn)={vdd}
.ic v(xm.xcol9.xc24.sn)=0
.ic v(xm.xcol10.xc24.sn)={vdd}
.ic v(xm.xcol11.xc24.sn)=0
.ic v(xm.xcol12.xc24.sn)={vdd}
.ic v(xm.xcol13.xc24.sn)=0
.ic v(xm.xcol14.xc24.sn)={vdd}
.ic v(xm.xcol15.xc24.sn)=0
.ic v(xm.xcol0.xc25.sn)=0
.ic v(xm.xcol1.xc25.sn)={vdd}
.ic v(xm.xcol2.xc25.sn)=0
.ic v(xm.xcol3.xc25.sn)={vdd}
.ic v(xm.xcol4.xc25.sn)=0
.ic v(xm.xcol5.xc25.sn)={vdd}
.ic v(xm.xcol6.xc25.sn)=0
.ic v(xm.xcol7.xc25.sn)={vdd}
.ic v(xm.xcol8.xc25.sn)=0
.ic v(xm.xcol9.xc25.sn)={vdd}
.ic v(xm.xcol10.xc25.sn)=0
.ic v(xm.xcol11.xc25.sn)={vdd}
.ic v(xm.xcol12.xc25.sn)=0
.ic v(xm.xcol13.xc25.sn)={vdd}
.ic v(xm.xcol14.xc25.sn)=0
.ic v(xm.xcol15.xc25.sn)={vdd}
.ic v(xm.xcol0.xc26.sn)={vdd}
.ic v(xm.xcol1.xc26.sn)=0
.ic v(xm.xcol2.xc26.sn)={vdd}
.ic v(xm.xcol3.xc26.sn)=0
.ic v(xm.xcol4.xc26.sn)={vdd}
.ic v(xm.xcol5.xc26.sn)=0
.ic v(xm.xcol6.xc26.sn)={vdd}
.ic v(xm.xcol7.xc26.sn)=0
.ic v(xm.xcol8.xc26.sn)={vdd}
.ic v(xm.xcol9.xc26.sn)=0
.ic v(xm.xcol10.xc26.sn)={vdd}
.ic v(xm.xcol11.xc26.sn)=0
.ic v(xm.xcol12.xc26.sn)={vdd}
.ic v(xm.xcol13.xc26.sn)=0
.ic v(xm.xcol14.xc26.sn)={vdd}
.ic v(xm.xcol15.xc26.sn)=0
.ic v(xm.xcol0.xc27.sn)=0
.ic v(xm.xcol1.xc27.sn)={vdd}
.ic v(xm.xcol2.xc27.sn)=0
.ic v(xm.xcol3.xc27.sn)={vdd}
.ic v(xm.xcol4.xc27.sn)=0
.ic v(xm.xcol5.xc27.sn)={vdd}
.ic v(xm.xcol6.xc27.sn)=0
.ic v(xm.xcol7.xc27.sn)={vdd}
.ic v(xm.xcol8.xc27.sn)=0
.ic v(xm.xcol9.xc27.sn)={vdd}
.ic v(xm.xcol10.xc27.sn)=0
.ic v(xm.xcol11.xc27.sn)={vdd}
.ic v(xm.xcol12.xc27.sn)=0
.ic v(xm.xcol13.xc27.sn)={vdd}
.ic v(xm.xcol14.xc27.sn)=0
.ic v(xm.xcol15.xc27.sn)={vdd}
.ic v(xm.xcol0.xc28.sn)={vdd}
.ic v(xm.xcol1.xc28.sn)=0
.ic v(xm.xcol2.xc28.sn)={vdd}
.ic v(xm.xcol3.xc28.sn)=0
.ic v(xm.xcol4.xc28.sn)={vdd}
.ic v(xm.xcol5.xc28.sn)=0
.ic v(xm.xcol6.xc28.sn)={vdd}
.ic v(xm.xcol7.xc28.sn)=0
.ic v(xm.xcol8.xc28.sn)={vdd}
.ic v(xm.xcol9.xc28.sn)=0
.ic v(xm.xcol10.xc28.sn)={vdd}
.ic v(xm.xcol11.xc28.sn)=0
.ic v(xm.xcol12.xc28.sn)={vdd}
.ic v(xm.xcol13.xc28.sn)=0
.ic v(xm.xcol14.xc28.sn)={vdd}
.ic v(xm.xcol15.xc28.sn)=0
.ic v(xm.xcol0.xc29.sn)=0
.ic v(xm.xcol1.xc29.sn)={vdd}
.ic v(xm.xcol2.xc29.sn)=0
.ic v(xm.xcol3.xc29.sn)={vdd}
.ic v(xm.xcol4.xc29.sn)=0
.ic v(xm.xcol5.xc29.sn)={vdd}
.ic v(xm.xcol6.xc29.sn)=0
.ic v(xm.xcol7.xc29.sn)={vdd}
.ic v(xm.xcol8.xc29.sn)=0
.ic v(xm.xcol9.xc29.sn)={vdd}
.ic v(xm.xcol10.xc29.sn)=0
.ic v(xm.xcol11.xc29.sn)={vdd}
.ic v(xm.xcol12.xc29.sn)=0
.ic v(xm.xcol13.xc29.sn)={vdd}
.ic v(xm.xcol14.xc29.sn)=0
.ic v(xm.xcol15.xc29.sn)={vdd}
.ic v(xm.xcol0.xc30.sn)={vdd}
.ic v(xm.xcol1.xc30.sn)=0
.ic v(xm.xcol2.xc30.sn)={vdd}
.ic v(xm.xcol3.xc30.sn)=0
.ic v(xm.xcol4.xc30.sn)={vdd}
.ic v(xm.xcol5.xc30.sn)=0
.ic v(xm.xcol6.xc30.sn)={vdd}
.ic v(xm.xcol7.xc30.sn)=0
.ic v(xm.xcol8.xc30.sn)={vdd}
.ic v(xm.xcol9.xc30.sn)=0
.ic v(xm.xcol10.xc30.sn)={vdd}
.ic v(xm.xcol11.xc30.sn)=0
.ic v(xm.xcol12.xc30.sn)={vdd}
.ic v(xm.xcol13.xc30.sn)=0
.ic v(xm.xcol14.xc30.sn)={vdd}
.ic v(xm.xcol15.xc30.sn)=0
.ic v(xm.xcol0.xc31.sn)=0
.ic v(xm.xcol1.xc31.sn)={vdd}
.ic v(xm.xcol2.xc31.sn)=0
.ic v(xm.xcol3.xc31.sn)={vdd}
.ic v(xm.xcol4.xc31.sn)=0
.ic v(xm.xcol5.xc31.sn)={vdd}
.ic v(xm.xcol6.xc31.sn)=0
.ic v(xm.xcol7.xc31.sn)={vdd}
.ic v(xm.xcol8.xc31.sn)=0
.ic v(xm.xcol9.xc31.sn)={vdd}
.ic v(xm.xcol10.xc31.sn)=0
.ic v(xm.xcol11.xc31.sn)={vdd}
.ic v(xm.xcol12.xc31.sn)=0
.ic v(xm.xcol13.xc31.sn)={vdd}
.ic v(xm.xcol14.xc31.sn)=0
.ic v(xm.xcol15.xc31.sn)={vdd}
.ic v(xm.xcol0.xc32.sn)={vdd}
.ic v(xm.xcol1.xc32.sn)=0
.ic v(xm.xcol2.xc32.sn)={vdd}
.ic v(xm.xcol3.xc32.sn)=0
.ic v(xm.xcol4.xc32.sn)={vdd}
.ic v(xm.xcol5.xc32.sn)=0
.ic v(xm.xcol6.xc32.sn)={vdd}
.ic v(xm.xcol7.xc32.sn)=0
.ic v(xm.xcol8.xc32.sn)={vdd}
.ic v(xm.xcol9.xc32.sn)=0
.ic v(xm.xcol10.xc32.sn)={vdd}
.ic v(xm.xcol11.xc32.sn)=0
.ic v(xm.xcol12.xc32.sn)={vdd}
.ic v(xm.xcol13.xc32.sn)=0
.ic v(xm.xcol14.xc32.sn)={vdd}
.ic v(xm.xcol15.xc32.sn)=0
.ic v(xm.xcol0.xc33.sn)=0
.ic v(xm.xcol1.xc33.sn)={vdd}
.ic v(xm.xcol2.xc33.sn)=0
.ic v(xm.xcol3.xc33.sn)={vdd}
.ic v(xm.xcol4.xc33.sn)=0
.ic v(xm.xcol5.xc33.sn)={vdd}
.ic v(xm.xcol6.xc33.sn)=0
.ic v(xm.xcol7.xc33.sn)={vdd}
.ic v(xm.xcol8.xc33.sn)=0
.ic v(xm.xcol9.xc33.sn)={vdd}
.ic v(xm.xcol10.xc33.sn)=0
.ic v(xm.xcol11.xc33.sn)={vdd}
.ic v(xm.xcol12.xc33.sn)=0
.ic v(xm.xcol13.xc33.sn)={vdd}
.ic v(xm.xcol14.xc33.sn)=0
.ic v(xm.xcol15.xc33.sn)={vdd}
.ic v(xm.xcol0.xc34.sn)={vdd}
.ic v(xm.xcol1.xc34.sn)=0
.ic v(xm.xcol2.xc34.sn)={vdd}
.ic v(xm.xcol3.xc34.sn)=0
.ic v(xm.xcol4.xc34.sn)={vdd}
.ic v(xm.xcol5.xc34.sn)=0
.ic v(xm.xcol6.xc34.sn)={vdd}
.ic v(xm.xcol7.xc34.sn)=0
.ic v(xm.xcol8.xc34.sn)={vdd}
.ic v(xm.xcol9.xc34.sn)=0
.ic v(xm.xcol10.xc34.sn)={vdd}
.ic v(xm.xcol11.xc34.sn)=0
.ic v(xm.xcol12.xc34.sn)={vdd}
.ic v(xm.xcol13.xc34.sn)=0
.ic v(xm.xcol14.xc34.sn)={vdd}
.ic v(xm.xcol15.xc34.sn)=0
.ic v(xm.xcol0.xc35.sn)=0
.ic v(xm.xcol1.xc35.sn)={vdd}
.ic v(xm.xcol2.xc35.sn)=0
.ic v(xm.xcol3.xc35.sn)={vdd}
.ic v(xm.xcol4.xc35.sn)=0
.ic v(xm.xcol5.xc35.sn)={vdd}
.ic v(xm.xcol6.xc35.sn)=0
.ic v(xm.xcol7.xc35.sn)={vdd}
.ic v(xm.xcol8.xc35.sn)=0
.ic v(xm.xcol9.xc35.sn)={vdd}
.ic v(xm.xcol10.xc35.sn)=0
.ic v(xm.xcol11.xc35.sn)={vdd}
.ic v(xm.xcol12.xc35.sn)=0
.ic v(xm.xcol13.xc35.sn)={vdd}
.ic v(xm.xcol14.xc35.sn)=0
.ic v(xm.xcol15.xc35.sn)={vdd}
.ic v(xm.xcol0.xc36.sn)={vdd}
.ic v(xm.xcol1.xc36.sn)=0
.ic v(xm.xcol2.xc36.sn)={vdd}
.ic v(xm.xcol3.xc36.sn)=0
.ic v(xm.xcol4.xc36.sn)={vdd}
.ic v(xm.xcol5.xc36.sn)=0
.ic v(xm.xcol6.xc36.sn)={vdd}
.ic v(xm.xcol7.xc36.sn)=0
.ic v(xm.xcol8.xc36.sn)={vdd}
.ic v(xm.xcol9.xc36.sn)=0
.ic v(xm.xcol10.xc36.sn)={vdd}
.ic v(xm.xcol11.xc36.sn)=0
.ic v(xm.xcol12.xc36.sn)={vdd}
.ic v(xm.xcol13.xc36.sn)=0
.ic v(xm.xcol14.xc36.sn)={vdd}
.ic v(xm.xcol15.xc36.sn)=0
.ic v(xm.xcol0.xc37.sn)=0
.ic v(xm.xcol1.xc37.sn)={vdd}
.ic v(xm.xcol2.xc37.sn)=0
.ic v(xm.xcol3.xc37.sn)={vdd}
.ic v(xm.xcol4.xc37.sn)=0
.ic v(xm.xcol5.xc37.sn)={vdd}
.ic v(xm.xcol6.xc37.sn)=0
.ic v(xm.xcol7.xc37.sn)={vdd}
.ic v(xm.xcol8.xc37.sn)=0
.ic v(xm.xcol9.xc37.sn)={vdd}
.ic v(xm.xcol10.xc37.sn)=0
.ic v(xm.xcol11.xc37.sn)={vdd}
.ic v(xm.xcol12.xc37.sn)=0
.ic v(xm.xcol13.xc37.sn)={vdd}
.ic v(xm.xcol14.xc37.sn)=0
.ic v(xm.xcol15.xc37.sn)={vdd}
.ic v(xm.xcol0.xc38.sn)={vdd}
.ic v(xm.xcol1.xc38.sn)=0
.ic v(xm.xcol2.xc38.sn)={vdd}
.ic v(xm.xcol3.xc38.sn)=0
.ic v(xm.xcol4.xc38.sn)={vdd}
.ic v(xm.xcol5.xc38.sn)=0
.ic v(xm.xcol6.xc38.sn)={vdd}
.ic v(xm.xcol7.xc38.sn)=0
.ic v(xm.xcol8.xc38.sn)={vdd}
.ic v(xm.xcol9.xc38.sn)=0
.ic v(xm.xcol10.xc38.sn)={vdd}
.ic v(xm.xcol11.xc38.sn)=0
.ic v(xm.xcol12.xc38.sn)={vdd}
.ic v(xm.xcol13.xc38.sn)=0
.ic v(xm.xcol14.xc38.sn)={vdd}
.ic v(xm.xcol15.xc38.sn)=0
.ic v(xm.xcol0.xc39.sn)=0
.ic v(xm.xcol1.xc39.sn)={vdd}
.ic v(xm.xcol2.xc39.sn)=0
.ic v(xm.xcol3.xc39.sn)={vdd}
.ic v(xm.xcol4.xc39.sn)=0
.ic v(xm.xcol5.xc39.sn)={vdd}
.ic v(xm.xcol6.xc39.sn)=0
.ic v(xm.xcol7.xc39.sn)={vdd}
.ic v(xm.xcol8.xc39.sn)=0
.ic v(xm.xcol9.xc39.sn)={vdd}
.ic v(xm.xcol10.xc39.sn)=0
.ic v(xm.xcol11.xc39.sn)={vdd}
.ic v(xm.xcol12.xc39.sn)=0
.ic v(xm.xcol13.xc39.sn)={vdd}
.ic v(xm.xcol14.xc39.sn)=0
.ic v(xm.xcol15.xc39.sn)={vdd}
.ic v(xm.xcol0.xc40.sn)={vdd}
.ic v(xm.xcol1.xc40.sn)=0
.ic v(xm.xcol2.xc40.sn)={vdd}
.ic v(xm.xcol3.xc40.sn)=0
.ic v(xm.xcol4.xc40.sn)={vdd}
.ic v(xm.xcol5.xc40.sn)=0
.ic v(xm.xcol6.xc40.sn)={vdd}
.ic v(xm.xcol7.xc40.sn)=0
.ic v(xm.xcol8.xc40.sn)={vdd}
.ic v(xm.xcol9.xc40.sn)=0
.ic v(xm.xcol10.xc40.sn)={vdd}
.ic v(xm.xcol11.xc40.sn)=0
.ic v(xm.xcol12.xc40.sn)={vdd}
.ic v(xm.xcol13.xc40.sn)=0
.ic v(xm.xcol14.xc40.sn)={vdd}
.ic v(xm.xcol15.xc40.sn)=0
.ic v(xm.xcol0.xc41.sn)=0
.ic v(xm.xcol1.xc41.sn)={vdd}
.ic v(xm.xcol2.xc41.sn)=0
.ic v(xm.xcol3.xc41.sn)={vdd}
.ic v(xm.xcol4.xc41.sn)=0
.ic v(xm.xcol5.xc41.sn)={vdd}
.ic v(xm.xcol6.xc41.sn)=0
.ic v(xm.xcol7.xc41.sn)={vdd}
.ic v(xm.xcol8.xc41.sn)=0
.ic v(xm.xcol9.xc41.sn)={vdd}
.ic v(xm.xcol10.xc41.sn)=0
.ic v(xm.xcol11.xc41.sn)={vdd}
.ic v(xm.xcol12.xc41.sn)=0
.ic v(xm.xcol13.xc41.sn)={vdd}
.ic v(xm.xcol14.xc41.sn)=0
.ic v(xm.xcol15.xc41.sn)={vdd}
.ic v(xm.xcol0.xc43.sn)=0
.ic v(xm.xcol1.xc43.sn)={vdd}
.ic v(xm.xcol2.xc43.sn)=0
.ic v(xm.xcol3.xc43.sn)={vdd}
.ic v(xm.xcol4.xc43.sn)=0
.ic v(xm.xcol5.xc43.sn)={vdd}
.ic v(xm.xcol6.xc43.sn)=0
.ic v(xm.xcol7.xc43.sn)={vdd}
.ic v(xm.xcol8.xc43.sn)=0
.ic v(xm.xcol9.xc43.sn)={vdd}
.ic v(xm.xcol10.xc43.sn)=0
.ic v(xm.xcol11.xc43.sn)={vdd}
.ic v(xm.xcol12.xc43.sn)=0
.ic v(xm.xcol13.xc43.sn)={vdd}
.ic v(xm.xcol14.xc43.sn)=0
.ic v(xm.xcol15.xc43.sn)={vdd}
.ic v(xm.xcol0.xc44.sn)={vdd}
.ic v(xm.xcol1.xc44.sn)=0
.ic v(xm.xcol2.xc44.sn)={vdd}
.ic v(xm.xcol3.xc44.sn)=0
.ic v(xm.xcol4.xc44.sn)={vdd}
.ic v(xm.xcol5.xc44.sn)=0
.ic v(xm.xcol6.xc44.sn)={vdd}
.ic v(xm.xcol7.xc44.sn)=0
.ic v(xm.xcol8.xc44.sn)={vdd}
.ic v(xm.xcol9.xc44.sn)=0
.ic v(xm.xcol10.xc44.sn)={vdd}
.ic v(xm.xcol11.xc44.sn)=0
.ic v(xm.xcol12.xc44.sn)={vdd}
.ic v(xm.xcol13.xc44.sn)=0
.ic v(xm.xcol14.xc44.sn)={vdd}
.ic v(xm.xcol15.xc44.sn)=0
.ic v(xm.xcol0.xc45.sn)=0
.ic v(xm.xcol1.xc45.sn)={vdd}
.ic v(xm.xcol2.xc45.sn)=0
.ic v(xm.xcol3.xc45.sn)={vdd}
.ic v(xm.xcol4.xc45.sn)=0
.ic v(xm.xcol5.xc45.sn)={vdd}
.ic v(xm.xcol6.xc45.sn)=0
.ic v(xm.xcol7.xc45.sn)={vdd}
.ic v(xm.xcol8.xc45.sn)=0
.ic v(xm.xcol9.xc45.sn)={vdd}
.ic v(xm.xcol10.xc45.sn)=0
.ic v(xm.xcol11.xc45.sn)={vdd}
.ic v(xm.xcol12.xc45.sn)=0
.ic v(xm.xcol13.xc45.sn)={vdd}
.ic v(xm.xcol14.xc45.sn)=0
.ic v(xm.xcol15.xc45.sn)={vdd}
.ic v(xm.xcol0.xc46.sn)={vdd}
.ic v(xm.xcol1.xc46.sn)=0
.ic v(xm.xcol2.xc46.sn)={vdd}
.ic v(xm.xcol3.xc46.sn)=0
.ic v(xm.xcol4.xc46.sn)={vdd}
.ic v(xm.xcol5.xc46.sn)=0
.ic v(xm.xcol6.xc46.sn)={vdd}
.ic v(xm.xcol7.xc46.sn)=0
.ic v(xm.xcol8.xc46.sn)={vdd}
.ic v(xm.xcol9.xc46.sn)=0
.ic v(xm.xcol10.xc46.sn)={vdd}
.ic v(xm.xcol11.xc46.sn)=0
.ic v(xm.xcol12.xc46.sn)={vdd}
.ic v(xm.xcol13.xc46.sn)=0
.ic v(xm.xcol14.xc46.sn)={vdd}
.ic v(xm.xcol15.xc46.sn)=0
.ic v(xm.xcol0.xc47.sn)=0
.ic v(xm.xcol1.xc47.sn)={vdd}
.ic v(xm.xcol2.xc47.sn)=0
.ic v(xm.xcol3.xc47.sn)={vdd}
.ic v(xm.xcol4.xc47.sn)=0
.ic v(xm.xcol5.xc47.sn)={vdd}
.ic v(xm.xcol6.xc47.sn)=0
.ic v(xm.xcol7.xc47.sn)={vdd}
.ic v(xm.xcol8.xc47.sn)=0
.ic v(xm.xcol9.xc47.sn)={vdd}
.ic v(xm.xcol10.xc47.sn)=0
.ic v(xm.xcol11.xc47.sn)={vdd}
.ic v(xm.xcol12.xc47.sn)=0
.ic v(xm.xcol13.xc47.sn)={vdd}
.ic v(xm.xcol14.xc47.sn)=0
.ic v(xm.xcol15.xc47.sn)={vdd}
.ic v(xm.xcol0.xc48.sn)={vdd}
.ic v(xm.xcol1.xc48.sn)=0
.ic v(xm.xcol2.xc48.sn)={vdd}
.ic v(xm.xcol3.xc48.sn)=0
.ic v(xm.xcol4.xc48.sn)={vdd}
.ic v(xm.xcol5.xc48.sn)=0
.ic v(xm.xcol6.xc48.sn)={vdd}
.ic v(xm.xcol7.xc48.sn)=0
.ic v(xm.xcol8.xc48.sn)={vdd}
.ic v(xm.xcol9.xc48.sn)=0
.ic v(xm.xcol10.xc48.sn)={vdd}
.ic v(xm.xcol11.xc48.sn)=0
.ic v(xm.xcol12.xc48.sn)={vdd}
.ic v(xm.xcol13.xc48.sn)=0
.ic v(xm.xcol14.xc48.sn)={vdd}
.ic v(xm.xcol15.xc48.sn)=0
.ic v(xm.xcol0.xc49.sn)=0
.ic v(xm.xcol1.xc49.sn)={vdd}
.ic v(xm.xcol2.xc49.sn)=0
.ic v(xm.xcol3.xc49.sn)={vdd}
.ic v(xm.xcol4.xc49.sn)=0
.ic v(xm.xcol5.xc49.sn)={vdd}
.ic v(xm.xcol6.xc49.sn)=0
.ic v(xm.xcol7.xc49.sn)={vdd}
.ic v(xm.xcol8.xc49.sn)=0
.ic v(xm.xcol9.xc49.sn)={vdd}
.ic v(xm.xcol10.xc49.sn)=0
.ic v(xm.xcol11.xc49.sn)={vdd}
.ic v(xm.xcol12.xc49.sn)=0
.ic v(xm.xcol13.xc49.sn)={vdd}
.ic v(xm.xcol14.xc49.sn)=0
.ic v(xm.xcol15.xc49.sn)={vdd}
.ic v(xm.xcol0.xc50.sn)={vdd}
.ic v(xm.xcol1.xc50.sn)=0
.ic v(xm.xcol2.xc50.sn)={vdd}
.ic v(xm.xcol3.xc50.sn)=0
.ic v(xm.xcol4.xc50.sn)={vdd}
.ic v(xm.xcol5.xc50.sn)=0
.ic v(xm.xcol6.xc50.sn)={vdd}
.ic v(xm.xcol7.xc50.sn)=0
.ic v(xm.xcol8.xc50.sn)={vdd}
.ic v(xm.xcol9.xc50.sn)=0
.ic v(xm.xcol10.xc50.sn)={vdd}
.ic v(xm.xcol11.xc50.sn)=0
.ic v(xm.xcol12.xc50.sn)={vdd}
.ic v(xm.xcol13.xc50.sn)=0
.ic v(xm.xcol14.xc50.sn)={vdd}
.ic v(xm.xcol15.xc50.sn)=0
.ic v(xm.xcol0.xc51.sn)=0
.ic v(xm.xcol1.xc51.sn)={vdd}
.ic v(xm.xcol2.xc51.sn)=0
.ic v(xm.xcol3.xc51.sn)={vdd}
.ic v(xm.xcol4.xc51.sn)=0
.ic v(xm.xcol5.xc51.sn)={vdd}
.ic v(xm.xcol6.xc51.sn)=0
.ic v(xm.xcol7.xc51.sn)={vdd}
.ic v(xm.xcol8.xc51.sn)=0
.ic v(xm.xcol9.xc51.sn)={vdd}
.ic v(xm.xcol10.xc51.sn)=0
.ic v(xm.xcol11.xc51.sn)={vdd}
.ic v(xm.xcol12.xc51.sn)=0
.ic v(xm.xcol13.xc51.sn)={vdd}
.ic v(xm.xcol14.xc51.sn)=0
.ic v(xm.xcol15.xc51.sn)={vdd}
.ic v(xm.xcol0.xc52.sn)={vdd}
.ic v(xm.xcol1.xc52.sn)=0
.ic v(xm.xcol2.xc52.sn)={vdd}
.ic v(xm.xcol3.xc52.sn)=0
.ic v(xm.xcol4.xc52.sn)={vdd}
.ic v(xm.xcol5.xc52.sn)=0
.ic v(xm.xcol6.xc52.sn)={vdd}
.ic v(xm.xcol7.xc52.sn)=0
.ic v(xm.xcol8.xc52.sn)={vdd}
.ic v(xm.xcol9.xc52.sn)=0
.ic v(xm.xcol10.xc52.sn)={vdd}
.ic v(xm.xcol11.xc52.sn)=0
.ic v(xm.xcol12.xc52.sn)={vdd}
.ic v(xm.xcol13.xc52.sn)=0
.ic v(xm.xcol14.xc52.sn)={vdd}
.ic v(xm.xcol15.xc52.sn)=0
.ic v(xm.xcol0.xc53.sn)=0
.ic v(xm.xcol1.xc53.sn)={vdd}
.ic v(xm.xcol2.xc53.sn)=0
.ic v(xm.xcol3.xc53.sn)={vdd}
.ic v(xm.xcol4.xc53.sn)=0
.ic v(xm.xcol5.xc53.sn)={vdd}
.ic v(xm.xcol6.xc53.sn)=0
.ic v(xm.xcol7.xc53.sn)={vdd}
.ic v(xm.xcol8.xc53.sn)=0
.ic v(xm.xcol9.xc53.sn)={vdd}
.ic v(xm.xcol10.xc53.sn)=0
.ic v(xm.xcol11.xc53.sn)={vdd}
.ic v(xm.xcol12.xc53.sn)=0
.ic v(xm.xcol13.xc53.sn)={vdd}
.ic v(xm.xcol14.xc53.sn)=0
.ic v(xm.xcol15.xc53.sn)={vdd}
.ic v(xm.xcol0.xc54.sn)={vdd}
.ic v(xm.xcol1.xc54.sn)=0
.ic v(xm.xcol2.xc54.sn)={vdd}
.ic v(xm.xcol3.xc54.sn)=0
.ic v(xm.xcol4.xc54.sn)={vdd}
.ic v(xm.xcol5.xc54.sn)=0
.ic v(xm.xcol6.xc54.sn)={vdd}
.ic v(xm.xcol7.xc54.sn)=0
.ic v(xm.xcol8.xc54.sn)={vdd}
.ic v(xm.xcol9.xc54.sn)=0
.ic v(xm.xcol10.xc54.sn)={vdd}
.ic v(xm.xcol11.xc54.sn)=0
.ic v(xm.xcol12.xc54.sn)={vdd}
.ic v(xm.xcol13.xc54.sn)=0
.ic v(xm.xcol14.xc54.sn)={vdd}
.ic v(xm.xcol15.xc54.sn)=0
.ic v(xm.xcol0.xc55.sn)=0
.ic v(xm.xcol1.xc55.sn)={vdd}
.ic v(xm.xcol2.xc55.sn)=0
.ic v(xm.xcol3.xc55.sn)={vdd}
.ic v(xm.xcol4.xc55.sn)=0
.ic v(xm.xcol5.xc55.sn)={vdd}
.ic v(xm.xcol6.xc55.sn)=0
.ic v(xm.xcol7.xc55.sn)={vdd}
.ic v(xm.xcol8.xc55.sn)=0
.ic v(xm.xcol9.xc55.sn)={vdd}
.ic v(xm.xcol10.xc55.sn)=0
.ic v(xm.xcol11.xc55.sn)={vdd}
.ic v(xm.xcol12.xc55.sn)=0
.ic v(xm.xcol13.xc55.sn)={vdd}
.ic v(xm.xcol14.xc55.sn)=0
.ic v(xm.xcol15.xc55.sn)={vdd}
.ic v(xm.xcol0.xc56.sn)={vdd}
.ic v(xm.xcol1.xc56.sn)=0
.ic v(xm.xcol2.xc56.sn)={vdd}
.ic v(xm.xcol3.xc56.sn)=0
.ic v(xm.xcol4.xc56.sn)={vdd}
.ic v(xm.xcol5.xc56.sn)=0
.ic v(xm.xcol6.xc56.sn)={vdd}
.ic v(xm.xcol7.xc56.sn)=0
.ic v(xm.xcol8.xc56.sn)={vdd}
.ic v(xm.xcol9.xc56.sn)=0
.ic v(xm.xcol10.xc56.sn)={vdd}
.ic v(xm.xcol11.xc56.sn)=0
.ic v(xm.xcol12.xc56.sn)={vdd}
.ic v(xm.xcol13.xc56.sn)=0
.ic v(xm.xcol14.xc56.sn)={vdd}
.ic v(xm.xcol15.xc56.sn)=0
.ic v(xm.xcol0.xc57.sn)=0
.ic v(xm.xcol1.xc57.sn)={vdd}
.ic v(xm.xcol2.xc57.sn)=0
.ic v(xm.xcol3.xc57.sn)={vdd}
.ic v(xm.xcol4.xc57.sn)=0
.ic v(xm.xcol5.xc57.sn)={vdd}
.ic v(xm.xcol6.xc57.sn)=0
.ic v(xm.xcol7.xc57.sn)={vdd}
.ic v(xm.xcol8.xc57.sn)=0
.ic v(xm.xcol9.xc57.sn)={vdd}
.ic v(xm.xcol10.xc57.sn)=0
.ic v(xm.xcol11.xc57.sn)={vdd}
.ic v(xm.xcol12.xc57.sn)=0
.ic v(xm.xcol13.xc57.sn)={vdd}
.ic v(xm.xcol14.xc57.sn)=0
.ic v(xm.xcol15.xc57.sn)={vdd}
.ic v(xm.xcol0.xc58.sn)={vdd}
.ic v(xm.xcol1.xc58.sn)=0
.ic v(xm.xcol2.xc58.sn)={vdd}
.ic v(xm.xcol3.xc58.sn)=0
.ic v(xm.xcol4.xc58.sn)={vdd}
.ic v(xm.xcol5.xc58.sn)=0
.ic v(xm.xcol6.xc58.sn)={vdd}
.ic v(xm.xcol7.xc58.sn)=0
.ic v(xm.xcol8.xc58.sn)={vdd}
.ic v(xm.xcol9.xc58.sn)=0
.ic v(xm.xcol10.xc58.sn)={vdd}
.ic v(xm.xcol11.xc58.sn)=0
.ic v(xm.xcol12.xc58.sn)={vdd}
.ic v(xm.xcol13.xc58.sn)=0
.ic v(xm.xcol14.xc58.sn)={vdd}
.ic v(xm.xcol15.xc58.sn)=0
.ic v(xm.xcol0.xc59.sn)=0
.ic v(xm.xcol1.xc59.sn)={vdd}
.ic v(xm.xcol2.xc59.sn)=0
.ic v(xm.xcol3.xc59.sn)={vdd}
.ic v(xm.xcol4.xc59.sn)=0
.ic v(xm.xcol5.xc59.sn)={vdd}
.ic v(xm.xcol6.xc59.sn)=0
.ic v(xm.xcol7.xc59.sn)={vdd}
.ic v(xm.xcol8.xc59.sn)=0
.ic v(xm.xcol9.xc59.sn)={vdd}
.ic v(xm.xcol10.xc59.sn)=0
.ic v(xm.xcol11.xc59.sn)={vdd}
.ic v(xm.xcol12.xc59.sn)=0
.ic v(xm.xcol13.xc59.sn)={vdd}
.ic v(xm.xcol14.xc59.sn)=0
.ic v(xm.xcol15.xc59.sn)={vdd}
.ic v(xm.xcol0.xc60.sn)={vdd}
.ic v(xm.xcol1.xc60.sn)=0
.ic v(xm.xcol2.xc60.sn)={vdd}
.ic v(xm.xcol3.xc60.sn)=0
.ic v(xm.xcol4.xc60.sn)={vdd}
.ic v(xm.xcol5.xc60.sn)=0
.ic v(xm.xcol6.xc60.sn)={vdd}
.ic v(xm.xcol7.xc60.sn)=0
.ic v(xm.xcol8.xc60.sn)={vdd}
.ic v(xm.xcol9.xc60.sn)=0
.ic v(xm.xcol10.xc60.sn)={vdd}
.ic v(xm.xcol11.xc60.sn)=0
.ic v(xm.xcol12.xc60.sn)={vdd}
.ic v(xm.xcol13.xc60.sn)=0
.ic v(xm.xcol14.xc60.sn)={vdd}
.ic v(xm.xcol15.xc60.sn)=0
.ic v(xm.xcol0.xc61.sn)=0
.ic v(xm.xcol1.xc61.sn)={vdd}
.ic v(xm.xcol2.xc61.sn)=0
.ic v(xm.xcol3.xc61.sn)={vdd}
.ic v(xm.xcol4.xc61.sn)=0
.ic v(xm.xcol5.xc61.sn)={vdd}
.ic v(xm.xcol6.xc61.sn)=0
.ic v(xm.xcol7.xc61.sn)={vdd}
.ic v(xm.xcol8.xc61.sn)=0
.ic v(xm.xcol9.xc61.sn)={vdd}
.ic v(xm.xcol10.xc61.sn)=0
.ic v(xm.xcol11.xc61.sn)={vdd}
.ic v(xm.xcol12.xc61.sn)=0
.ic v(xm.xcol13.xc61.sn)={vdd}
.ic v(xm.xcol14.xc61.sn)=0
.ic v(xm.xcol15.xc61.sn)={vdd}
.ic v(xm.xcol0.xc62.sn)={vdd}
.ic v(xm.xcol1.xc62.sn)=0
.ic v(xm.xcol2.xc62.sn)={vdd}
.ic v(xm.xcol3.xc62.sn)=0
.ic v(xm.xcol4.xc62.sn)={vdd}
.ic v(xm.xcol5.xc62.sn)=0
.ic v(xm.xcol6.xc62.sn)={vdd}
.ic v(xm.xcol7.xc62.sn)=0
.ic v(xm.xcol8.xc62.sn)={vdd}
.ic v(xm.xcol9.xc62.sn)=0
.ic v(xm.xcol10.xc62.sn)={vdd}
.ic v(xm.xcol11.xc62.sn)=0
.ic v(xm.xcol12.xc62.sn)={vdd}
.ic v(xm.xcol13.xc62.sn)=0
.ic v(xm.xcol14.xc62.sn)={vdd}
.ic v(xm.xcol15.xc62.sn)=0

.control
set num_threads=1
option method=gear
save v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xm.rwl0) v(xm.rwl1) v(xm.rwl2) v(xm.rwl3) v(xm.rwl4) v(xm.rwl5) v(xm.rwl6) v(xm.rwl7) v(xm.rwl8) v(xm.rwl9) v(xm.rwl10) v(xm.rwl11) v(xm.rwl12) v(xm.rwl13) v(xm.rwl14) v(xm.rwl15) v(xm.rwl16) v(xm.rwl17) v(xm.rwl18) v(xm.rwl19) v(xm.rwl20) v(xm.rwl21) v(xm.rwl22) v(xm.rwl23) v(xm.rwl24) v(xm.rwl25) v(xm.rwl26) v(xm.rwl27) v(xm.rwl28) v(xm.rwl29) v(xm.rwl30) v(xm.rwl31) v(xm.rwl32) v(xm.rwl33) v(xm.rwl34) v(xm.rwl35) v(xm.rwl36) v(xm.rwl37) v(xm.rwl38) v(xm.rwl39) v(xm.rwl40) v(xm.rwl41) v(xm.rwl42) v(xm.rwl43) v(xm.rwl44) v(xm.rwl45) v(xm.rwl46) v(xm.rwl47) v(xm.rwl48) v(xm.rwl49) v(xm.rwl50) v(xm.rwl51) v(xm.rwl52) v(xm.rwl53) v(xm.rwl54) v(xm.rwl55) v(xm.rwl56) v(xm.rwl57) v(xm.rwl58) v(xm.rwl59) v(xm.rwl60) v(xm.rwl61) v(xm.rwl62) v(xm.rwl63) v(xm.wwl0) v(xm.wwl1) v(xm.wwl2) v(xm.wwl3) v(xm.wwl4) v(xm.wwl5) v(xm.wwl6) v(xm.wwl7) v(xm.wwl8) v(xm.wwl9) v(xm.wwl10) v(xm.wwl11) v(xm.wwl12) v(xm.wwl13) v(xm.wwl14) v(xm.wwl15) v(xm.wwl16) v(xm.wwl17) v(xm.wwl18) v(xm.wwl19) v(xm.wwl20) v(xm.wwl21) v(xm.wwl22) v(xm.wwl23) v(xm.wwl24) v(xm.wwl25) v(xm.wwl26) v(xm.wwl27) v(xm.wwl28) v(xm.wwl29) v(xm.wwl30) v(xm.wwl31) v(xm.wwl32) v(xm.wwl33) v(xm.wwl34) v(xm.wwl35) v(xm.wwl36) v(xm.wwl37) v(xm.wwl38) v(xm.wwl39) v(xm.wwl40) v(xm.wwl41) v(xm.wwl42) v(xm.wwl43) v(xm.wwl44) v(xm.wwl45) v(xm.wwl46) v(xm.wwl47) v(xm.wwl48) v(xm.wwl49) v(xm.wwl50) v(xm.wwl51) v(xm.wwl52) v(xm.wwl53) v(xm.wwl54) v(xm.wwl55) v(xm.wwl56) v(xm.wwl57) v(xm.wwl58) v(xm.wwl59) v(xm.wwl60) v(xm.wwl61) v(xm.wwl62) v(xm.wwl63)
tran 5p 95.0000n 0 0.5000n
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level/2
let tenth = vdd_level/10
compose sample_at values 3.96e-08 4.46e-08 4.96e-08 5.46e-08 7.96e-08 8.46e-08 8.96e-08 9.46e-08
compose expected values 21845 43690 21845 43690 21845 43690 21845 43690
let correct = 0
let wrong = 0
let k = 0
repeat 8
  let t = sample_at[k]
  let word = expected[k]
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let want = floor(word / 2^$bit) - 2 * floor(word / 2^($bit + 1))
    let level = half
    meas tran level find v(q$bit) at=$&t
    let hit = (want * (level gt half)) + ((1 - want) * (level lt half))
    let correct = correct + hit
    let wrong = wrong + 1 - hit
  end
  let k = k + 1
end
echo "bits_correct = $&correct"
echo "bits_wrong = $&wrong"
let desel_rwl_min = 10
let desel_wwl_max = -10
compose rmin_row values 0 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 21 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 42 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 63 63 63
compose rmin_from values 5e-10 4e-08 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 4.5e-08 9e-08 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-08 8.5e-08 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 3.5e-08 5.5e-08 8e-08
compose rmin_to values 3.5e-08 9e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 4e-08 8.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 4.5e-08 8e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 3e-08 5e-08 7.5e-08 9.5e-08
let k = 0
repeat 72
  let row = rmin_row[k]
  set row = "$&row"
  let from = rmin_from[k]
  let to = rmin_to[k]
  let level = -10
  meas tran level min v(xm.rwl$row) from=$&from to=$&to
  if (level < desel_rwl_min)
    let desel_rwl_min = level
  end
  let k = k + 1
end
compose wmax_row values 0 0 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 21 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 42 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 63 63
compose wmax_from values 5e-10 1.5e-08 6e-08 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 2e-08 6.5e-08 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 2.5e-08 7e-08 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 5e-10 3e-08 7.5e-08
compose wmax_to values 1e-08 5.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 1.5e-08 6e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 2e-08 6.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 9.5e-08 2.5e-08 7e-08 9.5e-08
let k = 0
repeat 72
  let row = wmax_row[k]
  set row = "$&row"
  let from = wmax_from[k]
  let to = wmax_to[k]
  let level = 10
  meas tran level max v(xm.wwl$row) from=$&from to=$&to
  if (level > desel_wwl_max)
    let desel_wwl_max = level
  end
  let k = k + 1
end
let desel_rwl_drop_mv = (vdd_level - desel_rwl_min) * 1000
echo "desel_rwl_drop_mv = $&desel_rwl_drop_mv"
echo "desel_wwl_max_v = $&desel_wwl_max"
rusage all
.endc
.end
