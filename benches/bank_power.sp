* Semkeep64 bank_power bench: continuous reads at 200 MHz, all-ones and checkerboard words
* Written by benches/make_bank_decks.py; edit the script, not this file.

.include ../cells/semkeep_cell.sp
.include ../cells/semkeep_rowdec.sp
.include ../cells/semkeep_sense.sp
.include ../cells/semkeep64_column.sp
.include ../cells/semkeep64_rowdec.sp
.include ../cells/semkeep64_replica.sp
.include ../cells/semkeep64_timing.sp
.include ../cells/semkeep64_ctrl.sp
.include ../cells/semkeep64_macro_power.sp

* supplies; the input buffers and Q loads have their own
vdd vdd 0 {vdd}
vwl vwl 0 {vwl}
vbench vdd_bench 0 {vdd}

* reference, VDD - 250 mV behind about 1 kOhm
vref_src vref_src 0 {vdd-0.25}
xrref vref_src vref 0 rppd w=0.5u l=1.8u

* block supplies, each metered from vdd, so that i(vdd) stays the total
vdecoder vdd vdd_dec 0
vbitlines vdd vdd_col 0
vlatches vdd vdd_sa 0
vcontrol vdd vdd_ctl 0
vreplica vdd vdd_rep 0

* clock and inputs, each through a kit buffer; inputs move as CLK falls
vclk clk_src 0 pwl(0.0000n 0 5.0000n 0 5.1000n {vdd} 7.5000n {vdd} 7.6000n 0 10.0000n 0 10.1000n {vdd} 12.5000n {vdd} 12.6000n 0 15.0000n 0 15.1000n {vdd} 17.5000n {vdd} 17.6000n 0 20.0000n 0 20.1000n {vdd} 22.5000n {vdd} 22.6000n 0 25.0000n 0 25.1000n {vdd} 27.5000n {vdd} 27.6000n 0 30.0000n 0 30.1000n {vdd} 32.5000n {vdd} 32.6000n 0 35.0000n 0 35.1000n {vdd} 37.5000n {vdd} 37.6000n 0)
xbclk clk clk_src vdd_bench 0 sg13g2_buf_2
vre re_src 0 pwl(0.0000n {vdd})
xbre re re_src vdd_bench 0 sg13g2_buf_1
vwe we_src 0 pwl(0.0000n 0)
xbwe we we_src vdd_bench 0 sg13g2_buf_1
va0 a0_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 12.5000n {vdd} 12.6000n 0 17.5000n 0 17.6000n {vdd} 22.5000n {vdd} 22.6000n 0 27.5000n 0 27.6000n {vdd} 32.5000n {vdd} 32.6000n 0)
xba0 a0 a0_src vdd_bench 0 sg13g2_buf_1
va1 a1_src 0 pwl(0.0000n {vdd} 7.5000n {vdd} 7.6000n 0 17.5000n 0 17.6000n {vdd} 22.5000n {vdd} 22.6000n 0 32.5000n 0 32.6000n {vdd})
xba1 a1 a1_src vdd_bench 0 sg13g2_buf_1
va2 a2_src 0 pwl(0.0000n {vdd} 7.5000n {vdd} 7.6000n 0 12.5000n 0 12.6000n {vdd} 22.5000n {vdd} 22.6000n 0 27.5000n 0 27.6000n {vdd} 32.5000n {vdd} 32.6000n 0)
xba2 a2 a2_src vdd_bench 0 sg13g2_buf_1
va3 a3_src 0 pwl(0.0000n {vdd} 7.5000n {vdd} 7.6000n 0 17.5000n 0 17.6000n {vdd} 22.5000n {vdd} 22.6000n 0 32.5000n 0 32.6000n {vdd})
xba3 a3 a3_src vdd_bench 0 sg13g2_buf_1
va4 a4_src 0 pwl(0.0000n {vdd} 7.5000n {vdd} 7.6000n 0 12.5000n 0 12.6000n {vdd} 22.5000n {vdd} 22.6000n 0 27.5000n 0 27.6000n {vdd} 32.5000n {vdd} 32.6000n 0)
xba4 a4 a4_src vdd_bench 0 sg13g2_buf_1
va5 a5_src 0 pwl(0.0000n {vdd} 7.5000n {vdd} 7.6000n 0 17.5000n 0 17.6000n {vdd} 22.5000n {vdd} 22.6000n 0 32.5000n 0 32.6000n {vdd})
xba5 a5 a5_src vdd_bench 0 sg13g2_buf_1
vd0 d0_src 0 pwl(0.0000n 0)
xbd0 d0 d0_src vdd_bench 0 sg13g2_buf_1
vd1 d1_src 0 pwl(0.0000n 0)
xbd1 d1 d1_src vdd_bench 0 sg13g2_buf_1
vd2 d2_src 0 pwl(0.0000n 0)
xbd2 d2 d2_src vdd_bench 0 sg13g2_buf_1
vd3 d3_src 0 pwl(0.0000n 0)
xbd3 d3 d3_src vdd_bench 0 sg13g2_buf_1
vd4 d4_src 0 pwl(0.0000n 0)
xbd4 d4 d4_src vdd_bench 0 sg13g2_buf_1
vd5 d5_src 0 pwl(0.0000n 0)
xbd5 d5 d5_src vdd_bench 0 sg13g2_buf_1
vd6 d6_src 0 pwl(0.0000n 0)
xbd6 d6 d6_src vdd_bench 0 sg13g2_buf_1
vd7 d7_src 0 pwl(0.0000n 0)
xbd7 d7 d7_src vdd_bench 0 sg13g2_buf_1
vd8 d8_src 0 pwl(0.0000n 0)
xbd8 d8 d8_src vdd_bench 0 sg13g2_buf_1
vd9 d9_src 0 pwl(0.0000n 0)
xbd9 d9 d9_src vdd_bench 0 sg13g2_buf_1
vd10 d10_src 0 pwl(0.0000n 0)
xbd10 d10 d10_src vdd_bench 0 sg13g2_buf_1
vd11 d11_src 0 pwl(0.0000n 0)
xbd11 d11 d11_src vdd_bench 0 sg13g2_buf_1
vd12 d12_src 0 pwl(0.0000n 0)
xbd12 d12 d12_src vdd_bench 0 sg13g2_buf_1
vd13 d13_src 0 pwl(0.0000n 0)
xbd13 d13 d13_src vdd_bench 0 sg13g2_buf_1
vd14 d14_src 0 pwl(0.0000n 0)
xbd14 d14 d14_src vdd_bench 0 sg13g2_buf_1
vd15 d15_src 0 pwl(0.0000n 0)
xbd15 d15 d15_src vdd_bench 0 sg13g2_buf_1

* bank
xm clk re we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd_dec vdd_col vdd_sa vdd_ctl vdd_rep vwl 0 semkeep64_macro_power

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

* rows 0, 21, 42 and 63 hold checkerboard and the other 60 all-ones words, as a write leaves them
.ic v(xm.xcol0.xc0.sn)={vdd-0.077}
.ic v(xm.xcol1.xc0.sn)=-0.095
.ic v(xm.xcol2.xc0.sn)={vdd-0.077}
.ic v(xm.xcol3.xc0.sn)=-0.095
.ic v(xm.xcol4.xc0.sn)={vdd-0.077}
.ic v(xm.xcol5.xc0.sn)=-0.095
.ic v(xm.xcol6.xc0.sn)={vdd-0.077}
.ic v(xm.xcol7.xc0.sn)=-0.095
.ic v(xm.xcol8.xc0.sn)={vdd-0.077}
.ic v(xm.xcol9.xc0.sn)=-0.095
.ic v(xm.xcol10.xc0.sn)={vdd-0.077}
.ic v(xm.xcol11.xc0.sn)=-0.095
.ic v(xm.xcol12.xc0.sn)={vdd-0.077}
.ic v(xm.xcol13.xc0.sn)=-0.095
.ic v(xm.xcol14.xc0.sn)={vdd-0.077}
.ic v(xm.xcol15.xc0.sn)=-0.095
.ic v(xm.xcol0.xc1.sn)={vdd-0.077}
.ic v(xm.xcol1.xc1.sn)={vdd-0.077}
.ic v(xm.xcol2.xc1.sn)={vdd-0.077}
.ic v(xm.xcol3.xc1.sn)={vdd-0.077}
.ic v(xm.xcol4.xc1.sn)={vdd-0.077}
.ic v(xm.xcol5.xc1.sn)={vdd-0.077}
.ic v(xm.xcol6.xc1.sn)={vdd-0.077}
.ic v(xm.xcol7.xc1.sn)={vdd-0.077}
.ic v(xm.xcol8.xc1.sn)={vdd-0.077}
.ic v(xm.xcol9.xc1.sn)={vdd-0.077}
.ic v(xm.xcol10.xc1.sn)={vdd-0.077}
.ic v(xm.xcol11.xc1.sn)={vdd-0.077}
.ic v(xm.xcol12.xc1.sn)={vdd-0.077}
.ic v(xm.xcol13.xc1.sn)={vdd-0.077}
.ic v(xm.xcol14.xc1.sn)={vdd-0.077}
.ic v(xm.xcol15.xc1.sn)={vdd-0.077}
.ic v(xm.xcol0.xc2.sn)={vdd-0.077}
.ic v(xm.xcol1.xc2.sn)={vdd-0.077}
.ic v(xm.xcol2.xc2.sn)={vdd-0.077}
.ic v(xm.xcol3.xc2.sn)={vdd-0.077}
.ic v(xm.xcol4.xc2.sn)={vdd-0.077}
.ic v(xm.xcol5.xc2.sn)={vdd-0.077}
.ic v(xm.xcol6.xc2.sn)={vdd-0.077}
.ic v(xm.xcol7.xc2.sn)={vdd-0.077}
.ic v(xm.xcol8.xc2.sn)={vdd-0.077}
.ic v(xm.xcol9.xc2.sn)={vdd-0.077}
.ic v(xm.xcol10.xc2.sn)={vdd-0.077}
.ic v(xm.xcol11.xc2.sn)={vdd-0.077}
.ic v(xm.xcol12.xc2.sn)={vdd-0.077}
.ic v(xm.xcol13.xc2.sn)={vdd-0.077}
.ic v(xm.xcol14.xc2.sn)={vdd-0.077}
.ic v(xm.xcol15.xc2.sn)={vdd-0.077}
.ic v(xm.xcol0.xc3.sn)={vdd-0.077}
.ic v(xm.xcol1.xc3.sn)={vdd-0.077}
.ic v(xm.xcol2.xc3.sn)={vdd-0.077}
.ic v(xm.xcol3.xc3.sn)={vdd-0.077}
.ic v(xm.xcol4.xc3.sn)={vdd-0.077}
.ic v(xm.xcol5.xc3.sn)={vdd-0.077}
.ic v(xm.xcol6.xc3.sn)={vdd-0.077}
.ic v(xm.xcol7.xc3.sn)={vdd-0.077}
.ic v(xm.xcol8.xc3.sn)={vdd-0.077}
.ic v(xm.xcol9.xc3.sn)={vdd-0.077}
.ic v(xm.xcol10.xc3.sn)={vdd-0.077}
.ic v(xm.xcol11.xc3.sn)={vdd-0.077}
.ic v(xm.xcol12.xc3.sn)={vdd-0.077}
.ic v(xm.xcol13.xc3.sn)={vdd-0.077}
.ic v(xm.xcol14.xc3.sn)={vdd-0.077}
.ic v(xm.xcol15.xc3.sn)={vdd-0.077}
.ic v(xm.xcol0.xc4.sn)={vdd-0.077}
.ic v(xm.xcol1.xc4.sn)={vdd-0.077}
.ic v(xm.xcol2.xc4.sn)={vdd-0.077}
.ic v(xm.xcol3.xc4.sn)={vdd-0.077}
.ic v(xm.xcol4.xc4.sn)={vdd-0.077}
.ic v(xm.xcol5.xc4.sn)={vdd-0.077}
.ic v(xm.xcol6.xc4.sn)={vdd-0.077}
.ic v(xm.xcol7.xc4.sn)={vdd-0.077}
.ic v(xm.xcol8.xc4.sn)={vdd-0.077}
.ic v(xm.xcol9.xc4.sn)={vdd-0.077}
.ic v(xm.xcol10.xc4.sn)={vdd-0.077}
.ic v(xm.xcol11.xc4.sn)={vdd-0.077}
.ic v(xm.xcol12.xc4.sn)={vdd-0.077}
.ic v(xm.xcol13.xc4.sn)={vdd-0.077}
.ic v(xm.xcol14.xc4.sn)={vdd-0.077}
.ic v(xm.xcol15.xc4.sn)={vdd-0.077}
.ic v(xm.xcol0.xc5.sn)={vdd-0.077}
.ic v(xm.xcol1.xc5.sn)={vdd-0.077}
.ic v(xm.xcol2.xc5.sn)={vdd-0.077}
.ic v(xm.xcol3.xc5.sn)={vdd-0.077}
.ic v(xm.xcol4.xc5.sn)={vdd-0.077}
.ic v(xm.xcol5.xc5.sn)={vdd-0.077}
.ic v(xm.xcol6.xc5.sn)={vdd-0.077}
.ic v(xm.xcol7.xc5.sn)={vdd-0.077}
.ic v(xm.xcol8.xc5.sn)={vdd-0.077}
.ic v(xm.xcol9.xc5.sn)={vdd-0.077}
.ic v(xm.xcol10.xc5.sn)={vdd-0.077}
.ic v(xm.xcol11.xc5.sn)={vdd-0.077}
.ic v(xm.xcol12.xc5.sn)={vdd-0.077}
.ic v(xm.xcol13.xc5.sn)={vdd-0.077}
.ic v(xm.xcol14.xc5.sn)={vdd-0.077}
.ic v(xm.xcol15.xc5.sn)={vdd-0.077}
.ic v(xm.xcol0.xc6.sn)={vdd-0.077}
.ic v(xm.xcol1.xc6.sn)={vdd-0.077}
.ic v(xm.xcol2.xc6.sn)={vdd-0.077}
.ic v(xm.xcol3.xc6.sn)={vdd-0.077}
.ic v(xm.xcol4.xc6.sn)={vdd-0.077}
.ic v(xm.xcol5.xc6.sn)={vdd-0.077}
.ic v(xm.xcol6.xc6.sn)={vdd-0.077}
.ic v(xm.xcol7.xc6.sn)={vdd-0.077}
.ic v(xm.xcol8.xc6.sn)={vdd-0.077}
.ic v(xm.xcol9.xc6.sn)={vdd-0.077}
.ic v(xm.xcol10.xc6.sn)={vdd-0.077}
.ic v(xm.xcol11.xc6.sn)={vdd-0.077}
.ic v(xm.xcol12.xc6.sn)={vdd-0.077}
.ic v(xm.xcol13.xc6.sn)={vdd-0.077}
.ic v(xm.xcol14.xc6.sn)={vdd-0.077}
.ic v(xm.xcol15.xc6.sn)={vdd-0.077}
.ic v(xm.xcol0.xc7.sn)={vdd-0.077}
.ic v(xm.xcol1.xc7.sn)={vdd-0.077}
.ic v(xm.xcol2.xc7.sn)={vdd-0.077}
.ic v(xm.xcol3.xc7.sn)={vdd-0.077}
.ic v(xm.xcol4.xc7.sn)={vdd-0.077}
.ic v(xm.xcol5.xc7.sn)={vdd-0.077}
.ic v(xm.xcol6.xc7.sn)={vdd-0.077}
.ic v(xm.xcol7.xc7.sn)={vdd-0.077}
.ic v(xm.xcol8.xc7.sn)={vdd-0.077}
.ic v(xm.xcol9.xc7.sn)={vdd-0.077}
.ic v(xm.xcol10.xc7.sn)={vdd-0.077}
.ic v(xm.xcol11.xc7.sn)={vdd-0.077}
.ic v(xm.xcol12.xc7.sn)={vdd-0.077}
.ic v(xm.xcol13.xc7.sn)={vdd-0.077}
.ic v(xm.xcol14.xc7.sn)={vdd-0.077}
.ic v(xm.xcol15.xc7.sn)={vdd-0.077}
.ic v(xm.xcol0.xc8.sn)={vdd-0.077}
.ic v(xm.xcol1.xc8.sn)={vdd-0.077}
.ic v(xm.xcol2.xc8.sn)={vdd-0.077}
.ic v(xm.xcol3.xc8.sn)={vdd-0.077}
.ic v(xm.xcol4.xc8.sn)={vdd-0.077}
.ic v(xm.xcol5.xc8.sn)={vdd-0.077}
.ic v(xm.xcol6.xc8.sn)={vdd-0.077}
.ic v(xm.xcol7.xc8.sn)={vdd-0.077}
.ic v(xm.xcol8.xc8.sn)={vdd-0.077}
.ic v(xm.xcol9.xc8.sn)={vdd-0.077}
.ic v(xm.xcol10.xc8.sn)={vdd-0.077}
.ic v(xm.xcol11.xc8.sn)={vdd-0.077}
.ic v(xm.xcol12.xc8.sn)={vdd-0.077}
.ic v(xm.xcol13.xc8.sn)={vdd-0.077}
.ic v(xm.xcol14.xc8.sn)={vdd-0.077}
.ic v(xm.xcol15.xc8.sn)={vdd-0.077}
.ic v(xm.xcol0.xc9.sn)={vdd-0.077}
.ic v(xm.xcol1.xc9.sn)={vdd-0.077}
.ic v(xm.xcol2.xc9.sn)={vdd-0.077}
.ic v(xm.xcol3.xc9.sn)={vdd-0.077}
.ic v(xm.xcol4.xc9.sn)={vdd-0.077}
.ic v(xm.xcol5.xc9.sn)={vdd-0.077}
.ic v(xm.xcol6.xc9.sn)={vdd-0.077}
.ic v(xm.xcol7.xc9.sn)={vdd-0.077}
.ic v(xm.xcol8.xc9.sn)={vdd-0.077}
.ic v(xm.xcol9.xc9.sn)={vdd-0.077}
.ic v(xm.xcol10.xc9.sn)={vdd-0.077}
.ic v(xm.xcol11.xc9.sn)={vdd-0.077}
.ic v(xm.xcol12.xc9.sn)={vdd-0.077}
.ic v(xm.xcol13.xc9.sn)={vdd-0.077}
.ic v(xm.xcol14.xc9.sn)={vdd-0.077}
.ic v(xm.xcol15.xc9.sn)={vdd-0.077}
.ic v(xm.xcol0.xc10.sn)={vdd-0.077}
.ic v(xm.xcol1.xc10.sn)={vdd-0.077}
.ic v(xm.xcol2.xc10.sn)={vdd-0.077}
.ic v(xm.xcol3.xc10.sn)={vdd-0.077}
.ic v(xm.xcol4.xc10.sn)={vdd-0.077}
.ic v(xm.xcol5.xc10.sn)={vdd-0.077}
.ic v(xm.xcol6.xc10.sn)={vdd-0.077}
.ic v(xm.xcol7.xc10.sn)={vdd-0.077}
.ic v(xm.xcol8.xc10.sn)={vdd-0.077}
.ic v(xm.xcol9.xc10.sn)={vdd-0.077}
.ic v(xm.xcol10.xc10.sn)={vdd-0.077}
.ic v(xm.xcol11.xc10.sn)={vdd-0.077}
.ic v(xm.xcol12.xc10.sn)={vdd-0.077}
.ic v(xm.xcol13.xc10.sn)={vdd-0.077}
.ic v(xm.xcol14.xc10.sn)={vdd-0.077}
.ic v(xm.xcol15.xc10.sn)={vdd-0.077}
.ic v(xm.xcol0.xc11.sn)={vdd-0.077}
.ic v(xm.xcol1.xc11.sn)={vdd-0.077}
.ic v(xm.xcol2.xc11.sn)={vdd-0.077}
.ic v(xm.xcol3.xc11.sn)={vdd-0.077}
.ic v(xm.xcol4.xc11.sn)={vdd-0.077}
.ic v(xm.xcol5.xc11.sn)={vdd-0.077}
.ic v(xm.xcol6.xc11.sn)={vdd-0.077}
.ic v(xm.xcol7.xc11.sn)={vdd-0.077}
.ic v(xm.xcol8.xc11.sn)={vdd-0.077}
.ic v(xm.xcol9.xc11.sn)={vdd-0.077}
.ic v(xm.xcol10.xc11.sn)={vdd-0.077}
.ic v(xm.xcol11.xc11.sn)={vdd-0.077}
.ic v(xm.xcol12.xc11.sn)={vdd-0.077}
.ic v(xm.xcol13.xc11.sn)={vdd-0.077}
.ic v(xm.xcol14.xc11.sn)={vdd-0.077}
.ic v(xm.xcol15.xc11.sn)={vdd-0.077}
.ic v(xm.xcol0.xc12.sn)={vdd-0.077}
.ic v(xm.xcol1.xc12.sn)={vdd-0.077}
.ic v(xm.xcol2.xc12.sn)={vdd-0.077}
.ic v(xm.xcol3.xc12.sn)={vdd-0.077}
.ic v(xm.xcol4.xc12.sn)={vdd-0.077}
.ic v(xm.xcol5.xc12.sn)={vdd-0.077}
.ic v(xm.xcol6.xc12.sn)={vdd-0.077}
.ic v(xm.xcol7.xc12.sn)={vdd-0.077}
.ic v(xm.xcol8.xc12.sn)={vdd-0.077}
.ic v(xm.xcol9.xc12.sn)={vdd-0.077}
.ic v(xm.xcol10.xc12.sn)={vdd-0.077}
.ic v(xm.xcol11.xc12.sn)={vdd-0.077}
.ic v(xm.xcol12.xc12.sn)={vdd-0.077}
.ic v(xm.xcol13.xc12.sn)={vdd-0.077}
.ic v(xm.xcol14.xc12.sn)={vdd-0.077}
.ic v(xm.xcol15.xc12.sn)={vdd-0.077}
.ic v(xm.xcol0.xc13.sn)={vdd-0.077}
.ic v(xm.xcol1.xc13.sn)={vdd-0.077}
.ic v(xm.xcol2.xc13.sn)={vdd-0.077}
.ic v(xm.xcol3.xc13.sn)={vdd-0.077}
.ic v(xm.xcol4.xc13.sn)={vdd-0.077}
.ic v(xm.xcol5.xc13.sn)={vdd-0.077}
.ic v(xm.xcol6.xc13.sn)={vdd-0.077}
.ic v(xm.xcol7.xc13.sn)={vdd-0.077}
.ic v(xm.xcol8.xc13.sn)={vdd-0.077}
.ic v(xm.xcol9.xc13.sn)={vdd-0.077}
.ic v(xm.xcol10.xc13.sn)={vdd-0.077}
.ic v(xm.xcol11.xc13.sn)={vdd-0.077}
.ic v(xm.xcol12.xc13.sn)={vdd-0.077}
.ic v(xm.xcol13.xc13.sn)={vdd-0.077}
.ic v(xm.xcol14.xc13.sn)={vdd-0.077}
.ic v(xm.xcol15.xc13.sn)={vdd-0.077}
.ic v(xm.xcol0.xc14.sn)={vdd-0.077}
.ic v(xm.xcol1.xc14.sn)={vdd-0.077}
.ic v(xm.xcol2.xc14.sn)={vdd-0.077}
.ic v(xm.xcol3.xc14.sn)={vdd-0.077}
.ic v(xm.xcol4.xc14.sn)={vdd-0.077}
.ic v(xm.xcol5.xc14.sn)={vdd-0.077}
.ic v(xm.xcol6.xc14.sn)={vdd-0.077}
.ic v(xm.xcol7.xc14.sn)={vdd-0.077}
.ic v(xm.xcol8.xc14.sn)={vdd-0.077}
.ic v(xm.xcol9.xc14.sn)={vdd-0.077}
.ic v(xm.xcol10.xc14.sn)={vdd-0.077}
.ic v(xm.xcol11.xc14.sn)={vdd-0.077}
.ic v(xm.xcol12.xc14.sn)={vdd-0.077}
.ic v(xm.xcol13.xc14.sn)={vdd-0.077}
.ic v(xm.xcol14.xc14.sn)={vdd-0.077}
.ic v(xm.xcol15.xc14.sn)={vdd-0.077}
.ic v(xm.xcol0.xc15.sn)={vdd-0.077}
.ic v(xm.xcol1.xc15.sn)={vdd-0.077}
.ic v(xm.xcol2.xc15.sn)={vdd-0.077}
.ic v(xm.xcol3.xc15.sn)={vdd-0.077}
.ic v(xm.xcol4.xc15.sn)={vdd-0.077}
.ic v(xm.xcol5.xc15.sn)={vdd-0.077}
.ic v(xm.xcol6.xc15.sn)={vdd-0.077}
.ic v(xm.xcol7.xc15.sn)={vdd-0.077}
.ic v(xm.xcol8.xc15.sn)={vdd-0.077}
.ic v(xm.xcol9.xc15.sn)={vdd-0.077}
.ic v(xm.xcol10.xc15.sn)={vdd-0.077}
.ic v(xm.xcol11.xc15.sn)={vdd-0.077}
.ic v(xm.xcol12.xc15.sn)={vdd-0.077}
.ic v(xm.xcol13.xc15.sn)={vdd-0.077}
.ic v(xm.xcol14.xc15.sn)={vdd-0.077}
.ic v(xm.xcol15.xc15.sn)={vdd-0.077}
.ic v(xm.xcol0.xc16.sn)={vdd-0.077}
.ic v(xm.xcol1.xc16.sn)={vdd-0.077}
.ic v(xm.xcol2.xc16.sn)={vdd-0.077}
.ic v(xm.xcol3.xc16.sn)={vdd-0.077}
.ic v(xm.xcol4.xc16.sn)={vdd-0.077}
.ic v(xm.xcol5.xc16.sn)={vdd-0.077}
.ic v(xm.xcol6.xc16.sn)={vdd-0.077}
.ic v(xm.xcol7.xc16.sn)={vdd-0.077}
.ic v(xm.xcol8.xc16.sn)={vdd-0.077}
.ic v(xm.xcol9.xc16.sn)={vdd-0.077}
.ic v(xm.xcol10.xc16.sn)={vdd-0.077}
.ic v(xm.xcol11.xc16.sn)={vdd-0.077}
.ic v(xm.xcol12.xc16.sn)={vdd-0.077}
.ic v(xm.xcol13.xc16.sn)={vdd-0.077}
.ic v(xm.xcol14.xc16.sn)={vdd-0.077}
.ic v(xm.xcol15.xc16.sn)={vdd-0.077}
.ic v(xm.xcol0.xc17.sn)={vdd-0.077}
.ic v(xm.xcol1.xc17.sn)={vdd-0.077}
.ic v(xm.xcol2.xc17.sn)={vdd-0.077}
.ic v(xm.xcol3.xc17.sn)={vdd-0.077}
.ic v(xm.xcol4.xc17.sn)={vdd-0.077}
.ic v(xm.xcol5.xc17.sn)={vdd-0.077}
.ic v(xm.xcol6.xc17.sn)={vdd-0.077}
.ic v(xm.xcol7.xc17.sn)={vdd-0.077}
.ic v(xm.xcol8.xc17.sn)={vdd-0.077}
.ic v(xm.xcol9.xc17.sn)={vdd-0.077}
.ic v(xm.xcol10.xc17.sn)={vdd-0.077}
.ic v(xm.xcol11.xc17.sn)={vdd-0.077}
.ic v(xm.xcol12.xc17.sn)={vdd-0.077}
.ic v(xm.xcol13.xc17.sn)={vdd-0.077}
.ic v(xm.xcol14.xc17.sn)={vdd-0.077}
.ic v(xm.xcol15.xc17.sn)={vdd-0.077}
.ic v(xm.xcol0.xc18.sn)={vdd-0.077}
.ic v(xm.xcol1.xc18.sn)={vdd-0.077}
.ic v(xm.xcol2.xc18.sn)={vdd-0.077}
.ic v(xm.xcol3.xc18.sn)={vdd-0.077}
.ic v(xm.xcol4.xc18.sn)={vdd-0.077}
.ic v(xm.xcol5.xc18.sn)={vdd-0.077}
.ic v(xm.xcol6.xc18.sn)={vdd-0.077}
.ic v(xm.xcol7.xc18.sn)={vdd-0.077}
.ic v(xm.xcol8.xc18.sn)={vdd-0.077}
.ic v(xm.xcol9.xc18.sn)={vdd-0.077}
.ic v(xm.xcol10.xc18.sn)={vdd-0.077}
.ic v(xm.xcol11.xc18.sn)={vdd-0.077}
.ic v(xm.xcol12.xc18.sn)={vdd-0.077}
.ic v(xm.xcol13.xc18.sn)={vdd-0.077}
.ic v(xm.xcol14.xc18.sn)={vdd-0.077}
.ic v(xm.xcol15.xc18.sn)={vdd-0.077}
.ic v(xm.xcol0.xc19.sn)={vdd-0.077}
.ic v(xm.xcol1.xc19.sn)={vdd-0.077}
.ic v(xm.xcol2.xc19.sn)={vdd-0.077}
.ic v(xm.xcol3.xc19.sn)={vdd-0.077}
.ic v(xm.xcol4.xc19.sn)={vdd-0.077}
.ic v(xm.xcol5.xc19.sn)={vdd-0.077}
.ic v(xm.xcol6.xc19.sn)={vdd-0.077}
.ic v(xm.xcol7.xc19.sn)={vdd-0.077}
.ic v(xm.xcol8.xc19.sn)={vdd-0.077}
.ic v(xm.xcol9.xc19.sn)={vdd-0.077}
.ic v(xm.xcol10.xc19.sn)={vdd-0.077}
.ic v(xm.xcol11.xc19.sn)={vdd-0.077}
.ic v(xm.xcol12.xc19.sn)={vdd-0.077}
.ic v(xm.xcol13.xc19.sn)={vdd-0.077}
.ic v(xm.xcol14.xc19.sn)={vdd-0.077}
.ic v(xm.xcol15.xc19.sn)={vdd-0.077}
.ic v(xm.xcol0.xc20.sn)={vdd-0.077}
.ic v(xm.xcol1.xc20.sn)={vdd-0.077}
.ic v(xm.xcol2.xc20.sn)={vdd-0.077}
.ic v(xm.xcol3.xc20.sn)={vdd-0.077}
.ic v(xm.xcol4.xc20.sn)={vdd-0.077}
.ic v(xm.xcol5.xc20.sn)={vdd-0.077}
.ic v(xm.xcol6.xc20.sn)={vdd-0.077}
.ic v(xm.xcol7.xc20.sn)={vdd-0.077}
.ic v(xm.xcol8.xc20.sn)={vdd-0.077}
.ic v(xm.xcol9.xc20.sn)={vdd-0.077}
.ic v(xm.xcol10.xc20.sn)={vdd-0.077}
.ic v(xm.xcol11.xc20.sn)={vdd-0.077}
.ic v(xm.xcol12.xc20.sn)={vdd-0.077}
.ic v(xm.xcol13.xc20.sn)={vdd-0.077}
.ic v(xm.xcol14.xc20.sn)={vdd-0.077}
.ic v(xm.xcol15.xc20.sn)={vdd-0.077}
.ic v(xm.xcol0.xc21.sn)=-0.095
.ic v(xm.xcol1.xc21.sn)={vdd-0.077}
.ic v(xm.xcol2.xc21.sn)=-0.095
.ic v(xm.xcol3.xc21.sn)={vdd-0.077}
.ic v(xm.xcol4.xc21.sn)=-0.095
.ic v(xm.xcol5.xc21.sn)={vdd-0.077}
.ic v(xm.xcol6.xc21.sn)=-0.095
.ic v(xm.xcol7.xc21.sn)={vdd-0.077}
.ic v(xm.xcol8.xc21.sn)=-0.095
.ic v(xm.xcol9.xc21.sn)={vdd-0.077}
.ic v(xm.xcol10.xc21.sn)=-0.095
.ic v(xm.xcol11.xc21.sn)={vdd-0.077}
.ic v(xm.xcol12.xc21.sn)=-0.095
.ic v(xm.xcol13.xc21.sn)={vdd-0.077}
.ic v(xm.xcol14.xc21.sn)=-0.095
.ic v(xm.xcol15.xc21.sn)={vdd-0.077}
.ic v(xm.xcol0.xc22.sn)={vdd-0.077}
.ic v(xm.xcol1.xc22.sn)={vdd-0.077}
.ic v(xm.xcol2.xc22.sn)={vdd-0.077}
.ic v(xm.xcol3.xc22.sn)={vdd-0.077}
.ic v(xm.xcol4.xc22.sn)={vdd-0.077}
.ic v(xm.xcol5.xc22.sn)={vdd-0.077}
.ic v(xm.xcol6.xc22.sn)={vdd-0.077}
.ic v(xm.xcol7.xc22.sn)={vdd-0.077}
.ic v(xm.xcol8.xc22.sn)={vdd-0.077}
.ic v(xm.xcol9.xc22.sn)={vdd-0.077}
.ic v(xm.xcol10.xc22.sn)={vdd-0.077}
.ic v(xm.xcol11.xc22.sn)={vdd-0.077}
.ic v(xm.xcol12.xc22.sn)={vdd-0.077}
.ic v(xm.xcol13.xc22.sn)={vdd-0.077}
.ic v(xm.xcol14.xc22.sn)={vdd-0.077}
.ic v(xm.xcol15.xc22.sn)={vdd-0.077}
.ic v(xm.xcol0.xc23.sn)={vdd-0.077}
.ic v(xm.xcol1.xc23.sn)={vdd-0.077}
.ic v(xm.xcol2.xc23.sn)={vdd-0.077}
.ic v(xm.xcol3.xc23.sn)={vdd-0.077}
.ic v(xm.xcol4.xc23.sn)={vdd-0.077}
.ic v(xm.xcol5.xc23.sn)={vdd-0.077}
.ic v(xm.xcol6.xc23.sn)={vdd-0.077}
.ic v(xm.xcol7.xc23.sn)={vdd-0.077}
.ic v(xm.xcol8.xc23.sn)={vdd-0.077}
.ic v(xm.xcol9.xc23.sn)={vdd-0.077}
.ic v(xm.xcol10.xc23.sn)={vdd-0.077}
.ic v(xm.xcol11.xc23.sn)={vdd-0.077}
.ic v(xm.xcol12.xc23.sn)={vdd-0.077}
.ic v(xm.xcol13.xc23.sn)={vdd-0.077}
.ic v(xm.xcol14.xc23.sn)={vdd-0.077}
.ic v(xm.xcol15.xc23.sn)={vdd-0.077}
.ic v(xm.xcol0.xc24.sn)={vdd-0.077}
.ic v(xm.xcol1.xc24.sn)={vdd-0.077}
.ic v(xm.xcol2.xc24.sn)={vdd-0.077}
.ic v(xm.xcol3.xc24.sn)={vdd-0.077}
.ic v(xm.xcol4.xc24.sn)={vdd-0.077}
.ic v(xm.xcol5.xc24.sn)={vdd-0.077}
.ic v(xm.xcol6.xc24.sn)={vdd-0.077}
.ic v(xm.xcol7.xc24.sn)={vdd-0.077}
.ic v(xm.xcol8.xc24.sn)={vdd-0.077}
.ic v(xm.xcol9.xc24.sn)={vdd-0.077}
.ic v(xm.xcol10.xc24.sn)={vdd-0.077}
.ic v(xm.xcol11.xc24.sn)={vdd-0.077}
.ic v(xm.xcol12.xc24.sn)={vdd-0.077}
.ic v(xm.xcol13.xc24.sn)={vdd-0.077}
.ic v(xm.xcol14.xc24.sn)={vdd-0.077}
.ic v(xm.xcol15.xc24.sn)={vdd-0.077}
.ic v(xm.xcol0.xc25.sn)={vdd-0.077}
.ic v(xm.xcol1.xc25.sn)={vdd-0.077}
.ic v(xm.xcol2.xc25.sn)={vdd-0.077}
.ic v(xm.xcol3.xc25.sn)={vdd-0.077}
.ic v(xm.xcol4.xc25.sn)={vdd-0.077}
.ic v(xm.xcol5.xc25.sn)={vdd-0.077}
.ic v(xm.xcol6.xc25.sn)={vdd-0.077}
.ic v(xm.xcol7.xc25.sn)={vdd-0.077}
.ic v(xm.xcol8.xc25.sn)={vdd-0.077}
.ic v(xm.xcol9.xc25.sn)={vdd-0.077}
.ic v(xm.xcol10.xc25.sn)={vdd-0.077}
.ic v(xm.xcol11.xc25.sn)={vdd-0.077}
.ic v(xm.xcol12.xc25.sn)={vdd-0.077}
.ic v(xm.xcol13.xc25.sn)={vdd-0.077}
.ic v(xm.xcol14.xc25.sn)={vdd-0.077}
.ic v(xm.xcol15.xc25.sn)={vdd-0.077}
.ic v(xm.xcol0.xc26.sn)={vdd-0.077}
.ic v(xm.xcol1.xc26.sn)={vdd-0.077}
.ic v(xm.xcol2.xc26.sn)={vdd-0.077}
.ic v(xm.xcol3.xc26.sn)={vdd-0.077}
.ic v(xm.xcol4.xc26.sn)={vdd-0.077}
.ic v(xm.xcol5.xc26.sn)={vdd-0.077}
.ic v(xm.xcol6.xc26.sn)={vdd-0.077}
.ic v(xm.xcol7.xc26.sn)={vdd-0.077}
.ic v(xm.xcol8.xc26.sn)={vdd-0.077}
.ic v(xm.xcol9.xc26.sn)={vdd-0.077}
.ic v(xm.xcol10.xc26.sn)={vdd-0.077}
.ic v(xm.xcol11.xc26.sn)={vdd-0.077}
.ic v(xm.xcol12.xc26.sn)={vdd-0.077}
.ic v(xm.xcol13.xc26.sn)={vdd-0.077}
.ic v(xm.xcol14.xc26.sn)={vdd-0.077}
.ic v(xm.xcol15.xc26.sn)={vdd-0.077}
.ic v(xm.xcol0.xc27.sn)={vdd-0.077}
.ic v(xm.xcol1.xc27.sn)={vdd-0.077}
.ic v(xm.xcol2.xc27.sn)={vdd-0.077}
.ic v(xm.xcol3.xc27.sn)={vdd-0.077}
.ic v(xm.xcol4.xc27.sn)={vdd-0.077}
.ic v(xm.xcol5.xc27.sn)={vdd-0.077}
.ic v(xm.xcol6.xc27.sn)={vdd-0.077}
.ic v(xm.xcol7.xc27.sn)={vdd-0.077}
.ic v(xm.xcol8.xc27.sn)={vdd-0.077}
.ic v(xm.xcol9.xc27.sn)={vdd-0.077}
.ic v(xm.xcol10.xc27.sn)={vdd-0.077}
.ic v(xm.xcol11.xc27.sn)={vdd-0.077}
.ic v(xm.xcol12.xc27.sn)={vdd-0.077}
.ic v(xm.xcol13.xc27.sn)={vdd-0.077}
.ic v(xm.xcol14.xc27.sn)={vdd-0.077}
.ic v(xm.xcol15.xc27.sn)={vdd-0.077}
.ic v(xm.xcol0.xc28.sn)={vdd-0.077}
.ic v(xm.xcol1.xc28.sn)={vdd-0.077}
.ic v(xm.xcol2.xc28.sn)={vdd-0.077}
.ic v(xm.xcol3.xc28.sn)={vdd-0.077}
.ic v(xm.xcol4.xc28.sn)={vdd-0.077}
.ic v(xm.xcol5.xc28.sn)={vdd-0.077}
.ic v(xm.xcol6.xc28.sn)={vdd-0.077}
.ic v(xm.xcol7.xc28.sn)={vdd-0.077}
.ic v(xm.xcol8.xc28.sn)={vdd-0.077}
.ic v(xm.xcol9.xc28.sn)={vdd-0.077}
.ic v(xm.xcol10.xc28.sn)={vdd-0.077}
.ic v(xm.xcol11.xc28.sn)={vdd-0.077}
.ic v(xm.xcol12.xc28.sn)={vdd-0.077}
.ic v(xm.xcol13.xc28.sn)={vdd-0.077}
.ic v(xm.xcol14.xc28.sn)={vdd-0.077}
.ic v(xm.xcol15.xc28.sn)={vdd-0.077}
.ic v(xm.xcol0.xc29.sn)={vdd-0.077}
.ic v(xm.xcol1.xc29.sn)={vdd-0.077}
.ic v(xm.xcol2.xc29.sn)={vdd-0.077}
.ic v(xm.xcol3.xc29.sn)={vdd-0.077}
.ic v(xm.xcol4.xc29.sn)={vdd-0.077}
.ic v(xm.xcol5.xc29.sn)={vdd-0.077}
.ic v(xm.xcol6.xc29.sn)={vdd-0.077}
.ic v(xm.xcol7.xc29.sn)={vdd-0.077}
.ic v(xm.xcol8.xc29.sn)={vdd-0.077}
.ic v(xm.xcol9.xc29.sn)={vdd-0.077}
.ic v(xm.xcol10.xc29.sn)={vdd-0.077}
.ic v(xm.xcol11.xc29.sn)={vdd-0.077}
.ic v(xm.xcol12.xc29.sn)={vdd-0.077}
.ic v(xm.xcol13.xc29.sn)={vdd-0.077}
.ic v(xm.xcol14.xc29.sn)={vdd-0.077}
.ic v(xm.xcol15.xc29.sn)={vdd-0.077}
.ic v(xm.xcol0.xc30.sn)={vdd-0.077}
.ic v(xm.xcol1.xc30.sn)={vdd-0.077}
.ic v(xm.xcol2.xc30.sn)={vdd-0.077}
.ic v(xm.xcol3.xc30.sn)={vdd-0.077}
.ic v(xm.xcol4.xc30.sn)={vdd-0.077}
.ic v(xm.xcol5.xc30.sn)={vdd-0.077}
.ic v(xm.xcol6.xc30.sn)={vdd-0.077}
.ic v(xm.xcol7.xc30.sn)={vdd-0.077}
.ic v(xm.xcol8.xc30.sn)={vdd-0.077}
.ic v(xm.xcol9.xc30.sn)={vdd-0.077}
.ic v(xm.xcol10.xc30.sn)={vdd-0.077}
.ic v(xm.xcol11.xc30.sn)={vdd-0.077}
.ic v(xm.xcol12.xc30.sn)={vdd-0.077}
.ic v(xm.xcol13.xc30.sn)={vdd-0.077}
.ic v(xm.xcol14.xc30.sn)={vdd-0.077}
.ic v(xm.xcol15.xc30.sn)={vdd-0.077}
.ic v(xm.xcol0.xc31.sn)={vdd-0.077}
.ic v(xm.xcol1.xc31.sn)={vdd-0.077}
.ic v(xm.xcol2.xc31.sn)={vdd-0.077}
.ic v(xm.xcol3.xc31.sn)={vdd-0.077}
.ic v(xm.xcol4.xc31.sn)={vdd-0.077}
.ic v(xm.xcol5.xc31.sn)={vdd-0.077}
.ic v(xm.xcol6.xc31.sn)={vdd-0.077}
.ic v(xm.xcol7.xc31.sn)={vdd-0.077}
.ic v(xm.xcol8.xc31.sn)={vdd-0.077}
.ic v(xm.xcol9.xc31.sn)={vdd-0.077}
.ic v(xm.xcol10.xc31.sn)={vdd-0.077}
.ic v(xm.xcol11.xc31.sn)={vdd-0.077}
.ic v(xm.xcol12.xc31.sn)={vdd-0.077}
.ic v(xm.xcol13.xc31.sn)={vdd-0.077}
.ic v(xm.xcol14.xc31.sn)={vdd-0.077}
.ic v(xm.xcol15.xc31.sn)={vdd-0.077}
.ic v(xm.xcol0.xc32.sn)={vdd-0.077}
.ic v(xm.xcol1.xc32.sn)={vdd-0.077}
.ic v(xm.xcol2.xc32.sn)={vdd-0.077}
.ic v(xm.xcol3.xc32.sn)={vdd-0.077}
.ic v(xm.xcol4.xc32.sn)={vdd-0.077}
.ic v(xm.xcol5.xc32.sn)={vdd-0.077}
.ic v(xm.xcol6.xc32.sn)={vdd-0.077}
.ic v(xm.xcol7.xc32.sn)={vdd-0.077}
.ic v(xm.xcol8.xc32.sn)={vdd-0.077}
.ic v(xm.xcol9.xc32.sn)={vdd-0.077}
.ic v(xm.xcol10.xc32.sn)={vdd-0.077}
.ic v(xm.xcol11.xc32.sn)={vdd-0.077}
.ic v(xm.xcol12.xc32.sn)={vdd-0.077}
.ic v(xm.xcol13.xc32.sn)={vdd-0.077}
.ic v(xm.xcol14.xc32.sn)={vdd-0.077}
.ic v(xm.xcol15.xc32.sn)={vdd-0.077}
.ic v(xm.xcol0.xc33.sn)={vdd-0.077}
.ic v(xm.xcol1.xc33.sn)={vdd-0.077}
.ic v(xm.xcol2.xc33.sn)={vdd-0.077}
.ic v(xm.xcol3.xc33.sn)={vdd-0.077}
.ic v(xm.xcol4.xc33.sn)={vdd-0.077}
.ic v(xm.xcol5.xc33.sn)={vdd-0.077}
.ic v(xm.xcol6.xc33.sn)={vdd-0.077}
.ic v(xm.xcol7.xc33.sn)={vdd-0.077}
.ic v(xm.xcol8.xc33.sn)={vdd-0.077}
.ic v(xm.xcol9.xc33.sn)={vdd-0.077}
.ic v(xm.xcol10.xc33.sn)={vdd-0.077}
.ic v(xm.xcol11.xc33.sn)={vdd-0.077}
.ic v(xm.xcol12.xc33.sn)={vdd-0.077}
.ic v(xm.xcol13.xc33.sn)={vdd-0.077}
.ic v(xm.xcol14.xc33.sn)={vdd-0.077}
.ic v(xm.xcol15.xc33.sn)={vdd-0.077}
.ic v(xm.xcol0.xc34.sn)={vdd-0.077}
.ic v(xm.xcol1.xc34.sn)={vdd-0.077}
.ic v(xm.xcol2.xc34.sn)={vdd-0.077}
.ic v(xm.xcol3.xc34.sn)={vdd-0.077}
.ic v(xm.xcol4.xc34.sn)={vdd-0.077}
.ic v(xm.xcol5.xc34.sn)={vdd-0.077}
.ic v(xm.xcol6.xc34.sn)={vdd-0.077}
.ic v(xm.xcol7.xc34.sn)={vdd-0.077}
.ic v(xm.xcol8.xc34.sn)={vdd-0.077}
.ic v(xm.xcol9.xc34.sn)={vdd-0.077}
.ic v(xm.xcol10.xc34.sn)={vdd-0.077}
.ic v(xm.xcol11.xc34.sn)={vdd-0.077}
.ic v(xm.xcol12.xc34.sn)={vdd-0.077}
.ic v(xm.xcol13.xc34.sn)={vdd-0.077}
.ic v(xm.xcol14.xc34.sn)={vdd-0.077}
.ic v(xm.xcol15.xc34.sn)={vdd-0.077}
.ic v(xm.xcol0.xc35.sn)={vdd-0.077}
.ic v(xm.xcol1.xc35.sn)={vdd-0.077}
.ic v(xm.xcol2.xc35.sn)={vdd-0.077}
.ic v(xm.xcol3.xc35.sn)={vdd-0.077}
.ic v(xm.xcol4.xc35.sn)={vdd-0.077}
.ic v(xm.xcol5.xc35.sn)={vdd-0.077}
.ic v(xm.xcol6.xc35.sn)={vdd-0.077}
.ic v(xm.xcol7.xc35.sn)={vdd-0.077}
.ic v(xm.xcol8.xc35.sn)={vdd-0.077}
.ic v(xm.xcol9.xc35.sn)={vdd-0.077}
.ic v(xm.xcol10.xc35.sn)={vdd-0.077}
.ic v(xm.xcol11.xc35.sn)={vdd-0.077}
.ic v(xm.xcol12.xc35.sn)={vdd-0.077}
.ic v(xm.xcol13.xc35.sn)={vdd-0.077}
.ic v(xm.xcol14.xc35.sn)={vdd-0.077}
.ic v(xm.xcol15.xc35.sn)={vdd-0.077}
.ic v(xm.xcol0.xc36.sn)={vdd-0.077}
.ic v(xm.xcol1.xc36.sn)={vdd-0.077}
.ic v(xm.xcol2.xc36.sn)={vdd-0.077}
.ic v(xm.xcol3.xc36.sn)={vdd-0.077}
.ic v(xm.xcol4.xc36.sn)={vdd-0.077}
.ic v(xm.xcol5.xc36.sn)={vdd-0.077}
.ic v(xm.xcol6.xc36.sn)={vdd-0.077}
.ic v(xm.xcol7.xc36.sn)={vdd-0.077}
.ic v(xm.xcol8.xc36.sn)={vdd-0.077}
.ic v(xm.xcol9.xc36.sn)={vdd-0.077}
.ic v(xm.xcol10.xc36.sn)={vdd-0.077}
.ic v(xm.xcol11.xc36.sn)={vdd-0.077}
.ic v(xm.xcol12.xc36.sn)={vdd-0.077}
.ic v(xm.xcol13.xc36.sn)={vdd-0.077}
.ic v(xm.xcol14.xc36.sn)={vdd-0.077}
.ic v(xm.xcol15.xc36.sn)={vdd-0.077}
.ic v(xm.xcol0.xc37.sn)={vdd-0.077}
.ic v(xm.xcol1.xc37.sn)={vdd-0.077}
.ic v(xm.xcol2.xc37.sn)={vdd-0.077}
.ic v(xm.xcol3.xc37.sn)={vdd-0.077}
.ic v(xm.xcol4.xc37.sn)={vdd-0.077}
.ic v(xm.xcol5.xc37.sn)={vdd-0.077}
.ic v(xm.xcol6.xc37.sn)={vdd-0.077}
.ic v(xm.xcol7.xc37.sn)={vdd-0.077}
.ic v(xm.xcol8.xc37.sn)={vdd-0.077}
.ic v(xm.xcol9.xc37.sn)={vdd-0.077}
.ic v(xm.xcol10.xc37.sn)={vdd-0.077}
.ic v(xm.xcol11.xc37.sn)={vdd-0.077}
.ic v(xm.xcol12.xc37.sn)={vdd-0.077}
.ic v(xm.xcol13.xc37.sn)={vdd-0.077}
.ic v(xm.xcol14.xc37.sn)={vdd-0.077}
.ic v(xm.xcol15.xc37.sn)={vdd-0.077}
.ic v(xm.xcol0.xc38.sn)={vdd-0.077}
.ic v(xm.xcol1.xc38.sn)={vdd-0.077}
.ic v(xm.xcol2.xc38.sn)={vdd-0.077}
.ic v(xm.xcol3.xc38.sn)={vdd-0.077}
.ic v(xm.xcol4.xc38.sn)={vdd-0.077}
.ic v(xm.xcol5.xc38.sn)={vdd-0.077}
.ic v(xm.xcol6.xc38.sn)={vdd-0.077}
.ic v(xm.xcol7.xc38.sn)={vdd-0.077}
.ic v(xm.xcol8.xc38.sn)={vdd-0.077}
.ic v(xm.xcol9.xc38.sn)={vdd-0.077}
.ic v(xm.xcol10.xc38.sn)={vdd-0.077}
.ic v(xm.xcol11.xc38.sn)={vdd-0.077}
.ic v(xm.xcol12.xc38.sn)={vdd-0.077}
.ic v(xm.xcol13.xc38.sn)={vdd-0.077}
.ic v(xm.xcol14.xc38.sn)={vdd-0.077}
.ic v(xm.xcol15.xc38.sn)={vdd-0.077}
.ic v(xm.xcol0.xc39.sn)={vdd-0.077}
.ic v(xm.xcol1.xc39.sn)={vdd-0.077}
.ic v(xm.xcol2.xc39.sn)={vdd-0.077}
.ic v(xm.xcol3.xc39.sn)={vdd-0.077}
.ic v(xm.xcol4.xc39.sn)={vdd-0.077}
.ic v(xm.xcol5.xc39.sn)={vdd-0.077}
.ic v(xm.xcol6.xc39.sn)={vdd-0.077}
.ic v(xm.xcol7.xc39.sn)={vdd-0.077}
.ic v(xm.xcol8.xc39.sn)={vdd-0.077}
.ic v(xm.xcol9.xc39.sn)={vdd-0.077}
.ic v(xm.xcol10.xc39.sn)={vdd-0.077}
.ic v(xm.xcol11.xc39.sn)={vdd-0.077}
.ic v(xm.xcol12.xc39.sn)={vdd-0.077}
.ic v(xm.xcol13.xc39.sn)={vdd-0.077}
.ic v(xm.xcol14.xc39.sn)={vdd-0.077}
.ic v(xm.xcol15.xc39.sn)={vdd-0.077}
.ic v(xm.xcol0.xc40.sn)={vdd-0.077}
.ic v(xm.xcol1.xc40.sn)={vdd-0.077}
.ic v(xm.xcol2.xc40.sn)={vdd-0.077}
.ic v(xm.xcol3.xc40.sn)={vdd-0.077}
.ic v(xm.xcol4.xc40.sn)={vdd-0.077}
.ic v(xm.xcol5.xc40.sn)={vdd-0.077}
.ic v(xm.xcol6.xc40.sn)={vdd-0.077}
.ic v(xm.xcol7.xc40.sn)={vdd-0.077}
.ic v(xm.xcol8.xc40.sn)={vdd-0.077}
.ic v(xm.xcol9.xc40.sn)={vdd-0.077}
.ic v(xm.xcol10.xc40.sn)={vdd-0.077}
.ic v(xm.xcol11.xc40.sn)={vdd-0.077}
.ic v(xm.xcol12.xc40.sn)={vdd-0.077}
.ic v(xm.xcol13.xc40.sn)={vdd-0.077}
.ic v(xm.xcol14.xc40.sn)={vdd-0.077}
.ic v(xm.xcol15.xc40.sn)={vdd-0.077}
.ic v(xm.xcol0.xc41.sn)={vdd-0.077}
.ic v(xm.xcol1.xc41.sn)={vdd-0.077}
.ic v(xm.xcol2.xc41.sn)={vdd-0.077}
.ic v(xm.xcol3.xc41.sn)={vdd-0.077}
.ic v(xm.xcol4.xc41.sn)={vdd-0.077}
.ic v(xm.xcol5.xc41.sn)={vdd-0.077}
.ic v(xm.xcol6.xc41.sn)={vdd-0.077}
.ic v(xm.xcol7.xc41.sn)={vdd-0.077}
.ic v(xm.xcol8.xc41.sn)={vdd-0.077}
.ic v(xm.xcol9.xc41.sn)={vdd-0.077}
.ic v(xm.xcol10.xc41.sn)={vdd-0.077}
.ic v(xm.xcol11.xc41.sn)={vdd-0.077}
.ic v(xm.xcol12.xc41.sn)={vdd-0.077}
.ic v(xm.xcol13.xc41.sn)={vdd-0.077}
.ic v(xm.xcol14.xc41.sn)={vdd-0.077}
.ic v(xm.xcol15.xc41.sn)={vdd-0.077}
.ic v(xm.xcol0.xc42.sn)={vdd-0.077}
.ic v(xm.xcol1.xc42.sn)=-0.095
.ic v(xm.xcol2.xc42.sn)={vdd-0.077}
.ic v(xm.xcol3.xc42.sn)=-0.095
.ic v(xm.xcol4.xc42.sn)={vdd-0.077}
.ic v(xm.xcol5.xc42.sn)=-0.095
.ic v(xm.xcol6.xc42.sn)={vdd-0.077}
.ic v(xm.xcol7.xc42.sn)=-0.095
.ic v(xm.xcol8.xc42.sn)={vdd-0.077}
.ic v(xm.xcol9.xc42.sn)=-0.095
.ic v(xm.xcol10.xc42.sn)={vdd-0.077}
.ic v(xm.xcol11.xc42.sn)=-0.095
.ic v(xm.xcol12.xc42.sn)={vdd-0.077}
.ic v(xm.xcol13.xc42.sn)=-0.095
.ic v(xm.xcol14.xc42.sn)={vdd-0.077}
.ic v(xm.xcol15.xc42.sn)=-0.095
.ic v(xm.xcol0.xc43.sn)={vdd-0.077}
.ic v(xm.xcol1.xc43.sn)={vdd-0.077}
.ic v(xm.xcol2.xc43.sn)={vdd-0.077}
.ic v(xm.xcol3.xc43.sn)={vdd-0.077}
.ic v(xm.xcol4.xc43.sn)={vdd-0.077}
.ic v(xm.xcol5.xc43.sn)={vdd-0.077}
.ic v(xm.xcol6.xc43.sn)={vdd-0.077}
.ic v(xm.xcol7.xc43.sn)={vdd-0.077}
.ic v(xm.xcol8.xc43.sn)={vdd-0.077}
.ic v(xm.xcol9.xc43.sn)={vdd-0.077}
.ic v(xm.xcol10.xc43.sn)={vdd-0.077}
.ic v(xm.xcol11.xc43.sn)={vdd-0.077}
.ic v(xm.xcol12.xc43.sn)={vdd-0.077}
.ic v(xm.xcol13.xc43.sn)={vdd-0.077}
.ic v(xm.xcol14.xc43.sn)={vdd-0.077}
.ic v(xm.xcol15.xc43.sn)={vdd-0.077}
.ic v(xm.xcol0.xc44.sn)={vdd-0.077}
.ic v(xm.xcol1.xc44.sn)={vdd-0.077}
.ic v(xm.xcol2.xc44.sn)={vdd-0.077}
.ic v(xm.xcol3.xc44.sn)={vdd-0.077}
.ic v(xm.xcol4.xc44.sn)={vdd-0.077}
.ic v(xm.xcol5.xc44.sn)={vdd-0.077}
.ic v(xm.xcol6.xc44.sn)={vdd-0.077}
.ic v(xm.xcol7.xc44.sn)={vdd-0.077}
.ic v(xm.xcol8.xc44.sn)={vdd-0.077}
.ic v(xm.xcol9.xc44.sn)={vdd-0.077}
.ic v(xm.xcol10.xc44.sn)={vdd-0.077}
.ic v(xm.xcol11.xc44.sn)={vdd-0.077}
.ic v(xm.xcol12.xc44.sn)={vdd-0.077}
.ic v(xm.xcol13.xc44.sn)={vdd-0.077}
.ic v(xm.xcol14.xc44.sn)={vdd-0.077}
.ic v(xm.xcol15.xc44.sn)={vdd-0.077}
.ic v(xm.xcol0.xc45.sn)={vdd-0.077}
.ic v(xm.xcol1.xc45.sn)={vdd-0.077}
.ic v(xm.xcol2.xc45.sn)={vdd-0.077}
.ic v(xm.xcol3.xc45.sn)={vdd-0.077}
.ic v(xm.xcol4.xc45.sn)={vdd-0.077}
.ic v(xm.xcol5.xc45.sn)={vdd-0.077}
.ic v(xm.xcol6.xc45.sn)={vdd-0.077}
.ic v(xm.xcol7.xc45.sn)={vdd-0.077}
.ic v(xm.xcol8.xc45.sn)={vdd-0.077}
.ic v(xm.xcol9.xc45.sn)={vdd-0.077}
.ic v(xm.xcol10.xc45.sn)={vdd-0.077}
.ic v(xm.xcol11.xc45.sn)={vdd-0.077}
.ic v(xm.xcol12.xc45.sn)={vdd-0.077}
.ic v(xm.xcol13.xc45.sn)={vdd-0.077}
.ic v(xm.xcol14.xc45.sn)={vdd-0.077}
.ic v(xm.xcol15.xc45.sn)={vdd-0.077}
.ic v(xm.xcol0.xc46.sn)={vdd-0.077}
.ic v(xm.xcol1.xc46.sn)={vdd-0.077}
.ic v(xm.xcol2.xc46.sn)={vdd-0.077}
.ic v(xm.xcol3.xc46.sn)={vdd-0.077}
.ic v(xm.xcol4.xc46.sn)={vdd-0.077}
.ic v(xm.xcol5.xc46.sn)={vdd-0.077}
.ic v(xm.xcol6.xc46.sn)={vdd-0.077}
.ic v(xm.xcol7.xc46.sn)={vdd-0.077}
.ic v(xm.xcol8.xc46.sn)={vdd-0.077}
.ic v(xm.xcol9.xc46.sn)={vdd-0.077}
.ic v(xm.xcol10.xc46.sn)={vdd-0.077}
.ic v(xm.xcol11.xc46.sn)={vdd-0.077}
.ic v(xm.xcol12.xc46.sn)={vdd-0.077}
.ic v(xm.xcol13.xc46.sn)={vdd-0.077}
.ic v(xm.xcol14.xc46.sn)={vdd-0.077}
.ic v(xm.xcol15.xc46.sn)={vdd-0.077}
.ic v(xm.xcol0.xc47.sn)={vdd-0.077}
.ic v(xm.xcol1.xc47.sn)={vdd-0.077}
.ic v(xm.xcol2.xc47.sn)={vdd-0.077}
.ic v(xm.xcol3.xc47.sn)={vdd-0.077}
.ic v(xm.xcol4.xc47.sn)={vdd-0.077}
.ic v(xm.xcol5.xc47.sn)={vdd-0.077}
.ic v(xm.xcol6.xc47.sn)={vdd-0.077}
.ic v(xm.xcol7.xc47.sn)={vdd-0.077}
.ic v(xm.xcol8.xc47.sn)={vdd-0.077}
.ic v(xm.xcol9.xc47.sn)={vdd-0.077}
.ic v(xm.xcol10.xc47.sn)={vdd-0.077}
.ic v(xm.xcol11.xc47.sn)={vdd-0.077}
.ic v(xm.xcol12.xc47.sn)={vdd-0.077}
.ic v(xm.xcol13.xc47.sn)={vdd-0.077}
.ic v(xm.xcol14.xc47.sn)={vdd-0.077}
.ic v(xm.xcol15.xc47.sn)={vdd-0.077}
.ic v(xm.xcol0.xc48.sn)={vdd-0.077}
.ic v(xm.xcol1.xc48.sn)={vdd-0.077}
.ic v(xm.xcol2.xc48.sn)={vdd-0.077}
.ic v(xm.xcol3.xc48.sn)={vdd-0.077}
.ic v(xm.xcol4.xc48.sn)={vdd-0.077}
.ic v(xm.xcol5.xc48.sn)={vdd-0.077}
.ic v(xm.xcol6.xc48.sn)={vdd-0.077}
.ic v(xm.xcol7.xc48.sn)={vdd-0.077}
.ic v(xm.xcol8.xc48.sn)={vdd-0.077}
.ic v(xm.xcol9.xc48.sn)={vdd-0.077}
.ic v(xm.xcol10.xc48.sn)={vdd-0.077}
.ic v(xm.xcol11.xc48.sn)={vdd-0.077}
.ic v(xm.xcol12.xc48.sn)={vdd-0.077}
.ic v(xm.xcol13.xc48.sn)={vdd-0.077}
.ic v(xm.xcol14.xc48.sn)={vdd-0.077}
.ic v(xm.xcol15.xc48.sn)={vdd-0.077}
.ic v(xm.xcol0.xc49.sn)={vdd-0.077}
.ic v(xm.xcol1.xc49.sn)={vdd-0.077}
.ic v(xm.xcol2.xc49.sn)={vdd-0.077}
.ic v(xm.xcol3.xc49.sn)={vdd-0.077}
.ic v(xm.xcol4.xc49.sn)={vdd-0.077}
.ic v(xm.xcol5.xc49.sn)={vdd-0.077}
.ic v(xm.xcol6.xc49.sn)={vdd-0.077}
.ic v(xm.xcol7.xc49.sn)={vdd-0.077}
.ic v(xm.xcol8.xc49.sn)={vdd-0.077}
.ic v(xm.xcol9.xc49.sn)={vdd-0.077}
.ic v(xm.xcol10.xc49.sn)={vdd-0.077}
.ic v(xm.xcol11.xc49.sn)={vdd-0.077}
.ic v(xm.xcol12.xc49.sn)={vdd-0.077}
.ic v(xm.xcol13.xc49.sn)={vdd-0.077}
.ic v(xm.xcol14.xc49.sn)={vdd-0.077}
.ic v(xm.xcol15.xc49.sn)={vdd-0.077}
.ic v(xm.xcol0.xc50.sn)={vdd-0.077}
.ic v(xm.xcol1.xc50.sn)={vdd-0.077}
.ic v(xm.xcol2.xc50.sn)={vdd-0.077}
.ic v(xm.xcol3.xc50.sn)={vdd-0.077}
.ic v(xm.xcol4.xc50.sn)={vdd-0.077}
.ic v(xm.xcol5.xc50.sn)={vdd-0.077}
.ic v(xm.xcol6.xc50.sn)={vdd-0.077}
.ic v(xm.xcol7.xc50.sn)={vdd-0.077}
.ic v(xm.xcol8.xc50.sn)={vdd-0.077}
.ic v(xm.xcol9.xc50.sn)={vdd-0.077}
.ic v(xm.xcol10.xc50.sn)={vdd-0.077}
.ic v(xm.xcol11.xc50.sn)={vdd-0.077}
.ic v(xm.xcol12.xc50.sn)={vdd-0.077}
.ic v(xm.xcol13.xc50.sn)={vdd-0.077}
.ic v(xm.xcol14.xc50.sn)={vdd-0.077}
.ic v(xm.xcol15.xc50.sn)={vdd-0.077}
.ic v(xm.xcol0.xc51.sn)={vdd-0.077}
.ic v(xm.xcol1.xc51.sn)={vdd-0.077}
.ic v(xm.xcol2.xc51.sn)={vdd-0.077}
.ic v(xm.xcol3.xc51.sn)={vdd-0.077}
.ic v(xm.xcol4.xc51.sn)={vdd-0.077}
.ic v(xm.xcol5.xc51.sn)={vdd-0.077}
.ic v(xm.xcol6.xc51.sn)={vdd-0.077}
.ic v(xm.xcol7.xc51.sn)={vdd-0.077}
.ic v(xm.xcol8.xc51.sn)={vdd-0.077}
.ic v(xm.xcol9.xc51.sn)={vdd-0.077}
.ic v(xm.xcol10.xc51.sn)={vdd-0.077}
.ic v(xm.xcol11.xc51.sn)={vdd-0.077}
.ic v(xm.xcol12.xc51.sn)={vdd-0.077}
.ic v(xm.xcol13.xc51.sn)={vdd-0.077}
.ic v(xm.xcol14.xc51.sn)={vdd-0.077}
.ic v(xm.xcol15.xc51.sn)={vdd-0.077}
.ic v(xm.xcol0.xc52.sn)={vdd-0.077}
.ic v(xm.xcol1.xc52.sn)={vdd-0.077}
.ic v(xm.xcol2.xc52.sn)={vdd-0.077}
.ic v(xm.xcol3.xc52.sn)={vdd-0.077}
.ic v(xm.xcol4.xc52.sn)={vdd-0.077}
.ic v(xm.xcol5.xc52.sn)={vdd-0.077}
.ic v(xm.xcol6.xc52.sn)={vdd-0.077}
.ic v(xm.xcol7.xc52.sn)={vdd-0.077}
.ic v(xm.xcol8.xc52.sn)={vdd-0.077}
.ic v(xm.xcol9.xc52.sn)={vdd-0.077}
.ic v(xm.xcol10.xc52.sn)={vdd-0.077}
.ic v(xm.xcol11.xc52.sn)={vdd-0.077}
.ic v(xm.xcol12.xc52.sn)={vdd-0.077}
.ic v(xm.xcol13.xc52.sn)={vdd-0.077}
.ic v(xm.xcol14.xc52.sn)={vdd-0.077}
.ic v(xm.xcol15.xc52.sn)={vdd-0.077}
.ic v(xm.xcol0.xc53.sn)={vdd-0.077}
.ic v(xm.xcol1.xc53.sn)={vdd-0.077}
.ic v(xm.xcol2.xc53.sn)={vdd-0.077}
.ic v(xm.xcol3.xc53.sn)={vdd-0.077}
.ic v(xm.xcol4.xc53.sn)={vdd-0.077}
.ic v(xm.xcol5.xc53.sn)={vdd-0.077}
.ic v(xm.xcol6.xc53.sn)={vdd-0.077}
.ic v(xm.xcol7.xc53.sn)={vdd-0.077}
.ic v(xm.xcol8.xc53.sn)={vdd-0.077}
.ic v(xm.xcol9.xc53.sn)={vdd-0.077}
.ic v(xm.xcol10.xc53.sn)={vdd-0.077}
.ic v(xm.xcol11.xc53.sn)={vdd-0.077}
.ic v(xm.xcol12.xc53.sn)={vdd-0.077}
.ic v(xm.xcol13.xc53.sn)={vdd-0.077}
.ic v(xm.xcol14.xc53.sn)={vdd-0.077}
.ic v(xm.xcol15.xc53.sn)={vdd-0.077}
.ic v(xm.xcol0.xc54.sn)={vdd-0.077}
.ic v(xm.xcol1.xc54.sn)={vdd-0.077}
.ic v(xm.xcol2.xc54.sn)={vdd-0.077}
.ic v(xm.xcol3.xc54.sn)={vdd-0.077}
.ic v(xm.xcol4.xc54.sn)={vdd-0.077}
.ic v(xm.xcol5.xc54.sn)={vdd-0.077}
.ic v(xm.xcol6.xc54.sn)={vdd-0.077}
.ic v(xm.xcol7.xc54.sn)={vdd-0.077}
.ic v(xm.xcol8.xc54.sn)={vdd-0.077}
.ic v(xm.xcol9.xc54.sn)={vdd-0.077}
.ic v(xm.xcol10.xc54.sn)={vdd-0.077}
.ic v(xm.xcol11.xc54.sn)={vdd-0.077}
.ic v(xm.xcol12.xc54.sn)={vdd-0.077}
.ic v(xm.xcol13.xc54.sn)={vdd-0.077}
.ic v(xm.xcol14.xc54.sn)={vdd-0.077}
.ic v(xm.xcol15.xc54.sn)={vdd-0.077}
.ic v(xm.xcol0.xc55.sn)={vdd-0.077}
.ic v(xm.xcol1.xc55.sn)={vdd-0.077}
.ic v(xm.xcol2.xc55.sn)={vdd-0.077}
.ic v(xm.xcol3.xc55.sn)={vdd-0.077}
.ic v(xm.xcol4.xc55.sn)={vdd-0.077}
.ic v(xm.xcol5.xc55.sn)={vdd-0.077}
.ic v(xm.xcol6.xc55.sn)={vdd-0.077}
.ic v(xm.xcol7.xc55.sn)={vdd-0.077}
.ic v(xm.xcol8.xc55.sn)={vdd-0.077}
.ic v(xm.xcol9.xc55.sn)={vdd-0.077}
.ic v(xm.xcol10.xc55.sn)={vdd-0.077}
.ic v(xm.xcol11.xc55.sn)={vdd-0.077}
.ic v(xm.xcol12.xc55.sn)={vdd-0.077}
.ic v(xm.xcol13.xc55.sn)={vdd-0.077}
.ic v(xm.xcol14.xc55.sn)={vdd-0.077}
.ic v(xm.xcol15.xc55.sn)={vdd-0.077}
.ic v(xm.xcol0.xc56.sn)={vdd-0.077}
.ic v(xm.xcol1.xc56.sn)={vdd-0.077}
.ic v(xm.xcol2.xc56.sn)={vdd-0.077}
.ic v(xm.xcol3.xc56.sn)={vdd-0.077}
.ic v(xm.xcol4.xc56.sn)={vdd-0.077}
.ic v(xm.xcol5.xc56.sn)={vdd-0.077}
.ic v(xm.xcol6.xc56.sn)={vdd-0.077}
.ic v(xm.xcol7.xc56.sn)={vdd-0.077}
.ic v(xm.xcol8.xc56.sn)={vdd-0.077}
.ic v(xm.xcol9.xc56.sn)={vdd-0.077}
.ic v(xm.xcol10.xc56.sn)={vdd-0.077}
.ic v(xm.xcol11.xc56.sn)={vdd-0.077}
.ic v(xm.xcol12.xc56.sn)={vdd-0.077}
.ic v(xm.xcol13.xc56.sn)={vdd-0.077}
.ic v(xm.xcol14.xc56.sn)={vdd-0.077}
.ic v(xm.xcol15.xc56.sn)={vdd-0.077}
.ic v(xm.xcol0.xc57.sn)={vdd-0.077}
.ic v(xm.xcol1.xc57.sn)={vdd-0.077}
.ic v(xm.xcol2.xc57.sn)={vdd-0.077}
.ic v(xm.xcol3.xc57.sn)={vdd-0.077}
.ic v(xm.xcol4.xc57.sn)={vdd-0.077}
.ic v(xm.xcol5.xc57.sn)={vdd-0.077}
.ic v(xm.xcol6.xc57.sn)={vdd-0.077}
.ic v(xm.xcol7.xc57.sn)={vdd-0.077}
.ic v(xm.xcol8.xc57.sn)={vdd-0.077}
.ic v(xm.xcol9.xc57.sn)={vdd-0.077}
.ic v(xm.xcol10.xc57.sn)={vdd-0.077}
.ic v(xm.xcol11.xc57.sn)={vdd-0.077}
.ic v(xm.xcol12.xc57.sn)={vdd-0.077}
.ic v(xm.xcol13.xc57.sn)={vdd-0.077}
.ic v(xm.xcol14.xc57.sn)={vdd-0.077}
.ic v(xm.xcol15.xc57.sn)={vdd-0.077}
.ic v(xm.xcol0.xc58.sn)={vdd-0.077}
.ic v(xm.xcol1.xc58.sn)={vdd-0.077}
.ic v(xm.xcol2.xc58.sn)={vdd-0.077}
.ic v(xm.xcol3.xc58.sn)={vdd-0.077}
.ic v(xm.xcol4.xc58.sn)={vdd-0.077}
.ic v(xm.xcol5.xc58.sn)={vdd-0.077}
.ic v(xm.xcol6.xc58.sn)={vdd-0.077}
.ic v(xm.xcol7.xc58.sn)={vdd-0.077}
.ic v(xm.xcol8.xc58.sn)={vdd-0.077}
.ic v(xm.xcol9.xc58.sn)={vdd-0.077}
.ic v(xm.xcol10.xc58.sn)={vdd-0.077}
.ic v(xm.xcol11.xc58.sn)={vdd-0.077}
.ic v(xm.xcol12.xc58.sn)={vdd-0.077}
.ic v(xm.xcol13.xc58.sn)={vdd-0.077}
.ic v(xm.xcol14.xc58.sn)={vdd-0.077}
.ic v(xm.xcol15.xc58.sn)={vdd-0.077}
.ic v(xm.xcol0.xc59.sn)={vdd-0.077}
.ic v(xm.xcol1.xc59.sn)={vdd-0.077}
.ic v(xm.xcol2.xc59.sn)={vdd-0.077}
.ic v(xm.xcol3.xc59.sn)={vdd-0.077}
.ic v(xm.xcol4.xc59.sn)={vdd-0.077}
.ic v(xm.xcol5.xc59.sn)={vdd-0.077}
.ic v(xm.xcol6.xc59.sn)={vdd-0.077}
.ic v(xm.xcol7.xc59.sn)={vdd-0.077}
.ic v(xm.xcol8.xc59.sn)={vdd-0.077}
.ic v(xm.xcol9.xc59.sn)={vdd-0.077}
.ic v(xm.xcol10.xc59.sn)={vdd-0.077}
.ic v(xm.xcol11.xc59.sn)={vdd-0.077}
.ic v(xm.xcol12.xc59.sn)={vdd-0.077}
.ic v(xm.xcol13.xc59.sn)={vdd-0.077}
.ic v(xm.xcol14.xc59.sn)={vdd-0.077}
.ic v(xm.xcol15.xc59.sn)={vdd-0.077}
.ic v(xm.xcol0.xc60.sn)={vdd-0.077}
.ic v(xm.xcol1.xc60.sn)={vdd-0.077}
.ic v(xm.xcol2.xc60.sn)={vdd-0.077}
.ic v(xm.xcol3.xc60.sn)={vdd-0.077}
.ic v(xm.xcol4.xc60.sn)={vdd-0.077}
.ic v(xm.xcol5.xc60.sn)={vdd-0.077}
.ic v(xm.xcol6.xc60.sn)={vdd-0.077}
.ic v(xm.xcol7.xc60.sn)={vdd-0.077}
.ic v(xm.xcol8.xc60.sn)={vdd-0.077}
.ic v(xm.xcol9.xc60.sn)={vdd-0.077}
.ic v(xm.xcol10.xc60.sn)={vdd-0.077}
.ic v(xm.xcol11.xc60.sn)={vdd-0.077}
.ic v(xm.xcol12.xc60.sn)={vdd-0.077}
.ic v(xm.xcol13.xc60.sn)={vdd-0.077}
.ic v(xm.xcol14.xc60.sn)={vdd-0.077}
.ic v(xm.xcol15.xc60.sn)={vdd-0.077}
.ic v(xm.xcol0.xc61.sn)={vdd-0.077}
.ic v(xm.xcol1.xc61.sn)={vdd-0.077}
.ic v(xm.xcol2.xc61.sn)={vdd-0.077}
.ic v(xm.xcol3.xc61.sn)={vdd-0.077}
.ic v(xm.xcol4.xc61.sn)={vdd-0.077}
.ic v(xm.xcol5.xc61.sn)={vdd-0.077}
.ic v(xm.xcol6.xc61.sn)={vdd-0.077}
.ic v(xm.xcol7.xc61.sn)={vdd-0.077}
.ic v(xm.xcol8.xc61.sn)={vdd-0.077}
.ic v(xm.xcol9.xc61.sn)={vdd-0.077}
.ic v(xm.xcol10.xc61.sn)={vdd-0.077}
.ic v(xm.xcol11.xc61.sn)={vdd-0.077}
.ic v(xm.xcol12.xc61.sn)={vdd-0.077}
.ic v(xm.xcol13.xc61.sn)={vdd-0.077}
.ic v(xm.xcol14.xc61.sn)={vdd-0.077}
.ic v(xm.xcol15.xc61.sn)={vdd-0.077}
.ic v(xm.xcol0.xc62.sn)={vdd-0.077}
.ic v(xm.xcol1.xc62.sn)={vdd-0.077}
.ic v(xm.xcol2.xc62.sn)={vdd-0.077}
.ic v(xm.xcol3.xc62.sn)={vdd-0.077}
.ic v(xm.xcol4.xc62.sn)={vdd-0.077}
.ic v(xm.xcol5.xc62.sn)={vdd-0.077}
.ic v(xm.xcol6.xc62.sn)={vdd-0.077}
.ic v(xm.xcol7.xc62.sn)={vdd-0.077}
.ic v(xm.xcol8.xc62.sn)={vdd-0.077}
.ic v(xm.xcol9.xc62.sn)={vdd-0.077}
.ic v(xm.xcol10.xc62.sn)={vdd-0.077}
.ic v(xm.xcol11.xc62.sn)={vdd-0.077}
.ic v(xm.xcol12.xc62.sn)={vdd-0.077}
.ic v(xm.xcol13.xc62.sn)={vdd-0.077}
.ic v(xm.xcol14.xc62.sn)={vdd-0.077}
.ic v(xm.xcol15.xc62.sn)={vdd-0.077}
.ic v(xm.xcol0.xc63.sn)=-0.095
.ic v(xm.xcol1.xc63.sn)={vdd-0.077}
.ic v(xm.xcol2.xc63.sn)=-0.095
.ic v(xm.xcol3.xc63.sn)={vdd-0.077}
.ic v(xm.xcol4.xc63.sn)=-0.095
.ic v(xm.xcol5.xc63.sn)={vdd-0.077}
.ic v(xm.xcol6.xc63.sn)=-0.095
.ic v(xm.xcol7.xc63.sn)={vdd-0.077}
.ic v(xm.xcol8.xc63.sn)=-0.095
.ic v(xm.xcol9.xc63.sn)={vdd-0.077}
.ic v(xm.xcol10.xc63.sn)=-0.095
.ic v(xm.xcol11.xc63.sn)={vdd-0.077}
.ic v(xm.xcol12.xc63.sn)=-0.095
.ic v(xm.xcol13.xc63.sn)={vdd-0.077}
.ic v(xm.xcol14.xc63.sn)=-0.095
.ic v(xm.xcol15.xc63.sn)={vdd-0.077}

.control
set num_threads=1
option method=gear
save v(vdd) v(vwl) i(vdd) i(vwl) i(vdecoder) i(vbitlines) i(vlatches) i(vcontrol) i(vreplica) v(xm.pre_n) v(xm.rbl0) v(xm.rbl1) v(xm.rbl2) v(xm.rbl3) v(xm.rbl4) v(xm.rbl5) v(xm.rbl6) v(xm.rbl7) v(xm.rbl8) v(xm.rbl9) v(xm.rbl10) v(xm.rbl11) v(xm.rbl12) v(xm.rbl13) v(xm.rbl14) v(xm.rbl15)
tran 5p 35.0000n 0 0.5000n
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level/2
let tenth = vdd_level/10
meas tran vwl_level find v(vwl) at=1n
compose window_from values 1e-08 2.5e-08
compose window_to values 2e-08 3.5e-08

* integ, because avg drops the last step of a window that ends the transient
let k = 0
foreach data ones checker
  let from = window_from[k]
  let to = window_to[k]
  let q_vdd = -1
  let q_vwl = -1
  meas tran q_vdd integ i(vdd) from=$&from to=$&to
  meas tran q_vwl integ i(vwl) from=$&from to=$&to
  let p_mw = -(q_vdd * vdd_level + q_vwl * vwl_level) / (to - from) * 1000
  echo "power_reads $data $&p_mw"
  let q_block = 1
  meas tran q_block integ i(vdecoder) from=$&from to=$&to
  let p_mw = (q_block * vdd_level - q_vwl * vwl_level) / (to - from) * 1000
  echo "power_block $data decoder $&p_mw"
  foreach block bitlines latches control replica
    let q_block = 1
    meas tran q_block integ i(v$block) from=$&from to=$&to
    let p_mw = q_block * vdd_level / (to - from) * 1000
    echo "power_block $data $block $&p_mw"
  end
  let k = k + 1
end
echo "power_period_ns 5"
echo "power_vdd_v $&vdd_level"

* RBL as precharge starts after each read
compose read_at values 1e-08 1.5e-08 2.5e-08 3e-08
let pre_on = vdd_level - tenth
let k = 0
foreach data ones checker
  let swing = 0
  repeat 2
    let t = read_at[k]
    foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let rbl = 1000
      meas tran rbl find v(xm.rbl$bit) when v(xm.pre_n)=$&pre_on fall=1 td=$&t
      let swing = swing + vdd_level - rbl
    end
    let k = k + 1
  end
  let swing = swing / 2
  echo "rbl_swing $data $&swing"
end
rusage all
.endc
.end
