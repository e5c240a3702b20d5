* Semkeep retention_ones bench: an all-ones row read after 20 us among fresh all-ones rows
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
vclk clk_src 0 pwl(0.0000n 0 5.0000n 0 5.1000n {vdd} 7.5000n {vdd} 7.6000n 0 10.0000n 0 10.1000n {vdd} 12.5000n {vdd} 12.6000n 0 15.0000n 0 15.1000n {vdd} 17.5000n {vdd} 17.6000n 0 20.0000n 0 20.1000n {vdd} 22.5000n {vdd} 22.6000n 0 25.0000n 0 25.1000n {vdd} 27.5000n {vdd} 27.6000n 0 30.0000n 0 30.1000n {vdd} 32.5000n {vdd} 32.6000n 0 35.0000n 0 35.1000n {vdd} 37.5000n {vdd} 37.6000n 0 40.0000n 0 40.1000n {vdd} 42.5000n {vdd} 42.6000n 0 45.0000n 0 45.1000n {vdd} 47.5000n {vdd} 47.6000n 0 50.0000n 0 50.1000n {vdd} 52.5000n {vdd} 52.6000n 0 55.0000n 0 55.1000n {vdd} 57.5000n {vdd} 57.6000n 0 60.0000n 0 60.1000n {vdd} 62.5000n {vdd} 62.6000n 0 65.0000n 0 65.1000n {vdd} 67.5000n {vdd} 67.6000n 0 70.0000n 0 70.1000n {vdd} 72.5000n {vdd} 72.6000n 0 75.0000n 0 75.1000n {vdd} 77.5000n {vdd} 77.6000n 0 80.0000n 0 80.1000n {vdd} 82.5000n {vdd} 82.6000n 0 85.0000n 0 85.1000n {vdd} 87.5000n {vdd} 87.6000n 0 90.0000n 0 90.1000n {vdd} 92.5000n {vdd} 92.6000n 0 95.0000n 0 95.1000n {vdd} 97.5000n {vdd} 97.6000n 0 100.0000n 0 100.1000n {vdd} 102.5000n {vdd} 102.6000n 0 19935.0000n 0 19935.1000n {vdd} 19937.5000n {vdd} 19937.6000n 0 19940.0000n 0 19940.1000n {vdd} 19942.5000n {vdd} 19942.6000n 0 19945.0000n 0 19945.1000n {vdd} 19947.5000n {vdd} 19947.6000n 0 19950.0000n 0 19950.1000n {vdd} 19952.5000n {vdd} 19952.6000n 0 19955.0000n 0 19955.1000n {vdd} 19957.5000n {vdd} 19957.6000n 0 19960.0000n 0 19960.1000n {vdd} 19962.5000n {vdd} 19962.6000n 0 19965.0000n 0 19965.1000n {vdd} 19967.5000n {vdd} 19967.6000n 0 19970.0000n 0 19970.1000n {vdd} 19972.5000n {vdd} 19972.6000n 0 19975.0000n 0 19975.1000n {vdd} 19977.5000n {vdd} 19977.6000n 0 19980.0000n 0 19980.1000n {vdd} 19982.5000n {vdd} 19982.6000n 0 19985.0000n 0 19985.1000n {vdd} 19987.5000n {vdd} 19987.6000n 0 19990.0000n 0 19990.1000n {vdd} 19992.5000n {vdd} 19992.6000n 0 19995.0000n 0 19995.1000n {vdd} 19997.5000n {vdd} 19997.6000n 0 20000.0000n 0 20000.1000n {vdd} 20002.5000n {vdd} 20002.6000n 0 20005.0000n 0 20005.1000n {vdd} 20007.5000n {vdd} 20007.6000n 0 20010.0000n 0 20010.1000n {vdd} 20012.5000n {vdd} 20012.6000n 0 20015.0000n 0 20015.1000n {vdd} 20017.5000n {vdd} 20017.6000n 0)
xbclk clk clk_src vdd_bench 0 sg13g2_buf_2
vre re_src 0 pwl(0.0000n 0 87.5000n 0 87.6000n {vdd} 92.5000n {vdd} 92.6000n 0 20007.5000n 0 20007.6000n {vdd} 20012.5000n {vdd} 20012.6000n 0)
xbre re re_src vdd_bench 0 sg13g2_buf_1
vwe we_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 87.5000n {vdd} 87.6000n 0 92.5000n 0 92.6000n {vdd} 97.5000n {vdd} 97.6000n 0 19932.5000n 0 19932.6000n {vdd} 20007.5000n {vdd} 20007.6000n 0)
xbwe we we_src vdd_bench 0 sg13g2_buf_1
va0 a0_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd} 17.5000n {vdd} 17.6000n 0 22.5000n 0 22.6000n {vdd} 27.5000n {vdd} 27.6000n 0 32.5000n 0 32.6000n {vdd} 37.5000n {vdd} 37.6000n 0 42.5000n 0 42.6000n {vdd} 47.5000n {vdd} 47.6000n 0 52.5000n 0 52.6000n {vdd} 57.5000n {vdd} 57.6000n 0 62.5000n 0 62.6000n {vdd} 67.5000n {vdd} 67.6000n 0 72.5000n 0 72.6000n {vdd} 77.5000n {vdd} 77.6000n 0 82.5000n 0 82.6000n {vdd} 87.5000n {vdd} 87.6000n 0 92.5000n 0 92.6000n {vdd} 97.5000n {vdd} 97.6000n 0 19932.5000n 0 19932.6000n {vdd} 19937.5000n {vdd} 19937.6000n 0 19942.5000n 0 19942.6000n {vdd} 19947.5000n {vdd} 19947.6000n 0 19952.5000n 0 19952.6000n {vdd} 19957.5000n {vdd} 19957.6000n 0 19962.5000n 0 19962.6000n {vdd} 19967.5000n {vdd} 19967.6000n 0 19972.5000n 0 19972.6000n {vdd} 19977.5000n {vdd} 19977.6000n 0 19982.5000n 0 19982.6000n {vdd} 19987.5000n {vdd} 19987.6000n 0 19992.5000n 0 19992.6000n {vdd} 19997.5000n {vdd} 19997.6000n 0 20002.5000n 0 20002.6000n {vdd} 20007.5000n {vdd} 20007.6000n 0)
xba0 a0 a0_src vdd_bench 0 sg13g2_buf_1
va1 a1_src 0 pwl(0.0000n 0 17.5000n 0 17.6000n {vdd} 27.5000n {vdd} 27.6000n 0 37.5000n 0 37.6000n {vdd} 47.5000n {vdd} 47.6000n 0 57.5000n 0 57.6000n {vdd} 67.5000n {vdd} 67.6000n 0 77.5000n 0 77.6000n {vdd} 87.5000n {vdd} 87.6000n 0 92.5000n 0 92.6000n {vdd} 97.5000n {vdd} 97.6000n 0 19937.5000n 0 19937.6000n {vdd} 19947.5000n {vdd} 19947.6000n 0 19957.5000n 0 19957.6000n {vdd} 19967.5000n {vdd} 19967.6000n 0 19977.5000n 0 19977.6000n {vdd} 19987.5000n {vdd} 19987.6000n 0 19997.5000n 0 19997.6000n {vdd} 20007.5000n {vdd} 20007.6000n 0)
xba1 a1 a1_src vdd_bench 0 sg13g2_buf_1
va2 a2_src 0 pwl(0.0000n 0 27.5000n 0 27.6000n {vdd} 47.5000n {vdd} 47.6000n 0 67.5000n 0 67.6000n {vdd} 87.5000n {vdd} 87.6000n 0 92.5000n 0 92.6000n {vdd} 97.5000n {vdd} 97.6000n 0 19947.5000n 0 19947.6000n {vdd} 19967.5000n {vdd} 19967.6000n 0 19987.5000n 0 19987.6000n {vdd} 20007.5000n {vdd} 20007.6000n 0)
xba2 a2 a2_src vdd_bench 0 sg13g2_buf_1
va3 a3_src 0 pwl(0.0000n 0 47.5000n 0 47.6000n {vdd} 87.5000n {vdd} 87.6000n 0 92.5000n 0 92.6000n {vdd} 97.5000n {vdd} 97.6000n 0 19967.5000n 0 19967.6000n {vdd} 20007.5000n {vdd} 20007.6000n 0)
xba3 a3 a3_src vdd_bench 0 sg13g2_buf_1
vd0 d0_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 92.5000n {vdd} 92.6000n 0 19932.5000n 0 19932.6000n {vdd})
xbd0 d0 d0_src vdd_bench 0 sg13g2_buf_1
vd1 d1_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 92.5000n {vdd} 92.6000n 0 19932.5000n 0 19932.6000n {vdd})
xbd1 d1 d1_src vdd_bench 0 sg13g2_buf_1
vd2 d2_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 92.5000n {vdd} 92.6000n 0 19932.5000n 0 19932.6000n {vdd})
xbd2 d2 d2_src vdd_bench 0 sg13g2_buf_1
vd3 d3_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 92.5000n {vdd} 92.6000n 0 19932.5000n 0 19932.6000n {vdd})
xbd3 d3 d3_src vdd_bench 0 sg13g2_buf_1
vd4 d4_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 92.5000n {vdd} 92.6000n 0 19932.5000n 0 19932.6000n {vdd})
xbd4 d4 d4_src vdd_bench 0 sg13g2_buf_1
vd5 d5_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 92.5000n {vdd} 92.6000n 0 19932.5000n 0 19932.6000n {vdd})
xbd5 d5 d5_src vdd_bench 0 sg13g2_buf_1
vd6 d6_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 92.5000n {vdd} 92.6000n 0 19932.5000n 0 19932.6000n {vdd})
xbd6 d6 d6_src vdd_bench 0 sg13g2_buf_1
vd7 d7_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 92.5000n {vdd} 92.6000n 0 19932.5000n 0 19932.6000n {vdd})
xbd7 d7 d7_src vdd_bench 0 sg13g2_buf_1
vd8 d8_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 92.5000n {vdd} 92.6000n 0 19932.5000n 0 19932.6000n {vdd})
xbd8 d8 d8_src vdd_bench 0 sg13g2_buf_1
vd9 d9_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 92.5000n {vdd} 92.6000n 0 19932.5000n 0 19932.6000n {vdd})
xbd9 d9 d9_src vdd_bench 0 sg13g2_buf_1
vd10 d10_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 92.5000n {vdd} 92.6000n 0 19932.5000n 0 19932.6000n {vdd})
xbd10 d10 d10_src vdd_bench 0 sg13g2_buf_1
vd11 d11_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 92.5000n {vdd} 92.6000n 0 19932.5000n 0 19932.6000n {vdd})
xbd11 d11 d11_src vdd_bench 0 sg13g2_buf_1
vd12 d12_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 92.5000n {vdd} 92.6000n 0 19932.5000n 0 19932.6000n {vdd})
xbd12 d12 d12_src vdd_bench 0 sg13g2_buf_1
vd13 d13_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 92.5000n {vdd} 92.6000n 0 19932.5000n 0 19932.6000n {vdd})
xbd13 d13 d13_src vdd_bench 0 sg13g2_buf_1
vd14 d14_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 92.5000n {vdd} 92.6000n 0 19932.5000n 0 19932.6000n {vdd})
xbd14 d14 d14_src vdd_bench 0 sg13g2_buf_1
vd15 d15_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 92.5000n {vdd} 92.6000n 0 19932.5000n 0 19932.6000n {vdd})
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
option method=gear reltol=1e-4 abstol=1e-14
save v(vdd) v(vref) v(xm.sae) v(xm.rwl0) v(xm.xcol0.rbl) v(xm.xcol1.rbl) v(xm.xcol2.rbl) v(xm.xcol3.rbl) v(xm.xcol4.rbl) v(xm.xcol5.rbl) v(xm.xcol6.rbl) v(xm.xcol7.rbl) v(xm.xcol8.rbl) v(xm.xcol9.rbl) v(xm.xcol10.rbl) v(xm.xcol11.rbl) v(xm.xcol12.rbl) v(xm.xcol13.rbl) v(xm.xcol14.rbl) v(xm.xcol15.rbl)
tran 5p 20020.0000n 0 20.0000n
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level/2
let tenth = vdd_level/10
let tsae_h0 = -1
let vref_h0 = 0
meas tran tsae_h0 when v(xm.sae)=tenth rise=1 td=90.0000n
meas tran vref_h0 find v(vref) when v(xm.sae)=tenth rise=1 td=90.0000n
let sig_h0 = 10
let rbl_h0_0 = 0
meas tran rbl_h0_0 find v(xm.xcol0.rbl) when v(xm.sae)=tenth rise=1 td=90.0000n
let s = vref_h0 - rbl_h0_0
if (s < sig_h0)
let sig_h0 = s
end
let rbl_h0_1 = 0
meas tran rbl_h0_1 find v(xm.xcol1.rbl) when v(xm.sae)=tenth rise=1 td=90.0000n
let s = vref_h0 - rbl_h0_1
if (s < sig_h0)
let sig_h0 = s
end
let rbl_h0_2 = 0
meas tran rbl_h0_2 find v(xm.xcol2.rbl) when v(xm.sae)=tenth rise=1 td=90.0000n
let s = vref_h0 - rbl_h0_2
if (s < sig_h0)
let sig_h0 = s
end
let rbl_h0_3 = 0
meas tran rbl_h0_3 find v(xm.xcol3.rbl) when v(xm.sae)=tenth rise=1 td=90.0000n
let s = vref_h0 - rbl_h0_3
if (s < sig_h0)
let sig_h0 = s
end
let rbl_h0_4 = 0
meas tran rbl_h0_4 find v(xm.xcol4.rbl) when v(xm.sae)=tenth rise=1 td=90.0000n
let s = vref_h0 - rbl_h0_4
if (s < sig_h0)
let sig_h0 = s
end
let rbl_h0_5 = 0
meas tran rbl_h0_5 find v(xm.xcol5.rbl) when v(xm.sae)=tenth rise=1 td=90.0000n
let s = vref_h0 - rbl_h0_5
if (s < sig_h0)
let sig_h0 = s
end
let rbl_h0_6 = 0
meas tran rbl_h0_6 find v(xm.xcol6.rbl) when v(xm.sae)=tenth rise=1 td=90.0000n
let s = vref_h0 - rbl_h0_6
if (s < sig_h0)
let sig_h0 = s
end
let rbl_h0_7 = 0
meas tran rbl_h0_7 find v(xm.xcol7.rbl) when v(xm.sae)=tenth rise=1 td=90.0000n
let s = vref_h0 - rbl_h0_7
if (s < sig_h0)
let sig_h0 = s
end
let rbl_h0_8 = 0
meas tran rbl_h0_8 find v(xm.xcol8.rbl) when v(xm.sae)=tenth rise=1 td=90.0000n
let s = vref_h0 - rbl_h0_8
if (s < sig_h0)
let sig_h0 = s
end
let rbl_h0_9 = 0
meas tran rbl_h0_9 find v(xm.xcol9.rbl) when v(xm.sae)=tenth rise=1 td=90.0000n
let s = vref_h0 - rbl_h0_9
if (s < sig_h0)
let sig_h0 = s
end
let rbl_h0_10 = 0
meas tran rbl_h0_10 find v(xm.xcol10.rbl) when v(xm.sae)=tenth rise=1 td=90.0000n
let s = vref_h0 - rbl_h0_10
if (s < sig_h0)
let sig_h0 = s
end
let rbl_h0_11 = 0
meas tran rbl_h0_11 find v(xm.xcol11.rbl) when v(xm.sae)=tenth rise=1 td=90.0000n
let s = vref_h0 - rbl_h0_11
if (s < sig_h0)
let sig_h0 = s
end
let rbl_h0_12 = 0
meas tran rbl_h0_12 find v(xm.xcol12.rbl) when v(xm.sae)=tenth rise=1 td=90.0000n
let s = vref_h0 - rbl_h0_12
if (s < sig_h0)
let sig_h0 = s
end
let rbl_h0_13 = 0
meas tran rbl_h0_13 find v(xm.xcol13.rbl) when v(xm.sae)=tenth rise=1 td=90.0000n
let s = vref_h0 - rbl_h0_13
if (s < sig_h0)
let sig_h0 = s
end
let rbl_h0_14 = 0
meas tran rbl_h0_14 find v(xm.xcol14.rbl) when v(xm.sae)=tenth rise=1 td=90.0000n
let s = vref_h0 - rbl_h0_14
if (s < sig_h0)
let sig_h0 = s
end
let rbl_h0_15 = 0
meas tran rbl_h0_15 find v(xm.xcol15.rbl) when v(xm.sae)=tenth rise=1 td=90.0000n
let s = vref_h0 - rbl_h0_15
if (s < sig_h0)
let sig_h0 = s
end
if (tsae_h0 < 0)
let sig_h0 = -1
end
let signal_h0_mv = sig_h0 * 1000
echo "signal_hold0_mv = $&signal_h0_mv"
let rwl_h0 = 10
meas tran rwl_h0 find v(xm.rwl0) when v(xm.sae)=tenth rise=1 td=90.0000n
let rwl_h0_mv = rwl_h0 * 1000
echo "rwl_at_sae_hold0_mv = $&rwl_h0_mv"
let tsae_h1 = -1
let vref_h1 = 0
meas tran tsae_h1 when v(xm.sae)=tenth rise=1 td=20010.0000n
meas tran vref_h1 find v(vref) when v(xm.sae)=tenth rise=1 td=20010.0000n
let sig_h1 = 10
let rbl_h1_0 = 0
meas tran rbl_h1_0 find v(xm.xcol0.rbl) when v(xm.sae)=tenth rise=1 td=20010.0000n
let s = vref_h1 - rbl_h1_0
if (s < sig_h1)
let sig_h1 = s
end
let rbl_h1_1 = 0
meas tran rbl_h1_1 find v(xm.xcol1.rbl) when v(xm.sae)=tenth rise=1 td=20010.0000n
let s = vref_h1 - rbl_h1_1
if (s < sig_h1)
let sig_h1 = s
end
let rbl_h1_2 = 0
meas tran rbl_h1_2 find v(xm.xcol2.rbl) when v(xm.sae)=tenth rise=1 td=20010.0000n
let s = vref_h1 - rbl_h1_2
if (s < sig_h1)
let sig_h1 = s
end
let rbl_h1_3 = 0
meas tran rbl_h1_3 find v(xm.xcol3.rbl) when v(xm.sae)=tenth rise=1 td=20010.0000n
let s = vref_h1 - rbl_h1_3
if (s < sig_h1)
let sig_h1 = s
end
let rbl_h1_4 = 0
meas tran rbl_h1_4 find v(xm.xcol4.rbl) when v(xm.sae)=tenth rise=1 td=20010.0000n
let s = vref_h1 - rbl_h1_4
if (s < sig_h1)
let sig_h1 = s
end
let rbl_h1_5 = 0
meas tran rbl_h1_5 find v(xm.xcol5.rbl) when v(xm.sae)=tenth rise=1 td=20010.0000n
let s = vref_h1 - rbl_h1_5
if (s < sig_h1)
let sig_h1 = s
end
let rbl_h1_6 = 0
meas tran rbl_h1_6 find v(xm.xcol6.rbl) when v(xm.sae)=tenth rise=1 td=20010.0000n
let s = vref_h1 - rbl_h1_6
if (s < sig_h1)
let sig_h1 = s
end
let rbl_h1_7 = 0
meas tran rbl_h1_7 find v(xm.xcol7.rbl) when v(xm.sae)=tenth rise=1 td=20010.0000n
let s = vref_h1 - rbl_h1_7
if (s < sig_h1)
let sig_h1 = s
end
let rbl_h1_8 = 0
meas tran rbl_h1_8 find v(xm.xcol8.rbl) when v(xm.sae)=tenth rise=1 td=20010.0000n
let s = vref_h1 - rbl_h1_8
if (s < sig_h1)
let sig_h1 = s
end
let rbl_h1_9 = 0
meas tran rbl_h1_9 find v(xm.xcol9.rbl) when v(xm.sae)=tenth rise=1 td=20010.0000n
let s = vref_h1 - rbl_h1_9
if (s < sig_h1)
let sig_h1 = s
end
let rbl_h1_10 = 0
meas tran rbl_h1_10 find v(xm.xcol10.rbl) when v(xm.sae)=tenth rise=1 td=20010.0000n
let s = vref_h1 - rbl_h1_10
if (s < sig_h1)
let sig_h1 = s
end
let rbl_h1_11 = 0
meas tran rbl_h1_11 find v(xm.xcol11.rbl) when v(xm.sae)=tenth rise=1 td=20010.0000n
let s = vref_h1 - rbl_h1_11
if (s < sig_h1)
let sig_h1 = s
end
let rbl_h1_12 = 0
meas tran rbl_h1_12 find v(xm.xcol12.rbl) when v(xm.sae)=tenth rise=1 td=20010.0000n
let s = vref_h1 - rbl_h1_12
if (s < sig_h1)
let sig_h1 = s
end
let rbl_h1_13 = 0
meas tran rbl_h1_13 find v(xm.xcol13.rbl) when v(xm.sae)=tenth rise=1 td=20010.0000n
let s = vref_h1 - rbl_h1_13
if (s < sig_h1)
let sig_h1 = s
end
let rbl_h1_14 = 0
meas tran rbl_h1_14 find v(xm.xcol14.rbl) when v(xm.sae)=tenth rise=1 td=20010.0000n
let s = vref_h1 - rbl_h1_14
if (s < sig_h1)
let sig_h1 = s
end
let rbl_h1_15 = 0
meas tran rbl_h1_15 find v(xm.xcol15.rbl) when v(xm.sae)=tenth rise=1 td=20010.0000n
let s = vref_h1 - rbl_h1_15
if (s < sig_h1)
let sig_h1 = s
end
if (tsae_h1 < 0)
let sig_h1 = -1
end
let signal_h1_mv = sig_h1 * 1000
echo "signal_hold1_mv = $&signal_h1_mv"
let rwl_h1 = 10
meas tran rwl_h1 find v(xm.rwl0) when v(xm.sae)=tenth rise=1 td=20010.0000n
let rwl_h1_mv = rwl_h1 * 1000
echo "rwl_at_sae_hold1_mv = $&rwl_h1_mv"
let signal_mv = signal_h1_mv
echo "signal_mv = $&signal_mv"
.endc
.end
