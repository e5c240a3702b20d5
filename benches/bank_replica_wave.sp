* Semkeep64 bank_replica_wave bench: the replica timing of one read, for the datasheet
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

* reference, VDD - 250 mV behind about 1 kOhm
vref_src vref_src 0 {vdd-0.25}
xrref vref_src vref 0 rppd w=0.5u l=1.8u

* clock and inputs, each through a kit buffer; inputs move as CLK falls
vclk clk_src 0 pwl(0.0000n 0 5.0000n 0 5.1000n {vdd} 7.5000n {vdd} 7.6000n 0 10.0000n 0 10.1000n {vdd} 12.5000n {vdd} 12.6000n 0)
xbclk clk clk_src vdd_bench 0 sg13g2_buf_2
vre re_src 0 pwl(0.0000n {vdd})
xbre re re_src vdd_bench 0 sg13g2_buf_1
vwe we_src 0 pwl(0.0000n 0)
xbwe we we_src vdd_bench 0 sg13g2_buf_1
va0 a0_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd})
xba0 a0 a0_src vdd_bench 0 sg13g2_buf_1
va1 a1_src 0 pwl(0.0000n {vdd} 7.5000n {vdd} 7.6000n 0)
xba1 a1 a1_src vdd_bench 0 sg13g2_buf_1
va2 a2_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd})
xba2 a2 a2_src vdd_bench 0 sg13g2_buf_1
va3 a3_src 0 pwl(0.0000n {vdd} 7.5000n {vdd} 7.6000n 0)
xba3 a3 a3_src vdd_bench 0 sg13g2_buf_1
va4 a4_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd})
xba4 a4 a4_src vdd_bench 0 sg13g2_buf_1
va5 a5_src 0 pwl(0.0000n {vdd} 7.5000n {vdd} 7.6000n 0)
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

* rows 21 and 42 hold checkerboard, their 1s at the replica's level
.ic v(xm.xcol0.xc21.sn)={0.85*vdd}
.ic v(xm.xcol1.xc21.sn)=0
.ic v(xm.xcol2.xc21.sn)={0.85*vdd}
.ic v(xm.xcol3.xc21.sn)=0
.ic v(xm.xcol4.xc21.sn)={0.85*vdd}
.ic v(xm.xcol5.xc21.sn)=0
.ic v(xm.xcol6.xc21.sn)={0.85*vdd}
.ic v(xm.xcol7.xc21.sn)=0
.ic v(xm.xcol8.xc21.sn)={0.85*vdd}
.ic v(xm.xcol9.xc21.sn)=0
.ic v(xm.xcol10.xc21.sn)={0.85*vdd}
.ic v(xm.xcol11.xc21.sn)=0
.ic v(xm.xcol12.xc21.sn)={0.85*vdd}
.ic v(xm.xcol13.xc21.sn)=0
.ic v(xm.xcol14.xc21.sn)={0.85*vdd}
.ic v(xm.xcol15.xc21.sn)=0
.ic v(xm.xcol0.xc42.sn)=0
.ic v(xm.xcol1.xc42.sn)={0.85*vdd}
.ic v(xm.xcol2.xc42.sn)=0
.ic v(xm.xcol3.xc42.sn)={0.85*vdd}
.ic v(xm.xcol4.xc42.sn)=0
.ic v(xm.xcol5.xc42.sn)={0.85*vdd}
.ic v(xm.xcol6.xc42.sn)=0
.ic v(xm.xcol7.xc42.sn)={0.85*vdd}
.ic v(xm.xcol8.xc42.sn)=0
.ic v(xm.xcol9.xc42.sn)={0.85*vdd}
.ic v(xm.xcol10.xc42.sn)=0
.ic v(xm.xcol11.xc42.sn)={0.85*vdd}
.ic v(xm.xcol12.xc42.sn)=0
.ic v(xm.xcol13.xc42.sn)={0.85*vdd}
.ic v(xm.xcol14.xc42.sn)=0
.ic v(xm.xcol15.xc42.sn)={0.85*vdd}

* the other rows of the two whole columns hold checkerboard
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
save v(vdd) v(clk) v(vref) v(xm.sae) v(xm.pre_n) v(xm.xreplica.rblr) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xm.rbl0) v(xm.rbl1) v(xm.rbl2) v(xm.rbl3) v(xm.rbl4) v(xm.rbl5) v(xm.rbl6) v(xm.rbl7) v(xm.rbl8) v(xm.rbl9) v(xm.rbl10) v(xm.rbl11) v(xm.rbl12) v(xm.rbl13) v(xm.rbl14) v(xm.rbl15) v(xm.rwl21) v(xm.rwl42)
tran 5p 15.0000n 0 0.0500n
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level/2
let tenth = vdd_level/10
compose edge_at values 1e-08 1e-08
compose edge_row values 21 21
compose edge_word values 21845 21845
let k = 0
repeat 1
  let t = edge_at[k]
  let from = t - 1n
  let row = edge_row[k]
  set row = "$&row"
  let word = edge_word[k]
  let tclk = -1
  let trwl = -1
  meas tran tclk when v(clk)=half rise=1 td=$&from
  meas tran trwl when v(xm.rwl$row)=half fall=1 td=$&t
  echo "access_read $&k $&tclk $&trwl"
  let tsae_rise = -1
  let tsae_fall = -1
  meas tran tsae_rise when v(xm.sae)=half rise=1 td=$&t
  if (tsae_rise > 0)
    meas tran tsae_fall when v(xm.sae)=half fall=1 td=$&tsae_rise
  end
  echo "access_sae $&k $&tsae_rise $&tsae_fall"
  let tpre_off = -1
  let tpre_on = -1
  meas tran tpre_off when v(xm.pre_n)=half rise=1 td=$&from
  if (tsae_rise > 0)
    meas tran tpre_on when v(xm.pre_n)=half fall=1 td=$&tsae_rise
  end
  echo "access_precharge $&k $&tpre_off $&tpre_on"
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let want = floor(word / 2^$bit) - 2 * floor(word / 2^($bit + 1))
    let tq = -1
    if (want > 0.5)
      meas tran tq when v(q$bit)=half rise=1 td=$&t
    else
      meas tran tq when v(q$bit)=half fall=1 td=$&t
    end
    echo "access_bit $&k $bit $&tq"
  end
  let k = k + 1
end
echo "access_reads_done 1"
compose read_at values 1e-08 1e-08
compose read_word values 21845 21845
let k = 0
repeat 1
  let t = read_at[k]
  let word = read_word[k]
  let tsae = -1
  let vref_at = 0
  meas tran tsae when v(xm.sae)=tenth rise=1 td=$&t
  meas tran vref_at find v(vref) when v(xm.sae)=tenth rise=1 td=$&t
  let one = 10
  let zero = 10
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let want = floor(word / 2^$bit) - 2 * floor(word / 2^($bit + 1))
    let rbl = 20 * want - 10
    meas tran rbl find v(xm.rbl$bit) when v(xm.sae)=tenth rise=1 td=$&t
    if (want > 0.5)
      if (vref_at - rbl < one)
        let one = vref_at - rbl
      end
    else
      if (rbl - vref_at < zero)
        let zero = rbl - vref_at
      end
    end
  end
  if (tsae < 0)
    let one = -1
    let zero = -1
  end
  let one_mv = one * 1000
  let zero_mv = zero * 1000
  if (one < 9)
    echo "signal_one_mv = $&one_mv"
  end
  if (zero < 9)
    echo "signal_zero_mv = $&zero_mv"
  end
  let k = k + 1
end
linearize v(clk) v(xm.xreplica.rblr) v(xm.rbl0) v(xm.rbl1) v(vref) v(xm.sae)
wrdata replica_wave.txt v(clk) v(xm.xreplica.rblr) v(xm.rbl0) v(xm.rbl1) v(vref) v(xm.sae)
echo "wave_from_ns 10"
rusage all
.endc
.end
