* Semkeep64 bank_window bench: lowest and highest VREF at which a replica-level 1 and a 0 read
* Written by benches/make_bank_decks.py; edit the script, not this file.

.include ../cells/semkeep_cell.sp
.include ../cells/semkeep_rowdec.sp
.include ../cells/semkeep_sense.sp
.include ../cells/semkeep64_column.sp
.include ../cells/semkeep64_rowdec.sp
.include ../cells/semkeep64_replica.sp
.include ../cells/semkeep64_timing.sp
.include ../cells/semkeep64_ctrl.sp
.include ../cells/semkeep64_macro_trim.sp

* supplies; the input buffers and Q loads have their own
vdd vdd 0 {vdd}
vwl vwl 0 {vwl}
vbench vdd_bench 0 {vdd}

* reference: the nominal VDD - 250 mV, plus a step that the search sets, behind about 1 kOhm
vref_base vref_base 0 {vdd-0.25}
vref_step vref_src vref_base pulse(0 0 1 0.1n 0.1n 1 2)
xrref vref_src vref 0 rppd w=0.5u l=1.8u

* search: at most window_steps coarse steps a side, from 100 mV in 50 mV steps. CI takes
* one, the specification's 100 mV; a search to the edges takes up to 7 (--at window_steps=7).
.param window_steps = 1
.csparam window_steps = {window_steps}

* level of the weakest stored 1, taken from the replica's own divider before the transient
.param replica_level = {0.85*vdd}

* clock and inputs, each through a kit buffer; inputs move as CLK falls
vclk clk_src 0 pwl(0.0000n 0 2.0000n 0 2.1000n {vdd} 4.5000n {vdd} 4.6000n 0 7.0000n 0 7.1000n {vdd} 9.5000n {vdd} 9.6000n 0 12.0000n 0 12.1000n {vdd} 14.5000n {vdd} 14.6000n 0 17.0000n 0 17.1000n {vdd} 19.5000n {vdd} 19.6000n 0 22.0000n 0 22.1000n {vdd} 24.5000n {vdd} 24.6000n 0 27.0000n 0 27.1000n {vdd} 29.5000n {vdd} 29.6000n 0 32.0000n 0 32.1000n {vdd} 34.5000n {vdd} 34.6000n 0 37.0000n 0 37.1000n {vdd} 39.5000n {vdd} 39.6000n 0 42.0000n 0 42.1000n {vdd} 44.5000n {vdd} 44.6000n 0 47.0000n 0 47.1000n {vdd} 49.5000n {vdd} 49.6000n 0 52.0000n 0 52.1000n {vdd} 54.5000n {vdd} 54.6000n 0 57.0000n 0 57.1000n {vdd} 59.5000n {vdd} 59.6000n 0 62.0000n 0 62.1000n {vdd} 64.5000n {vdd} 64.6000n 0 67.0000n 0 67.1000n {vdd} 69.5000n {vdd} 69.6000n 0 72.0000n 0 72.1000n {vdd} 74.5000n {vdd} 74.6000n 0 77.0000n 0 77.1000n {vdd} 79.5000n {vdd} 79.6000n 0 82.0000n 0 82.1000n {vdd} 84.5000n {vdd} 84.6000n 0 87.0000n 0 87.1000n {vdd} 89.5000n {vdd} 89.6000n 0 92.0000n 0 92.1000n {vdd} 94.5000n {vdd} 94.6000n 0 97.0000n 0 97.1000n {vdd} 99.5000n {vdd} 99.6000n 0 102.0000n 0 102.1000n {vdd} 104.5000n {vdd} 104.6000n 0 107.0000n 0 107.1000n {vdd} 109.5000n {vdd} 109.6000n 0 112.0000n 0 112.1000n {vdd} 114.5000n {vdd} 114.6000n 0 117.0000n 0 117.1000n {vdd} 119.5000n {vdd} 119.6000n 0 122.0000n 0 122.1000n {vdd} 124.5000n {vdd} 124.6000n 0 127.0000n 0 127.1000n {vdd} 129.5000n {vdd} 129.6000n 0 132.0000n 0 132.1000n {vdd} 134.5000n {vdd} 134.6000n 0 137.0000n 0 137.1000n {vdd} 139.5000n {vdd} 139.6000n 0 142.0000n 0 142.1000n {vdd} 144.5000n {vdd} 144.6000n 0 147.0000n 0 147.1000n {vdd} 149.5000n {vdd} 149.6000n 0 152.0000n 0 152.1000n {vdd} 154.5000n {vdd} 154.6000n 0 157.0000n 0 157.1000n {vdd} 159.5000n {vdd} 159.6000n 0)
xbclk clk clk_src vdd_bench 0 sg13g2_buf_2
vre re_src 0 pwl(0.0000n {vdd})
xbre re re_src vdd_bench 0 sg13g2_buf_1
vwe we_src 0 pwl(0.0000n 0)
xbwe we we_src vdd_bench 0 sg13g2_buf_1
va0 a0_src 0 pwl(0.0000n {vdd} 4.5000n {vdd} 4.6000n 0 9.5000n 0 9.6000n {vdd} 14.5000n {vdd} 14.6000n 0 19.5000n 0 19.6000n {vdd} 24.5000n {vdd} 24.6000n 0 29.5000n 0 29.6000n {vdd} 34.5000n {vdd} 34.6000n 0 39.5000n 0 39.6000n {vdd} 44.5000n {vdd} 44.6000n 0 49.5000n 0 49.6000n {vdd} 54.5000n {vdd} 54.6000n 0 59.5000n 0 59.6000n {vdd} 64.5000n {vdd} 64.6000n 0 69.5000n 0 69.6000n {vdd} 74.5000n {vdd} 74.6000n 0 79.5000n 0 79.6000n {vdd} 84.5000n {vdd} 84.6000n 0 89.5000n 0 89.6000n {vdd} 94.5000n {vdd} 94.6000n 0 99.5000n 0 99.6000n {vdd} 104.5000n {vdd} 104.6000n 0 109.5000n 0 109.6000n {vdd} 114.5000n {vdd} 114.6000n 0 119.5000n 0 119.6000n {vdd} 124.5000n {vdd} 124.6000n 0 129.5000n 0 129.6000n {vdd} 134.5000n {vdd} 134.6000n 0 139.5000n 0 139.6000n {vdd} 144.5000n {vdd} 144.6000n 0 149.5000n 0 149.6000n {vdd} 154.5000n {vdd} 154.6000n 0)
xba0 a0 a0_src vdd_bench 0 sg13g2_buf_1
va1 a1_src 0 pwl(0.0000n 0 4.5000n 0 4.6000n {vdd} 9.5000n {vdd} 9.6000n 0 14.5000n 0 14.6000n {vdd} 19.5000n {vdd} 19.6000n 0 24.5000n 0 24.6000n {vdd} 29.5000n {vdd} 29.6000n 0 34.5000n 0 34.6000n {vdd} 39.5000n {vdd} 39.6000n 0 44.5000n 0 44.6000n {vdd} 49.5000n {vdd} 49.6000n 0 54.5000n 0 54.6000n {vdd} 59.5000n {vdd} 59.6000n 0 64.5000n 0 64.6000n {vdd} 69.5000n {vdd} 69.6000n 0 74.5000n 0 74.6000n {vdd} 79.5000n {vdd} 79.6000n 0 84.5000n 0 84.6000n {vdd} 89.5000n {vdd} 89.6000n 0 94.5000n 0 94.6000n {vdd} 99.5000n {vdd} 99.6000n 0 104.5000n 0 104.6000n {vdd} 109.5000n {vdd} 109.6000n 0 114.5000n 0 114.6000n {vdd} 119.5000n {vdd} 119.6000n 0 124.5000n 0 124.6000n {vdd} 129.5000n {vdd} 129.6000n 0 134.5000n 0 134.6000n {vdd} 139.5000n {vdd} 139.6000n 0 144.5000n 0 144.6000n {vdd} 149.5000n {vdd} 149.6000n 0 154.5000n 0 154.6000n {vdd})
xba1 a1 a1_src vdd_bench 0 sg13g2_buf_1
va2 a2_src 0 pwl(0.0000n {vdd} 4.5000n {vdd} 4.6000n 0 9.5000n 0 9.6000n {vdd} 14.5000n {vdd} 14.6000n 0 19.5000n 0 19.6000n {vdd} 24.5000n {vdd} 24.6000n 0 29.5000n 0 29.6000n {vdd} 34.5000n {vdd} 34.6000n 0 39.5000n 0 39.6000n {vdd} 44.5000n {vdd} 44.6000n 0 49.5000n 0 49.6000n {vdd} 54.5000n {vdd} 54.6000n 0 59.5000n 0 59.6000n {vdd} 64.5000n {vdd} 64.6000n 0 69.5000n 0 69.6000n {vdd} 74.5000n {vdd} 74.6000n 0 79.5000n 0 79.6000n {vdd} 84.5000n {vdd} 84.6000n 0 89.5000n 0 89.6000n {vdd} 94.5000n {vdd} 94.6000n 0 99.5000n 0 99.6000n {vdd} 104.5000n {vdd} 104.6000n 0 109.5000n 0 109.6000n {vdd} 114.5000n {vdd} 114.6000n 0 119.5000n 0 119.6000n {vdd} 124.5000n {vdd} 124.6000n 0 129.5000n 0 129.6000n {vdd} 134.5000n {vdd} 134.6000n 0 139.5000n 0 139.6000n {vdd} 144.5000n {vdd} 144.6000n 0 149.5000n 0 149.6000n {vdd} 154.5000n {vdd} 154.6000n 0)
xba2 a2 a2_src vdd_bench 0 sg13g2_buf_1
va3 a3_src 0 pwl(0.0000n 0 4.5000n 0 4.6000n {vdd} 9.5000n {vdd} 9.6000n 0 14.5000n 0 14.6000n {vdd} 19.5000n {vdd} 19.6000n 0 24.5000n 0 24.6000n {vdd} 29.5000n {vdd} 29.6000n 0 34.5000n 0 34.6000n {vdd} 39.5000n {vdd} 39.6000n 0 44.5000n 0 44.6000n {vdd} 49.5000n {vdd} 49.6000n 0 54.5000n 0 54.6000n {vdd} 59.5000n {vdd} 59.6000n 0 64.5000n 0 64.6000n {vdd} 69.5000n {vdd} 69.6000n 0 74.5000n 0 74.6000n {vdd} 79.5000n {vdd} 79.6000n 0 84.5000n 0 84.6000n {vdd} 89.5000n {vdd} 89.6000n 0 94.5000n 0 94.6000n {vdd} 99.5000n {vdd} 99.6000n 0 104.5000n 0 104.6000n {vdd} 109.5000n {vdd} 109.6000n 0 114.5000n 0 114.6000n {vdd} 119.5000n {vdd} 119.6000n 0 124.5000n 0 124.6000n {vdd} 129.5000n {vdd} 129.6000n 0 134.5000n 0 134.6000n {vdd} 139.5000n {vdd} 139.6000n 0 144.5000n 0 144.6000n {vdd} 149.5000n {vdd} 149.6000n 0 154.5000n 0 154.6000n {vdd})
xba3 a3 a3_src vdd_bench 0 sg13g2_buf_1
va4 a4_src 0 pwl(0.0000n {vdd} 4.5000n {vdd} 4.6000n 0 9.5000n 0 9.6000n {vdd} 14.5000n {vdd} 14.6000n 0 19.5000n 0 19.6000n {vdd} 24.5000n {vdd} 24.6000n 0 29.5000n 0 29.6000n {vdd} 34.5000n {vdd} 34.6000n 0 39.5000n 0 39.6000n {vdd} 44.5000n {vdd} 44.6000n 0 49.5000n 0 49.6000n {vdd} 54.5000n {vdd} 54.6000n 0 59.5000n 0 59.6000n {vdd} 64.5000n {vdd} 64.6000n 0 69.5000n 0 69.6000n {vdd} 74.5000n {vdd} 74.6000n 0 79.5000n 0 79.6000n {vdd} 84.5000n {vdd} 84.6000n 0 89.5000n 0 89.6000n {vdd} 94.5000n {vdd} 94.6000n 0 99.5000n 0 99.6000n {vdd} 104.5000n {vdd} 104.6000n 0 109.5000n 0 109.6000n {vdd} 114.5000n {vdd} 114.6000n 0 119.5000n 0 119.6000n {vdd} 124.5000n {vdd} 124.6000n 0 129.5000n 0 129.6000n {vdd} 134.5000n {vdd} 134.6000n 0 139.5000n 0 139.6000n {vdd} 144.5000n {vdd} 144.6000n 0 149.5000n 0 149.6000n {vdd} 154.5000n {vdd} 154.6000n 0)
xba4 a4 a4_src vdd_bench 0 sg13g2_buf_1
va5 a5_src 0 pwl(0.0000n 0 4.5000n 0 4.6000n {vdd} 9.5000n {vdd} 9.6000n 0 14.5000n 0 14.6000n {vdd} 19.5000n {vdd} 19.6000n 0 24.5000n 0 24.6000n {vdd} 29.5000n {vdd} 29.6000n 0 34.5000n 0 34.6000n {vdd} 39.5000n {vdd} 39.6000n 0 44.5000n 0 44.6000n {vdd} 49.5000n {vdd} 49.6000n 0 54.5000n 0 54.6000n {vdd} 59.5000n {vdd} 59.6000n 0 64.5000n 0 64.6000n {vdd} 69.5000n {vdd} 69.6000n 0 74.5000n 0 74.6000n {vdd} 79.5000n {vdd} 79.6000n 0 84.5000n 0 84.6000n {vdd} 89.5000n {vdd} 89.6000n 0 94.5000n 0 94.6000n {vdd} 99.5000n {vdd} 99.6000n 0 104.5000n 0 104.6000n {vdd} 109.5000n {vdd} 109.6000n 0 114.5000n 0 114.6000n {vdd} 119.5000n {vdd} 119.6000n 0 124.5000n 0 124.6000n {vdd} 129.5000n {vdd} 129.6000n 0 134.5000n 0 134.6000n {vdd} 139.5000n {vdd} 139.6000n 0 144.5000n 0 144.6000n {vdd} 149.5000n {vdd} 149.6000n 0 154.5000n 0 154.6000n {vdd})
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
xm clk re we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vwl 0 semkeep64_macro_trim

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

* rows 21 and 42 hold checkerboard and its inverse with their 1s at the replica's level, and
* the other rows of the two whole columns hold checkerboard
.ic v(xm.xcol0.xc21.sn)=0
.ic v(xm.xcol1.xc21.sn)={replica_level}
.ic v(xm.xcol2.xc21.sn)=0
.ic v(xm.xcol3.xc21.sn)={replica_level}
.ic v(xm.xcol4.xc21.sn)=0
.ic v(xm.xcol5.xc21.sn)={replica_level}
.ic v(xm.xcol6.xc21.sn)=0
.ic v(xm.xcol7.xc21.sn)={replica_level}
.ic v(xm.xcol8.xc21.sn)=0
.ic v(xm.xcol9.xc21.sn)={replica_level}
.ic v(xm.xcol10.xc21.sn)=0
.ic v(xm.xcol11.xc21.sn)={replica_level}
.ic v(xm.xcol12.xc21.sn)=0
.ic v(xm.xcol13.xc21.sn)={replica_level}
.ic v(xm.xcol14.xc21.sn)=0
.ic v(xm.xcol15.xc21.sn)={replica_level}
.ic v(xm.xcol0.xc42.sn)={replica_level}
.ic v(xm.xcol1.xc42.sn)=0
.ic v(xm.xcol2.xc42.sn)={replica_level}
.ic v(xm.xcol3.xc42.sn)=0
.ic v(xm.xcol4.xc42.sn)={replica_level}
.ic v(xm.xcol5.xc42.sn)=0
.ic v(xm.xcol6.xc42.sn)={replica_level}
.ic v(xm.xcol7.xc42.sn)=0
.ic v(xm.xcol8.xc42.sn)={replica_level}
.ic v(xm.xcol9.xc42.sn)=0
.ic v(xm.xcol10.xc42.sn)={replica_level}
.ic v(xm.xcol11.xc42.sn)=0
.ic v(xm.xcol12.xc42.sn)={replica_level}
.ic v(xm.xcol13.xc42.sn)=0
.ic v(xm.xcol14.xc42.sn)={replica_level}
.ic v(xm.xcol15.xc42.sn)=0
.ic v(xm.xcol0.xc0.sn)={vdd}
.ic v(xm.xcol1.xc0.sn)=0
.ic v(xm.xcol0.xc1.sn)=0
.ic v(xm.xcol1.xc1.sn)={vdd}
.ic v(xm.xcol0.xc2.sn)={vdd}
.ic v(xm.xcol1.xc2.sn)=0
.ic v(xm.xcol0.xc3.sn)=0
.ic v(xm.xcol1.xc3.sn)={vdd}
.ic v(xm.xcol0.xc4.sn)={vdd}
.ic v(xm.xcol1.xc4.sn)=0
.ic v(xm.xcol0.xc5.sn)=0
.ic v(xm.xcol1.xc5.sn)={vdd}
.ic v(xm.xcol0.xc6.sn)={vdd}
.ic v(xm.xcol1.xc6.sn)=0
.ic v(xm.xcol0.xc7.sn)=0
.ic v(xm.xcol1.xc7.sn)={vdd}
.ic v(xm.xcol0.xc8.sn)={vdd}
.ic v(xm.xcol1.xc8.sn)=0
.ic v(xm.xcol0.xc9.sn)=0
.ic v(xm.xcol1.xc9.sn)={vdd}
.ic v(xm.xcol0.xc10.sn)={vdd}
.ic v(xm.xcol1.xc10.sn)=0
.ic v(xm.xcol0.xc11.sn)=0
.ic v(xm.xcol1.xc11.sn)={vdd}
.ic v(xm.xcol0.xc12.sn)={vdd}
.ic v(xm.xcol1.xc12.sn)=0
.ic v(xm.xcol0.xc13.sn)=0
.ic v(xm.xcol1.xc13.sn)={vdd}
.ic v(xm.xcol0.xc14.sn)={vdd}
.ic v(xm.xcol1.xc14.sn)=0
.ic v(xm.xcol0.xc15.sn)=0
.ic v(xm.xcol1.xc15.sn)={vdd}
.ic v(xm.xcol0.xc16.sn)={vdd}
.ic v(xm.xcol1.xc16.sn)=0
.ic v(xm.xcol0.xc17.sn)=0
.ic v(xm.xcol1.xc17.sn)={vdd}
.ic v(xm.xcol0.xc18.sn)={vdd}
.ic v(xm.xcol1.xc18.sn)=0
.ic v(xm.xcol0.xc19.sn)=0
.ic v(xm.xcol1.xc19.sn)={vdd}
.ic v(xm.xcol0.xc20.sn)={vdd}
.ic v(xm.xcol1.xc20.sn)=0
.ic v(xm.xcol0.xc22.sn)={vdd}
.ic v(xm.xcol1.xc22.sn)=0
.ic v(xm.xcol0.xc23.sn)=0
.ic v(xm.xcol1.xc23.sn)={vdd}
.ic v(xm.xcol0.xc24.sn)={vdd}
.ic v(xm.xcol1.xc24.sn)=0
.ic v(xm.xcol0.xc25.sn)=0
.ic v(xm.xcol1.xc25.sn)={vdd}
.ic v(xm.xcol0.xc26.sn)={vdd}
.ic v(xm.xcol1.xc26.sn)=0
.ic v(xm.xcol0.xc27.sn)=0
.ic v(xm.xcol1.xc27.sn)={vdd}
.ic v(xm.xcol0.xc28.sn)={vdd}
.ic v(xm.xcol1.xc28.sn)=0
.ic v(xm.xcol0.xc29.sn)=0
.ic v(xm.xcol1.xc29.sn)={vdd}
.ic v(xm.xcol0.xc30.sn)={vdd}
.ic v(xm.xcol1.xc30.sn)=0
.ic v(xm.xcol0.xc31.sn)=0
.ic v(xm.xcol1.xc31.sn)={vdd}
.ic v(xm.xcol0.xc32.sn)={vdd}
.ic v(xm.xcol1.xc32.sn)=0
.ic v(xm.xcol0.xc33.sn)=0
.ic v(xm.xcol1.xc33.sn)={vdd}
.ic v(xm.xcol0.xc34.sn)={vdd}
.ic v(xm.xcol1.xc34.sn)=0
.ic v(xm.xcol0.xc35.sn)=0
.ic v(xm.xcol1.xc35.sn)={vdd}
.ic v(xm.xcol0.xc36.sn)={vdd}
.ic v(xm.xcol1.xc36.sn)=0
.ic v(xm.xcol0.xc37.sn)=0
.ic v(xm.xcol1.xc37.sn)={vdd}
.ic v(xm.xcol0.xc38.sn)={vdd}
.ic v(xm.xcol1.xc38.sn)=0
.ic v(xm.xcol0.xc39.sn)=0
.ic v(xm.xcol1.xc39.sn)={vdd}
.ic v(xm.xcol0.xc40.sn)={vdd}
.ic v(xm.xcol1.xc40.sn)=0
.ic v(xm.xcol0.xc41.sn)=0
.ic v(xm.xcol1.xc41.sn)={vdd}
.ic v(xm.xcol0.xc43.sn)=0
.ic v(xm.xcol1.xc43.sn)={vdd}
.ic v(xm.xcol0.xc44.sn)={vdd}
.ic v(xm.xcol1.xc44.sn)=0
.ic v(xm.xcol0.xc45.sn)=0
.ic v(xm.xcol1.xc45.sn)={vdd}
.ic v(xm.xcol0.xc46.sn)={vdd}
.ic v(xm.xcol1.xc46.sn)=0
.ic v(xm.xcol0.xc47.sn)=0
.ic v(xm.xcol1.xc47.sn)={vdd}
.ic v(xm.xcol0.xc48.sn)={vdd}
.ic v(xm.xcol1.xc48.sn)=0
.ic v(xm.xcol0.xc49.sn)=0
.ic v(xm.xcol1.xc49.sn)={vdd}
.ic v(xm.xcol0.xc50.sn)={vdd}
.ic v(xm.xcol1.xc50.sn)=0
.ic v(xm.xcol0.xc51.sn)=0
.ic v(xm.xcol1.xc51.sn)={vdd}
.ic v(xm.xcol0.xc52.sn)={vdd}
.ic v(xm.xcol1.xc52.sn)=0
.ic v(xm.xcol0.xc53.sn)=0
.ic v(xm.xcol1.xc53.sn)={vdd}
.ic v(xm.xcol0.xc54.sn)={vdd}
.ic v(xm.xcol1.xc54.sn)=0
.ic v(xm.xcol0.xc55.sn)=0
.ic v(xm.xcol1.xc55.sn)={vdd}
.ic v(xm.xcol0.xc56.sn)={vdd}
.ic v(xm.xcol1.xc56.sn)=0
.ic v(xm.xcol0.xc57.sn)=0
.ic v(xm.xcol1.xc57.sn)={vdd}
.ic v(xm.xcol0.xc58.sn)={vdd}
.ic v(xm.xcol1.xc58.sn)=0
.ic v(xm.xcol0.xc59.sn)=0
.ic v(xm.xcol1.xc59.sn)={vdd}
.ic v(xm.xcol0.xc60.sn)={vdd}
.ic v(xm.xcol1.xc60.sn)=0
.ic v(xm.xcol0.xc61.sn)=0
.ic v(xm.xcol1.xc61.sn)={vdd}
.ic v(xm.xcol0.xc62.sn)={vdd}
.ic v(xm.xcol1.xc62.sn)=0
.ic v(xm.xcol0.xc63.sn)=0
.ic v(xm.xcol1.xc63.sn)={vdd}

.control
set num_threads=1
option method=gear
save v(vdd) v(vref) v(xm.sae) v(xm.xreplica.snr) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* the replica's storage level, set on the read rows' 1s
op
let replica_level = v(xm.xreplica.snr)
echo "replica_level_v = $&replica_level"
alterparam replica_level = $&replica_level
reset
destroy all
save v(vdd) v(vref) v(xm.sae) v(xm.xreplica.snr) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* The transient pauses once each step's checked read has put its word on Q, so that the
* step can be judged and the next VREF set. delete all clears the pause, and with it the
* save list, which only the start of tran reads. The search's vectors live in the constant
* plot, where the transient can see them, because the operating point's plot is destroyed.
alter @vref_step[pulse] = [ -0.1 -0.1 1 0.1n 0.1n 1 2 ]
let tstop = 162.0000n
let tpause = 11.6000n
stop when time > $&tpause
tran 5p $&tstop 0 0.5000n
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level/2
let tenth = vdd_level/10
let vref_nominal = vdd_level - 0.25
echo "window_nominal $&vref_nominal"
let side = -1
let step = 0
let fine = 0
let offset_mv = 100
let pass_mv = 0
let low_mv = -1
let high_mv = -1
let low_bound = 0
let high_bound = 0
let vref_error = 0
let block = 0
let running = 1
let finished = 1
while running
  let tnow = time[length(time) - 1]
  if tnow lt tpause
    echo "error: the transient stopped at $&tnow s, before the end of block $&block"
    let finished = 0
  end

  * the checked read
  let vref_set = vref_nominal + side * offset_mv / 1000
  let edge = 7.0000n + block * 10.0000n
  let tsae = -1
  let vref_sae = 0
  meas tran tsae when v(xm.sae)=tenth rise=1 td=$&edge
  meas tran vref_sae find v(vref) when v(xm.sae)=tenth rise=1 td=$&edge
  let ok = (tsae gt edge) * (tsae lt edge + 5.0000n)
  let t_after = edge + 4.6000n
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let word = 21845
    let want = floor(word / 2^$bit) - 2 * floor(word / 2^($bit + 1))
    let level = half
    meas tran level find v(q$bit) at=$&t_after
    let ok = ok * ((want * (level gt half)) + ((1 - want) * (level lt half)))
    let word = 43690
    let want = floor(word / 2^$bit) - 2 * floor(word / 2^($bit + 1))
    let level = half
    meas tran level find v(q$bit) when v(xm.sae)=tenth rise=1 td=$&edge
    let ok = ok * ((want * (level gt half)) + ((1 - want) * (level lt half)))
  end
  let pass = ok * finished
  if abs(vref_sae - vref_set) gt vref_error
    let vref_error = abs(vref_sae - vref_set)
  end
  echo "window_step $&side $&offset_mv $&vref_set $&vref_sae $&pass"

  * next offset, or the other side
  let side_done = 0
  if pass
    let pass_mv = offset_mv
  end
  if fine
    let side_done = 1
  else
    if pass
      let step = step + 1
      if step ge window_steps
        let side_done = 1
        if side lt 0
          let low_bound = 1
        else
          let high_bound = 1
        end
      else
        let offset_mv = offset_mv + 50
      end
    else
      if step eq 0
        let side_done = 1
      else
        let fine = 1
        let offset_mv = pass_mv + 25
      end
    end
  end
  if side_done
    if pass_mv gt 0
      if side lt 0
        let low_mv = pass_mv
      else
        let high_mv = pass_mv
      end
    end
    if side lt 0
      let side = 1
      let step = 0
      let fine = 0
      let offset_mv = 100
      let pass_mv = 0
    else
      let running = 0
    end
  end
  if finished eq 0
    let running = 0
  end

  * next step: VREF moves as soon as this one is judged and settles through the settling read
  if running
    let vref_from = vref_set - vref_nominal
    let vref_to = side * offset_mv / 1000
    let tmove = tpause + 0.1n
    let block = block + 1
    let tpause = tpause + 10.0000n
    if tpause gt tstop
      echo "error: the search needs more steps than the deck has reads"
      let running = 0
      let finished = 0
    else
      alter @vref_step[pulse] = [ $&vref_from $&vref_to $&tmove 0.1n 0.1n 1 2 ]
      delete all
      stop when time > $&tpause
      resume
    end
  end
end

* window, from the set VREF of the outermost passing step on each side
let vref_error_mv = vref_error * 1000
echo "vref_error_mv = $&vref_error_mv"
if finished
  if low_mv gt 0
    let vref_low_v = vref_nominal - low_mv / 1000
    echo "vref_low_v = $&vref_low_v"
    echo "window_low_margin_mv = $&low_mv"
    if low_bound
      echo "note: the last step below the nominal still reads, so the low margin is a lower bound"
    end
  else
    echo "error: VREF 100 mV below the nominal does not read"
  end
  if high_mv gt 0
    let vref_high_v = vref_nominal + high_mv / 1000
    echo "vref_high_v = $&vref_high_v"
    echo "window_high_margin_mv = $&high_mv"
    if high_bound
      echo "note: the last step above the nominal still reads, so the high margin is a lower bound"
    end
  else
    echo "error: VREF 100 mV above the nominal does not read"
  end
end
rusage all
.endc
.end
