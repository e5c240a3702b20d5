* Semkeep column_cycles bench: one word read twice in a row, one row written twice with opposite data

.include ../cells/semkeep_column.sp
.include ../cells/semkeep_sense.sp
.include ../cells/semkeep_timing.sp
.include ../cells/semkeep_rowdec.sp

* Two columns with the macro's own access timing and row drivers, one cycle every 5 ns from 2 ns:
*   0  write rows 2 to 15 with 1 in both columns, so every 1 is read against fourteen 1s on its RBL
*   1  write row 0 with 1 0
*   2  write row 1 with 0 1
*   3  read row 1, so Q starts at 0 1
*   4  read row 0, Q goes to 1 0
*   5  read row 0 again, Q must hold 1 0
*   6  write row 0 with 1 0, the data it holds
*   7  write row 0 with 0 1
*   8  read row 0, Q must go to 0 1
* Row 0 holds the first write's data before the two writes, so only the second write can give
* the right read.

* supplies; the input buffers and Q loads have their own
vdd vdd 0 {vdd}
vwl vwl 0 {vwl}
vbench vdd_bench 0 {vdd}

* reference, each column on its own share of the 1 kOhm source and VREF reservoir
vref_src vref_src 0 {vdd-0.25}
xrref1 vref_src vref1 0 rppd w=0.5u l=28u
xcref1 0 vref1 cap_cmim w=4.5u l=4.5u
xrref2 vref_src vref2 0 rppd w=0.5u l=28u
xcref2 0 vref2 cap_cmim w=4.5u l=4.5u

* clock, nine cycles at 200 MHz
vclk clk_src 0 pulse(0 {vdd} 2n 0.1n 0.1n 2.4n 5n 9)
xbclk clk clk_src vdd_bench 0 sg13g2_buf_2

* commands and predecoded rows, 1 ns ahead of their clock edge
vre re_src 0 pwl(0 0 16n 0 16.1n {vdd} 31n {vdd} 31.1n 0 41n 0 41.1n {vdd})
xbre re re_src vdd_bench 0 sg13g2_buf_1
vwe we_src 0 pwl(0 {vdd} 16n {vdd} 16.1n 0 31n 0 31.1n {vdd} 41n {vdd} 41.1n 0)
xbwe we we_src vdd_bench 0 sg13g2_buf_1
vpa0 pa0_src 0 pwl(0 0 6n 0 6.1n {vdd} 11n {vdd} 11.1n 0 21n 0 21.1n {vdd})
xbpa0 pa0 pa0_src vdd_bench 0 sg13g2_buf_1
vpa1 pa1_src 0 pwl(0 0 11n 0 11.1n {vdd} 21n {vdd} 21.1n 0)
xbpa1 pa1 pa1_src vdd_bench 0 sg13g2_buf_1
vpa_rest pa_rest_src 0 pwl(0 {vdd} 6n {vdd} 6.1n 0)
xbpa_rest pa_rest pa_rest_src vdd_bench 0 sg13g2_buf_1
vpb pb_src 0 {vdd}
xbpb pb pb_src vdd_bench 0 sg13g2_buf_1

* write data, 0.1 ns after the edge of its write as from the macro's data register
* The second of two writes to one row must not get its data early, or it would have longer to
* overwrite the first.
vdq1 dq1_src 0 pwl(0 {vdd} 12.1n {vdd} 12.2n 0 32.1n 0 32.2n {vdd} 37.1n {vdd} 37.2n 0)
xbdq1 dq1 dq1_src vdd_bench 0 sg13g2_buf_1
vdq2 dq2_src 0 pwl(0 {vdd} 7.1n {vdd} 7.2n 0 12.1n 0 12.2n {vdd} 32.1n {vdd} 32.2n 0 37.1n 0
+ 37.2n {vdd})
xbdq2 dq2 dq2_src vdd_bench 0 sg13g2_buf_1

* access timing, reset held inactive
xtie reset_n vdd 0 sg13g2_tiehi
xtiming clk re we reset_n clk_flop rden wren sae pre_n vdd 0 semkeep_timing

* what the macro hangs on the timing outputs beyond this bench
xwclk_flop clk_flop 0 cparasitic c=16f $ clock pins of the control's other registers
xwrden rden 0 cparasitic c=49f $ 10 fF of wire and 13 row drivers at 3 fF
xwwren wren 0 cparasitic c=49f $ 10 fF of wire and 13 row drivers at 3 fF
xwsae sae 0 cparasitic c=160f $ 14 columns at 7.4 fF of wire and 4 fF of gates, 159.6 fF
xwpre_n pre_n 0 cparasitic c=43f $ 14 columns at 0.8 fF of wire and 2.3 fF of gates, 43.4 fF

* row drivers; one stands for rows 2 to 15, which are written once and then stay deselected
xrow0 rden wren pa0 pb rwl0 wwl0 vdd vwl 0 semkeep_wordline
xrow1 rden wren pa1 pb rwl1 wwl1 vdd vwl 0 semkeep_wordline
xrow_rest rden wren pa_rest pb rwl_rest wwl_rest vdd vwl 0 semkeep_wordline

* the other 14 columns on rows 0 and 1
xwrwl0 rwl0 0 cparasitic c=28f $ 1.5 fF of wire and about 0.5 fF of read device a column
xwrwl1 rwl1 0 cparasitic c=28f $ 1.5 fF of wire and about 0.5 fF of read device a column
xwwwl0 wwl0 0 cparasitic c=35f $ 1.6 fF of wire and about 0.9 fF of write gate a column
xwwwl1 wwl1 0 cparasitic c=35f $ 1.6 fF of wire and about 0.9 fF of write gate a column

* columns at the top level
xcol1 rwl0 rwl1 rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest
+ wwl0 wwl1 wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest
+ pre_n sae dq1 vref1 q1 vdd 0 semkeep_column
xcol2 rwl0 rwl1 rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest
+ wwl0 wwl1 wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest
+ pre_n sae dq2 vref2 q2 vdd 0 semkeep_column

* next stage on Q
xlq1 q1n q1 vdd_bench 0 sg13g2_inv_1
xwq1 q1 0 cparasitic c=10f
xlq2 q2n q2 vdd_bench 0 sg13g2_inv_1
xwq2 q2 0 cparasitic c=10f

.control
set num_threads=1
option method=gear abstol=1e-14
save v(vdd) v(sae) v(q1) v(q2) v(vref1) v(vref2) v(xcol1.rbl) v(xcol2.rbl)
tran 5p 50n 0 0.5n
meas tran vdd_level find v(vdd) at=1n
let tenth = vdd_level/10
let half = vdd_level/2

* reads of row 0 in cycles 4 and 5, and the read after the two writes in cycle 8
let first_read = 22n
let second_read = 27n
let second_end = 32n
let last_read = 42n

* Q held through no second read at all would pass, so that read's SAE must rise in its own cycle
let tsae_second = -1
meas tran tsae_second when v(sae)=tenth rise=1 td=$&second_read
let second_sensed = (tsae_second gt second_read) * (tsae_second lt second_end)

* Q held through the second read
* The window opens once the first read has brought Q within 0.1% of its rail, so 0.1% is the
* least a column can show. A Q that never gets there keeps 100%.
compose held values 1 0
let q_droop_pct = 0
foreach number 0 1
  let column = $number + 1
  set column = "$&column"
  let want = held[$number]
  let t_settled = -1
  let excursion = vdd_level
  if want
    let near_rail = vdd_level * 0.999
    meas tran t_settled when v(q{$column})=$&near_rail rise=1 td=$&first_read
  else
    let near_rail = vdd_level * 0.001
    meas tran t_settled when v(q{$column})=$&near_rail fall=1 td=$&first_read
  end
  if (t_settled gt 0) and (t_settled lt second_end)
    if want
      let q_low = 0
      meas tran q_low min v(q{$column}) from=$&t_settled to=$&second_end
      let excursion = vdd_level - q_low
    else
      let q_high = vdd_level
      meas tran q_high max v(q{$column}) from=$&t_settled to=$&second_end
      let excursion = q_high
    end
  end
  if second_sensed eq 0
    let excursion = vdd_level
  end
  let droop = excursion / vdd_level * 100
  echo "q_droop_pct_column$column = $&droop"
  if droop gt q_droop_pct
    let q_droop_pct = droop
  end
end
echo "q_droop_pct = $&q_droop_pct"

* read after the two writes: Q from the wrong level at SAE to the right one 1 ns after SAE
* falls, and the signal on either side of VREF at SAE
compose rewritten values 0 1
let tsae_rise = -1
let tsae_fall = -1
meas tran tsae_rise when v(sae)=tenth rise=1 td=$&last_read
if tsae_rise gt 0
  meas tran tsae_fall when v(sae)=tenth fall=1 td=$&tsae_rise
end
let in_cycle = (tsae_rise gt last_read) * (tsae_rise lt (last_read + 5n))
let rewrite_errors = 0
let rewrite_signal_mv = 10000
foreach number 0 1
  let column = $number + 1
  set column = "$&column"
  let want = rewritten[$number]
  let level = want * vdd_level
  let q_before = level
  let q_after = vdd_level - level
  let vref_at = 0
  let rbl_at = 20 * want - 10
  meas tran q_before find v(q{$column}) when v(sae)=tenth rise=1 td=$&last_read
  meas tran vref_at find v(vref{$column}) when v(sae)=tenth rise=1 td=$&last_read
  meas tran rbl_at find v(xcol{$column}.rbl) when v(sae)=tenth rise=1 td=$&last_read
  if tsae_fall gt 0
    let tq = tsae_fall + 1n
    meas tran q_after find v(q{$column}) at=$&tq
  end
  let wrong_before = (q_before gt half) ne want
  let right_after = (q_after gt half) eq want
  let rewrite_errors = rewrite_errors + 1 - in_cycle * wrong_before * right_after
  let signal = (vref_at - rbl_at) * (2 * want - 1) * 1000
  echo "rewrite_signal_mv_column$column = $&signal"
  if signal lt rewrite_signal_mv
    let rewrite_signal_mv = signal
  end
end
echo "rewrite_errors = $&rewrite_errors"
echo "rewrite_signal_mv = $&rewrite_signal_mv"
rusage all
.endc
.end
