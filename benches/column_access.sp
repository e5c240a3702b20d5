* Semkeep column_access bench: read access of one drawn column, short enough for mismatch
* Written by benches/make_decks.py; edit the script, not this file.

.include ../cells/semkeep_sense.sp
.include ../cells/semkeep_column.sp
.include ../cells/semkeep_ctrl.sp
.include ../cells/semkeep_rowdec.sp

* supplies; the input buffers and Q loads have their own
vdd vdd 0 {vdd}
vwl vwl 0 {vwl}
vbench vdd_bench 0 {vdd}

* reference, one column's share of the macro's 1 kOhm source and VREF reservoir
vref_src vref_src 0 {vdd-0.25}
xrref vref_src vref 0 rppd w=0.5u l=28u
xcref 0 vref cap_cmim w=4.5u l=4.5u

* clock and inputs, each through a kit buffer
vclk clk_src 0 pwl(0.0000n 0 5.0000n 0 5.1000n {vdd} 7.5000n {vdd} 7.6000n 0 10.0000n 0 10.1000n {vdd} 12.5000n {vdd} 12.6000n 0 15.0000n 0 15.1000n {vdd} 17.5000n {vdd} 17.6000n 0 20.0000n 0 20.1000n {vdd} 22.5000n {vdd} 22.6000n 0 25.0000n 0 25.1000n {vdd} 27.5000n {vdd} 27.6000n 0)
xbclk clk clk_src vdd_bench 0 sg13g2_buf_2
vre re_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd})
xbre re re_src vdd_bench 0 sg13g2_buf_1
vwe we_src 0 pwl(0.0000n {vdd} 12.5000n {vdd} 12.6000n 0)
xbwe we we_src vdd_bench 0 sg13g2_buf_1
va0 a0_src 0 pwl(0.0000n {vdd} 7.5000n {vdd} 7.6000n 0 17.5000n 0 17.6000n {vdd} 22.5000n {vdd} 22.6000n 0)
xba0 a0 a0_src vdd_bench 0 sg13g2_buf_1
va1 a1_src 0 pwl(0.0000n {vdd} 7.5000n {vdd} 7.6000n 0 17.5000n 0 17.6000n {vdd} 22.5000n {vdd} 22.6000n 0)
xba1 a1 a1_src vdd_bench 0 sg13g2_buf_1
va2 a2_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 17.5000n {vdd} 17.6000n 0 22.5000n 0 22.6000n {vdd})
xba2 a2 a2_src vdd_bench 0 sg13g2_buf_1
va3 a3_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 17.5000n {vdd} 17.6000n 0 22.5000n 0 22.6000n {vdd})
xba3 a3 a3_src vdd_bench 0 sg13g2_buf_1
vd0 d0_src 0 pwl(0.0000n {vdd} 7.5000n {vdd} 7.6000n 0)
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

* control and row decoder as in the macro
xctrl clk re we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 pre_n sae dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 aq0 aq1 aq2 aq3 aq0_n aq1_n aq2_n aq3_n rden wren vdd 0 semkeep_ctrl
xrowdec aq0 aq1 aq2 aq3 aq0_n aq1_n aq2_n aq3_n rden wren rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd vwl 0 semkeep_rowdec

* the drawn column, and the enables' load from the fifteen columns that are not here: the
* wiring of one column as extracted at 24aed3b (7.4 fF on SAE, 0.8 fF on PRE_N) and its
* gates by hand (about 4 and 2.3 fF), fifteen times
xdut rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 pre_n sae dq0 vref q0 vdd 0 semkeep_column
xwsae sae 0 cparasitic c=171f
xwpre pre_n 0 cparasitic c=47f

* next stage on Q
xlq0 qn0 q0 vdd_bench 0 sg13g2_inv_1
xwq0 q0 0 cparasitic c=10f

.control
set num_threads=1
option method=gear
save v(vdd) v(clk) v(sae) v(q0) v(rwl3) v(rwl12)
tran 5p 30.0000n 0 0.5000n
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level/2
let tenth = vdd_level/10
compose edge_at values 2e-08 2.5e-08
compose edge_row values 3 12
compose edge_word values 1 0
let k = 0
repeat 2
  let t = edge_at[k]
  let from = t - 1n
  let row = edge_row[k]
  set row = "$&row"
  let word = edge_word[k]
  let tclk = -1
  let trwl = -1
  meas tran tclk when v(clk)=half rise=1 td=$&from
  meas tran trwl when v(rwl$row)=half fall=1 td=$&t
  echo "access_read $&k $&tclk $&trwl"
  let tsae_rise = -1
  let tsae_fall = -1
  meas tran tsae_rise when v(sae)=half rise=1 td=$&t
  if (tsae_rise > 0)
    meas tran tsae_fall when v(sae)=half fall=1 td=$&tsae_rise
  end
  echo "access_sae $&k $&tsae_rise $&tsae_fall"
  foreach bit 0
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
echo "access_reads_done 2"
rusage all
.endc
.end
