* Semkeep column_read bench: read access and signal at SAE
* Written by benches/make_decks.py; edit the script, not this file.

.include ../cells/semkeep_sense.sp
.include ../cells/semkeep_column.sp
.include ../cells/semkeep_ctrl.sp
.include ../cells/semkeep_rowdec.sp
.include ../cells/semkeep_macro.sp

* supplies; the input buffers and Q loads have their own
vdd vdd 0 {vdd}
vwl vwl 0 {vwl}
vbench vdd_bench 0 {vdd}

* reference, VDD - 250 mV behind about 1 kOhm
vref_src vref_src 0 {vdd-0.25}
xrref vref_src vref 0 rppd w=0.5u l=1.8u

* clock and inputs, each through a kit buffer
vclk clk_src 0 pwl(0.0000n 0 5.0000n 0 5.1000n {vdd} 7.5000n {vdd} 7.6000n 0 10.0000n 0 10.1000n {vdd} 12.5000n {vdd} 12.6000n 0 15.0000n 0 15.1000n {vdd} 17.5000n {vdd} 17.6000n 0 20.0000n 0 20.1000n {vdd} 22.5000n {vdd} 22.6000n 0 25.0000n 0 25.1000n {vdd} 27.5000n {vdd} 27.6000n 0 30.0000n 0 30.1000n {vdd} 32.5000n {vdd} 32.6000n 0 35.0000n 0 35.1000n {vdd} 37.5000n {vdd} 37.6000n 0)
xbclk clk clk_src vdd_bench 0 sg13g2_buf_2
vre re_src 0 pwl(0.0000n 0 17.5000n 0 17.6000n {vdd} 32.5000n {vdd} 32.6000n 0)
xbre re re_src vdd_bench 0 sg13g2_buf_1
vwe we_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 17.5000n {vdd} 17.6000n 0)
xbwe we we_src vdd_bench 0 sg13g2_buf_1
va0 a0_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 12.5000n {vdd} 12.6000n 0 22.5000n 0 22.6000n {vdd} 27.5000n {vdd} 27.6000n 0)
xba0 a0 a0_src vdd_bench 0 sg13g2_buf_1
va1 a1_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 12.5000n {vdd} 12.6000n 0 22.5000n 0 22.6000n {vdd} 27.5000n {vdd} 27.6000n 0)
xba1 a1 a1_src vdd_bench 0 sg13g2_buf_1
va2 a2_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd} 22.5000n {vdd} 22.6000n 0 27.5000n 0 27.6000n {vdd} 32.5000n {vdd} 32.6000n 0)
xba2 a2 a2_src vdd_bench 0 sg13g2_buf_1
va3 a3_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd} 22.5000n {vdd} 22.6000n 0 27.5000n 0 27.6000n {vdd} 32.5000n {vdd} 32.6000n 0)
xba3 a3 a3_src vdd_bench 0 sg13g2_buf_1
vd0 d0_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 12.5000n {vdd} 12.6000n 0)
xbd0 d0 d0_src vdd_bench 0 sg13g2_buf_1
vd1 d1_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd})
xbd1 d1 d1_src vdd_bench 0 sg13g2_buf_1
vd2 d2_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 12.5000n {vdd} 12.6000n 0)
xbd2 d2 d2_src vdd_bench 0 sg13g2_buf_1
vd3 d3_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd})
xbd3 d3 d3_src vdd_bench 0 sg13g2_buf_1
vd4 d4_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 12.5000n {vdd} 12.6000n 0)
xbd4 d4 d4_src vdd_bench 0 sg13g2_buf_1
vd5 d5_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd})
xbd5 d5 d5_src vdd_bench 0 sg13g2_buf_1
vd6 d6_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 12.5000n {vdd} 12.6000n 0)
xbd6 d6 d6_src vdd_bench 0 sg13g2_buf_1
vd7 d7_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd})
xbd7 d7 d7_src vdd_bench 0 sg13g2_buf_1
vd8 d8_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 12.5000n {vdd} 12.6000n 0)
xbd8 d8 d8_src vdd_bench 0 sg13g2_buf_1
vd9 d9_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd})
xbd9 d9 d9_src vdd_bench 0 sg13g2_buf_1
vd10 d10_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 12.5000n {vdd} 12.6000n 0)
xbd10 d10 d10_src vdd_bench 0 sg13g2_buf_1
vd11 d11_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd})
xbd11 d11 d11_src vdd_bench 0 sg13g2_buf_1
vd12 d12_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 12.5000n {vdd} 12.6000n 0)
xbd12 d12 d12_src vdd_bench 0 sg13g2_buf_1
vd13 d13_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd})
xbd13 d13 d13_src vdd_bench 0 sg13g2_buf_1
vd14 d14_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 12.5000n {vdd} 12.6000n 0)
xbd14 d14 d14_src vdd_bench 0 sg13g2_buf_1
vd15 d15_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd})
xbd15 d15 d15_src vdd_bench 0 sg13g2_buf_1

* macro
xm clk re we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vwl 0 semkeep_macro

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

.control
set num_threads=1
option method=gear
save v(vdd) v(vref) v(xm.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xm.xcol0.rbl) v(xm.xcol1.rbl) v(xm.xcol2.rbl) v(xm.xcol3.rbl) v(xm.xcol4.rbl) v(xm.xcol5.rbl) v(xm.xcol6.rbl) v(xm.xcol7.rbl) v(xm.xcol8.rbl) v(xm.xcol9.rbl) v(xm.xcol10.rbl) v(xm.xcol11.rbl) v(xm.xcol12.rbl) v(xm.xcol13.rbl) v(xm.xcol14.rbl) v(xm.xcol15.rbl) v(xm.rwl3) v(xm.rwl12) v(xm.xcol0.xc3.sn) v(xm.xcol1.xc3.sn)
tran 5p 40.0000n 0 1.0000n
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level/2
let tenth = vdd_level/10
let t_access = 0
let trwl1 = 0
meas tran trwl1 when v(xm.rwl3)=half fall=1 td=25.0000n
let tq1_0 = 1
meas tran tq1_0 when v(q0)=half rise=1 td=25.0000n
let d = tq1_0 - trwl1
if (d > t_access)
let t_access = d
end
let tq1_1 = 1
meas tran tq1_1 when v(q1)=half fall=1 td=25.0000n
let d = tq1_1 - trwl1
if (d > t_access)
let t_access = d
end
let tq1_2 = 1
meas tran tq1_2 when v(q2)=half rise=1 td=25.0000n
let d = tq1_2 - trwl1
if (d > t_access)
let t_access = d
end
let tq1_3 = 1
meas tran tq1_3 when v(q3)=half fall=1 td=25.0000n
let d = tq1_3 - trwl1
if (d > t_access)
let t_access = d
end
let tq1_4 = 1
meas tran tq1_4 when v(q4)=half rise=1 td=25.0000n
let d = tq1_4 - trwl1
if (d > t_access)
let t_access = d
end
let tq1_5 = 1
meas tran tq1_5 when v(q5)=half fall=1 td=25.0000n
let d = tq1_5 - trwl1
if (d > t_access)
let t_access = d
end
let tq1_6 = 1
meas tran tq1_6 when v(q6)=half rise=1 td=25.0000n
let d = tq1_6 - trwl1
if (d > t_access)
let t_access = d
end
let tq1_7 = 1
meas tran tq1_7 when v(q7)=half fall=1 td=25.0000n
let d = tq1_7 - trwl1
if (d > t_access)
let t_access = d
end
let tq1_8 = 1
meas tran tq1_8 when v(q8)=half rise=1 td=25.0000n
let d = tq1_8 - trwl1
if (d > t_access)
let t_access = d
end
let tq1_9 = 1
meas tran tq1_9 when v(q9)=half fall=1 td=25.0000n
let d = tq1_9 - trwl1
if (d > t_access)
let t_access = d
end
let tq1_10 = 1
meas tran tq1_10 when v(q10)=half rise=1 td=25.0000n
let d = tq1_10 - trwl1
if (d > t_access)
let t_access = d
end
let tq1_11 = 1
meas tran tq1_11 when v(q11)=half fall=1 td=25.0000n
let d = tq1_11 - trwl1
if (d > t_access)
let t_access = d
end
let tq1_12 = 1
meas tran tq1_12 when v(q12)=half rise=1 td=25.0000n
let d = tq1_12 - trwl1
if (d > t_access)
let t_access = d
end
let tq1_13 = 1
meas tran tq1_13 when v(q13)=half fall=1 td=25.0000n
let d = tq1_13 - trwl1
if (d > t_access)
let t_access = d
end
let tq1_14 = 1
meas tran tq1_14 when v(q14)=half rise=1 td=25.0000n
let d = tq1_14 - trwl1
if (d > t_access)
let t_access = d
end
let tq1_15 = 1
meas tran tq1_15 when v(q15)=half fall=1 td=25.0000n
let d = tq1_15 - trwl1
if (d > t_access)
let t_access = d
end
let tsae_r1 = -1
let vref_r1 = 0
meas tran tsae_r1 when v(xm.sae)=tenth rise=1 td=25.0000n
meas tran vref_r1 find v(vref) when v(xm.sae)=tenth rise=1 td=25.0000n
let sig_r1 = 10
let rbl_r1_0 = 0
meas tran rbl_r1_0 find v(xm.xcol0.rbl) when v(xm.sae)=tenth rise=1 td=25.0000n
let s = vref_r1 - rbl_r1_0
if (s < sig_r1)
let sig_r1 = s
end
let rbl_r1_1 = 0
meas tran rbl_r1_1 find v(xm.xcol1.rbl) when v(xm.sae)=tenth rise=1 td=25.0000n
let s = rbl_r1_1 - vref_r1
if (s < sig_r1)
let sig_r1 = s
end
let rbl_r1_2 = 0
meas tran rbl_r1_2 find v(xm.xcol2.rbl) when v(xm.sae)=tenth rise=1 td=25.0000n
let s = vref_r1 - rbl_r1_2
if (s < sig_r1)
let sig_r1 = s
end
let rbl_r1_3 = 0
meas tran rbl_r1_3 find v(xm.xcol3.rbl) when v(xm.sae)=tenth rise=1 td=25.0000n
let s = rbl_r1_3 - vref_r1
if (s < sig_r1)
let sig_r1 = s
end
let rbl_r1_4 = 0
meas tran rbl_r1_4 find v(xm.xcol4.rbl) when v(xm.sae)=tenth rise=1 td=25.0000n
let s = vref_r1 - rbl_r1_4
if (s < sig_r1)
let sig_r1 = s
end
let rbl_r1_5 = 0
meas tran rbl_r1_5 find v(xm.xcol5.rbl) when v(xm.sae)=tenth rise=1 td=25.0000n
let s = rbl_r1_5 - vref_r1
if (s < sig_r1)
let sig_r1 = s
end
let rbl_r1_6 = 0
meas tran rbl_r1_6 find v(xm.xcol6.rbl) when v(xm.sae)=tenth rise=1 td=25.0000n
let s = vref_r1 - rbl_r1_6
if (s < sig_r1)
let sig_r1 = s
end
let rbl_r1_7 = 0
meas tran rbl_r1_7 find v(xm.xcol7.rbl) when v(xm.sae)=tenth rise=1 td=25.0000n
let s = rbl_r1_7 - vref_r1
if (s < sig_r1)
let sig_r1 = s
end
let rbl_r1_8 = 0
meas tran rbl_r1_8 find v(xm.xcol8.rbl) when v(xm.sae)=tenth rise=1 td=25.0000n
let s = vref_r1 - rbl_r1_8
if (s < sig_r1)
let sig_r1 = s
end
let rbl_r1_9 = 0
meas tran rbl_r1_9 find v(xm.xcol9.rbl) when v(xm.sae)=tenth rise=1 td=25.0000n
let s = rbl_r1_9 - vref_r1
if (s < sig_r1)
let sig_r1 = s
end
let rbl_r1_10 = 0
meas tran rbl_r1_10 find v(xm.xcol10.rbl) when v(xm.sae)=tenth rise=1 td=25.0000n
let s = vref_r1 - rbl_r1_10
if (s < sig_r1)
let sig_r1 = s
end
let rbl_r1_11 = 0
meas tran rbl_r1_11 find v(xm.xcol11.rbl) when v(xm.sae)=tenth rise=1 td=25.0000n
let s = rbl_r1_11 - vref_r1
if (s < sig_r1)
let sig_r1 = s
end
let rbl_r1_12 = 0
meas tran rbl_r1_12 find v(xm.xcol12.rbl) when v(xm.sae)=tenth rise=1 td=25.0000n
let s = vref_r1 - rbl_r1_12
if (s < sig_r1)
let sig_r1 = s
end
let rbl_r1_13 = 0
meas tran rbl_r1_13 find v(xm.xcol13.rbl) when v(xm.sae)=tenth rise=1 td=25.0000n
let s = rbl_r1_13 - vref_r1
if (s < sig_r1)
let sig_r1 = s
end
let rbl_r1_14 = 0
meas tran rbl_r1_14 find v(xm.xcol14.rbl) when v(xm.sae)=tenth rise=1 td=25.0000n
let s = vref_r1 - rbl_r1_14
if (s < sig_r1)
let sig_r1 = s
end
let rbl_r1_15 = 0
meas tran rbl_r1_15 find v(xm.xcol15.rbl) when v(xm.sae)=tenth rise=1 td=25.0000n
let s = rbl_r1_15 - vref_r1
if (s < sig_r1)
let sig_r1 = s
end
if (tsae_r1 < 0)
let sig_r1 = -1
end
let signal_r1_mv = sig_r1 * 1000
echo "signal_read1_mv = $&signal_r1_mv"
let trwl2 = 0
meas tran trwl2 when v(xm.rwl12)=half fall=1 td=30.0000n
let tq2_0 = 1
meas tran tq2_0 when v(q0)=half fall=1 td=30.0000n
let d = tq2_0 - trwl2
if (d > t_access)
let t_access = d
end
let tq2_1 = 1
meas tran tq2_1 when v(q1)=half rise=1 td=30.0000n
let d = tq2_1 - trwl2
if (d > t_access)
let t_access = d
end
let tq2_2 = 1
meas tran tq2_2 when v(q2)=half fall=1 td=30.0000n
let d = tq2_2 - trwl2
if (d > t_access)
let t_access = d
end
let tq2_3 = 1
meas tran tq2_3 when v(q3)=half rise=1 td=30.0000n
let d = tq2_3 - trwl2
if (d > t_access)
let t_access = d
end
let tq2_4 = 1
meas tran tq2_4 when v(q4)=half fall=1 td=30.0000n
let d = tq2_4 - trwl2
if (d > t_access)
let t_access = d
end
let tq2_5 = 1
meas tran tq2_5 when v(q5)=half rise=1 td=30.0000n
let d = tq2_5 - trwl2
if (d > t_access)
let t_access = d
end
let tq2_6 = 1
meas tran tq2_6 when v(q6)=half fall=1 td=30.0000n
let d = tq2_6 - trwl2
if (d > t_access)
let t_access = d
end
let tq2_7 = 1
meas tran tq2_7 when v(q7)=half rise=1 td=30.0000n
let d = tq2_7 - trwl2
if (d > t_access)
let t_access = d
end
let tq2_8 = 1
meas tran tq2_8 when v(q8)=half fall=1 td=30.0000n
let d = tq2_8 - trwl2
if (d > t_access)
let t_access = d
end
let tq2_9 = 1
meas tran tq2_9 when v(q9)=half rise=1 td=30.0000n
let d = tq2_9 - trwl2
if (d > t_access)
let t_access = d
end
let tq2_10 = 1
meas tran tq2_10 when v(q10)=half fall=1 td=30.0000n
let d = tq2_10 - trwl2
if (d > t_access)
let t_access = d
end
let tq2_11 = 1
meas tran tq2_11 when v(q11)=half rise=1 td=30.0000n
let d = tq2_11 - trwl2
if (d > t_access)
let t_access = d
end
let tq2_12 = 1
meas tran tq2_12 when v(q12)=half fall=1 td=30.0000n
let d = tq2_12 - trwl2
if (d > t_access)
let t_access = d
end
let tq2_13 = 1
meas tran tq2_13 when v(q13)=half rise=1 td=30.0000n
let d = tq2_13 - trwl2
if (d > t_access)
let t_access = d
end
let tq2_14 = 1
meas tran tq2_14 when v(q14)=half fall=1 td=30.0000n
let d = tq2_14 - trwl2
if (d > t_access)
let t_access = d
end
let tq2_15 = 1
meas tran tq2_15 when v(q15)=half rise=1 td=30.0000n
let d = tq2_15 - trwl2
if (d > t_access)
let t_access = d
end
let tsae_r2 = -1
let vref_r2 = 0
meas tran tsae_r2 when v(xm.sae)=tenth rise=1 td=30.0000n
meas tran vref_r2 find v(vref) when v(xm.sae)=tenth rise=1 td=30.0000n
let sig_r2 = 10
let rbl_r2_0 = 0
meas tran rbl_r2_0 find v(xm.xcol0.rbl) when v(xm.sae)=tenth rise=1 td=30.0000n
let s = rbl_r2_0 - vref_r2
if (s < sig_r2)
let sig_r2 = s
end
let rbl_r2_1 = 0
meas tran rbl_r2_1 find v(xm.xcol1.rbl) when v(xm.sae)=tenth rise=1 td=30.0000n
let s = vref_r2 - rbl_r2_1
if (s < sig_r2)
let sig_r2 = s
end
let rbl_r2_2 = 0
meas tran rbl_r2_2 find v(xm.xcol2.rbl) when v(xm.sae)=tenth rise=1 td=30.0000n
let s = rbl_r2_2 - vref_r2
if (s < sig_r2)
let sig_r2 = s
end
let rbl_r2_3 = 0
meas tran rbl_r2_3 find v(xm.xcol3.rbl) when v(xm.sae)=tenth rise=1 td=30.0000n
let s = vref_r2 - rbl_r2_3
if (s < sig_r2)
let sig_r2 = s
end
let rbl_r2_4 = 0
meas tran rbl_r2_4 find v(xm.xcol4.rbl) when v(xm.sae)=tenth rise=1 td=30.0000n
let s = rbl_r2_4 - vref_r2
if (s < sig_r2)
let sig_r2 = s
end
let rbl_r2_5 = 0
meas tran rbl_r2_5 find v(xm.xcol5.rbl) when v(xm.sae)=tenth rise=1 td=30.0000n
let s = vref_r2 - rbl_r2_5
if (s < sig_r2)
let sig_r2 = s
end
let rbl_r2_6 = 0
meas tran rbl_r2_6 find v(xm.xcol6.rbl) when v(xm.sae)=tenth rise=1 td=30.0000n
let s = rbl_r2_6 - vref_r2
if (s < sig_r2)
let sig_r2 = s
end
let rbl_r2_7 = 0
meas tran rbl_r2_7 find v(xm.xcol7.rbl) when v(xm.sae)=tenth rise=1 td=30.0000n
let s = vref_r2 - rbl_r2_7
if (s < sig_r2)
let sig_r2 = s
end
let rbl_r2_8 = 0
meas tran rbl_r2_8 find v(xm.xcol8.rbl) when v(xm.sae)=tenth rise=1 td=30.0000n
let s = rbl_r2_8 - vref_r2
if (s < sig_r2)
let sig_r2 = s
end
let rbl_r2_9 = 0
meas tran rbl_r2_9 find v(xm.xcol9.rbl) when v(xm.sae)=tenth rise=1 td=30.0000n
let s = vref_r2 - rbl_r2_9
if (s < sig_r2)
let sig_r2 = s
end
let rbl_r2_10 = 0
meas tran rbl_r2_10 find v(xm.xcol10.rbl) when v(xm.sae)=tenth rise=1 td=30.0000n
let s = rbl_r2_10 - vref_r2
if (s < sig_r2)
let sig_r2 = s
end
let rbl_r2_11 = 0
meas tran rbl_r2_11 find v(xm.xcol11.rbl) when v(xm.sae)=tenth rise=1 td=30.0000n
let s = vref_r2 - rbl_r2_11
if (s < sig_r2)
let sig_r2 = s
end
let rbl_r2_12 = 0
meas tran rbl_r2_12 find v(xm.xcol12.rbl) when v(xm.sae)=tenth rise=1 td=30.0000n
let s = rbl_r2_12 - vref_r2
if (s < sig_r2)
let sig_r2 = s
end
let rbl_r2_13 = 0
meas tran rbl_r2_13 find v(xm.xcol13.rbl) when v(xm.sae)=tenth rise=1 td=30.0000n
let s = vref_r2 - rbl_r2_13
if (s < sig_r2)
let sig_r2 = s
end
let rbl_r2_14 = 0
meas tran rbl_r2_14 find v(xm.xcol14.rbl) when v(xm.sae)=tenth rise=1 td=30.0000n
let s = rbl_r2_14 - vref_r2
if (s < sig_r2)
let sig_r2 = s
end
let rbl_r2_15 = 0
meas tran rbl_r2_15 find v(xm.xcol15.rbl) when v(xm.sae)=tenth rise=1 td=30.0000n
let s = vref_r2 - rbl_r2_15
if (s < sig_r2)
let sig_r2 = s
end
if (tsae_r2 < 0)
let sig_r2 = -1
end
let signal_r2_mv = sig_r2 * 1000
echo "signal_read2_mv = $&signal_r2_mv"
let before = tsae_r2 - 50p
let after = tsae_r2 + 400p
meas tran vref_before find v(vref) at=$&before
meas tran vref_low min v(vref) from=$&tsae_r2 to=$&after
meas tran rbl_before find v(xm.xcol0.rbl) at=$&before
meas tran rbl_low min v(xm.xcol0.rbl) from=$&tsae_r2 to=$&after
meas tran sn_at_sae find v(xm.xcol0.xc3.sn) when v(xm.sae)=tenth rise=1 td=25.0000n
let t_access_ns = t_access * 1e9
let vref_kick_mv = (vref_before - vref_low) * 1000
let rbl_kick_mv = (rbl_before - rbl_low) * 1000
echo "t_access_ns = $&t_access_ns"
echo "vref_kick_mv = $&vref_kick_mv"
echo "rbl_kick_mv = $&rbl_kick_mv"
echo "sn_one_at_sae_v = $&sn_at_sae"
.endc
.end
