* Semkeep read_window bench: lowest and highest VREF at which a fresh and an aged 1 and 0 all read

.include ../cells/semkeep_column.sp
.include ../cells/semkeep_sense.sp
.include ../cells/semkeep_timing.sp
.include ../cells/semkeep_rowdec.sp

* Two columns, read with the macro's own access timing and row drivers, in one transient. Rows 2
* to 15 store 1 in both columns, so each 1 is read against fourteen unselected 1s feeding its RBL.
* Row 0 is aged: it takes 1 in column 1 and 0 in column 2, and DQ stays opposite from then on.
* After the 20 us hold, one 40 ns block a VREF step repeats:
*   0 ns   read row 0 at the nominal VREF, in the first block and after a failing one
*   5 ns   write row 1 with the opposite data, the fresh row
*   6 ns   VREF moves to the step value
*   20 ns  read row 1, Q going to its data from the wrong level
*   25 ns  read row 0, Q going back
*   33 ns  VREF returns to the nominal
* A block that passed leaves Q at row 0's data, and the read at 0 ns does the same otherwise, so
* a latch that does not decide cannot pass. Row 0 ages another 40 ns a step, so the last of at
* most 37 steps reads it about 21.5 us after its write.
.param hold = 20u
.param block = 40n
.param tblock = {hold}

* VREF search: 10 mV fine steps, 40 mV coarse, from 800 mV below the nominal to 400 mV above
.param vref_fine = 0.01
.param vref_coarse_steps = 4
.param vref_low_steps = 80
.param vref_high_steps = 40
.param blocks = 40
.csparam tblock = {tblock}
.csparam block = {block}
.csparam blocks = {blocks}
.csparam vref_fine = {vref_fine}
.csparam vref_coarse_steps = {vref_coarse_steps}
.csparam vref_low_steps = {vref_low_steps}
.csparam vref_high_steps = {vref_high_steps}

* supplies; the input buffers and Q loads have their own
vdd vdd 0 {vdd}
vwl vwl 0 {vwl}
vbench vdd_bench 0 {vdd}

* reference: the nominal, plus a step that the search sets before each block
vref_base vref_base 0 {vdd-0.25}
vref_step vref_src vref_base pulse(0 0 {tblock+6n} 1n 1n 26n {block})

* each column on its own share of the 1 kOhm source and VREF reservoir
* Two latches on one share kick VREF twice as hard as in the macro, which lets a 0 read with VREF
* above RBL at ff_hot, so every column gets its own share.
xrref1 vref_src vref1 0 rppd w=0.5u l=28u
xcref1 0 vref1 cap_cmim w=4.5u l=4.5u
xrref2 vref_src vref2 0 rppd w=0.5u l=28u
xcref2 0 vref2 cap_cmim w=4.5u l=4.5u

* clock: writes at 2 and 12 ns (rows 2 to 15, then row 0), low through the hold, then the block
* The edge at 0 ns of a block comes from a pulse of its own that the search turns off.
vclk clk_block 0 pwl(0 0 2n 0 2.1n {vdd} 4.5n {vdd} 4.6n 0 12n 0 12.1n {vdd} 14.5n {vdd} 14.6n 0
+ {tblock} 0 {tblock+5n} 0 {tblock+5.1n} {vdd} {tblock+7.5n} {vdd} {tblock+7.6n} 0
+ {tblock+20n} 0 {tblock+20.1n} {vdd} {tblock+22.5n} {vdd} {tblock+22.6n} 0
+ {tblock+25n} 0 {tblock+25.1n} {vdd} {tblock+27.5n} {vdd} {tblock+27.6n} 0 {tblock+block} 0)
+ r={tblock}
vclk_preset clk_src clk_block pulse(0 {vdd} {tblock} 0.1n 0.1n 2.4n {block})
xbclk clk clk_src vdd_bench 0 sg13g2_buf_2

* commands, predecoded rows and data, each 1 ns ahead of its clock edge
* In the macro the address moves after the edge, once the enables of the last cycle are low.
* Here it moves 1.5 ns after CLK falls instead, which leaves WREN time to fall at ss, 85 C
* before another row is selected. The block repeats from 1 ns after its first edge.
vre re_src 0 pwl(0 0 {tblock-1n} 0 {tblock-0.9n} {vdd} {tblock+1n} {vdd} {tblock+4n} {vdd}
+ {tblock+4.1n} 0 {tblock+19n} 0 {tblock+19.1n} {vdd} {tblock+block+1n} {vdd}) r={tblock+1n}
xbre re re_src vdd_bench 0 sg13g2_buf_1
vwe we_src 0 pwl(0 {vdd} 18n {vdd} 18.1n 0 {tblock+1n} 0 {tblock+4n} 0 {tblock+4.1n} {vdd}
+ {tblock+19n} {vdd} {tblock+19.1n} 0 {tblock+block+1n} 0) r={tblock+1n}
xbwe we we_src vdd_bench 0 sg13g2_buf_1
vpa0 pa0_src 0 pwl(0 0 11n 0 11.1n {vdd} 18n {vdd} 18.1n 0 {tblock-1n} 0 {tblock-0.9n} {vdd}
+ {tblock+1n} {vdd} {tblock+4n} {vdd} {tblock+4.1n} 0 {tblock+24n} 0 {tblock+24.1n} {vdd}
+ {tblock+block+1n} {vdd}) r={tblock+1n}
xbpa0 pa0 pa0_src vdd_bench 0 sg13g2_buf_1
vpa1 pa1_src 0 pwl(0 0 {tblock+1n} 0 {tblock+4n} 0 {tblock+4.1n} {vdd} {tblock+24n} {vdd}
+ {tblock+24.1n} 0 {tblock+block+1n} 0) r={tblock+1n}
xbpa1 pa1 pa1_src vdd_bench 0 sg13g2_buf_1
vpa_rest pa_rest_src 0 pwl(0 {vdd} 11n {vdd} 11.1n 0)
xbpa_rest pa_rest pa_rest_src vdd_bench 0 sg13g2_buf_1
vpb pb_src 0 {vdd}
xbpb pb pb_src vdd_bench 0 sg13g2_buf_1
vdq1 dq1_src 0 pwl(0 {vdd} 18n {vdd} 18.1n 0)
xbdq1 dq1 dq1_src vdd_bench 0 sg13g2_buf_1
vdq2 dq2_src 0 pwl(0 {vdd} 11n {vdd} 11.1n 0 18n 0 18.1n {vdd})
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

* row drivers
* One driver stands for rows 2 to 15. They are written once and stay deselected after it, which
* is all the read sees of them.
xrow0 rden wren pa0 pb rwl0 wwl0 vdd vwl 0 semkeep_wordline
xrow1 rden wren pa1 pb rwl1 wwl1 vdd vwl 0 semkeep_wordline
xrow_rest rden wren pa_rest pb rwl_rest wwl_rest vdd vwl 0 semkeep_wordline

* the other 14 columns on the rows that are read
xwrwl0 rwl0 0 cparasitic c=28f $ 1.5 fF of wire and about 0.5 fF of read device a column
xwrwl1 rwl1 0 cparasitic c=28f $ 1.5 fF of wire and about 0.5 fF of read device a column
xwwwl0 wwl0 0 cparasitic c=35f $ 1.6 fF of wire and about 0.9 fF of write gate a column
xwwwl1 wwl1 0 cparasitic c=35f $ 1.6 fF of wire and about 0.9 fF of write gate a column

* columns at the top level: column 1 ages a 1 and refreshes a 0, column 2 the opposite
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
save v(vdd) v(sae) v(rwl0) v(q1) v(q2) v(vref1) v(vref2) v(xcol1.rbl) v(xcol2.rbl)

* cases in the order of the step line: fresh 1, fresh 0, aged 1, aged 0
compose expect values 1 0 1 0
compose case_column values 2 1 1 2
compose case_fresh values 1 1 0 0
let ok = vector(4)
let signal_mv = vector(4)

* search state, offsets in fine steps from the nominal VREF
* Coarse steps go out from the nominal until one fails, then fine steps go out again from the last
* pass, first below the nominal and then above it. A side whose coarse steps reach its limit ends
* with a passing step, which the pick reports as a range too short.
let units = 0
let side = -1
let coarse = 1
let inner = 0
let outer = 0
let steps = 0
let running = 1
let finished = 1

* The transient pauses 4 ns before the end of each block, so that its reads can be judged and
* the next block set. delete all clears the pause, and with it the save list, which only the
* start of tran reads.
let tstart = tblock
let tpause = tstart + block - 4n
let tstop = tblock + blocks * block
stop when time > $&tpause
tran 5p $&tstop 0 100n
meas tran vdd_level find v(vdd) at=1n
let tenth = vdd_level/10
let half = vdd_level/2
let vref_nominal = vdd_level - 0.25
echo "window_nominal $&vref_nominal"

* first read, RWL to SAE
let trwl = -1
let tsae_first = -1
let from = tblock - 1n
meas tran trwl when v(rwl0)=half fall=1 td=$&from
meas tran tsae_first when v(sae)=half rise=1 td=$&from
let rwl_to_sae_ns = -1
if (trwl gt 0) and (tsae_first gt 0)
  let rwl_to_sae_ns = (tsae_first - trwl) * 1e9
else
  echo "note: the first read has no RWL or no SAE edge"
end
echo "rwl_to_sae_ns = $&rwl_to_sae_ns"

* one block and one line a step, picked apart by benches/pick/window_pick.py
while running
  let tnow = time[length(time) - 1]
  if tnow lt tpause
    echo "error: the transient stopped at $&tnow s, inside the block from $&tstart s"
    let finished = 0
  end

  * each case: SAE inside its own cycle, and Q from the wrong level at SAE to the right one 1 ns
  * after SAE falls
  let offset = units * vref_fine
  let vref_v = vref_nominal + offset
  foreach number 0 1 2 3
    let column = case_column[$number]
    set column = "$&column"
    let edge = tstart + 25n - case_fresh[$number] * 5n
    let level = expect[$number] * vdd_level
    let tsae_rise = -1
    let tsae_fall = -1
    let q_before = level
    let q_after = vdd_level - level
    let vref_at = 0
    let rbl_at = 0
    meas tran tsae_rise when v(sae)=tenth rise=1 td=$&edge
    meas tran q_before find v(q{$column}) when v(sae)=tenth rise=1 td=$&edge
    meas tran vref_at find v(vref{$column}) when v(sae)=tenth rise=1 td=$&edge
    meas tran rbl_at find v(xcol{$column}.rbl) when v(sae)=tenth rise=1 td=$&edge
    if tsae_rise gt 0
      meas tran tsae_fall when v(sae)=tenth fall=1 td=$&tsae_rise
    end
    if tsae_fall gt 0
      let tq = tsae_fall + 1n
      meas tran q_after find v(q{$column}) at=$&tq
    end
    let in_cycle = (tsae_rise gt edge) * (tsae_rise lt (edge + 5n))
    let wrong_before = (q_before gt half) ne expect[$number]
    let right_after = (q_after gt half) eq expect[$number]
    let ok[$number] = in_cycle * wrong_before * right_after
    let signal_mv[$number] = (vref_at - rbl_at) * (2 * expect[$number] - 1) * 1000
  end
  let pass = vecmin(ok) * finished
  echo window_step $&vref_v $&ok $&signal_mv
  let steps = steps + 1

  * next offset
  let limit = vref_high_steps
  if side lt 0
    let limit = vref_low_steps
  end
  let side_done = 0
  if coarse
    if pass
      let inner = units
      if abs(units) ge limit
        let side_done = 1
      else
        let units = units + side * vref_coarse_steps
        if abs(units) gt limit
          let units = side * limit
        end
      end
    else
      let coarse = 0
      let outer = units
      let units = inner + side
    end
  else
    if pass
      let inner = units
      let units = units + side
      if units eq outer
        let side_done = 1
      end
    else
      let side_done = 1
    end
  end

  * a nominal VREF that fails ends the search, and the pick reports it
  if (steps eq 1) and (pass eq 0)
    let running = 0
  end
  if side_done
    if side lt 0
      let side = 1
      let coarse = 1
      let inner = 0
      let units = vref_coarse_steps
    else
      let running = 0
    end
  end
  if finished eq 0
    let running = 0
  end

  * next block
  if running
    let tstart = tstart + block
    let tpause = tstart + block - 4n
    if tpause gt tstop
      echo "error: the search needs more than $&blocks blocks"
      let running = 0
      let finished = 0
    else
      let offset = units * vref_fine
      let trise = tstart + 6n
      let preset = (1 - pass) * vdd_level
      alter @vref_step[pulse] = [ 0 $&offset $&trise 1n 1n 26n $&block ]
      alter @vclk_preset[pulse] = [ 0 $&preset $&tstart 0.1n 0.1n 2.4n $&block ]
      delete all
      stop when time > $&tpause
      resume
    end
  end
end
if finished
  echo "window_steps_done $&steps"
end
rusage all
.endc
.end
