* semkeep_ctrl input registers: setup and hold of D0 and A0 against CLK

.include ../cells/semkeep_ctrl.sp
.include ../cells/semkeep_rowdec.sp
.include ../cells/semkeep_cell.sp

* offsets of the input edges from the CLK source edge, altered by the search
.param d_rise_setup = 2n d_rise_hold = 2n d_fall_setup = 2n d_fall_hold = 2n
.param a_rise_setup = 2n a_rise_hold = 2n a_fall_setup = 2n a_fall_hold = 2n
.param rise_edge = 7n
.param fall_edge = 17n
.param slew = 50p
.csparam supply = {vdd}
.csparam rise_edge = {rise_edge}
.csparam fall_edge = {fall_edge}

* supplies
vdd vdd 0 {vdd}
vwl vwl 0 {vwl}

* Sources are the complements of the pin levels, because a kit inverter drives every input.
* CLK rises at 2, 7, 12 and 17 ns: load 0, rising test, load 1, falling test. The loads set the
* register's old value, so a test that misses cannot pass on what the one before left. Every D
* input follows D0 and A2 follows A0, because the shared drivers take one source for each group.
vclk clk_src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 4.5n 0 4.55n {vdd} 7n {vdd} 7.05n 0 9.5n 0 9.55n {vdd}
+ 12n {vdd} 12.05n 0 14.5n 0 14.55n {vdd} 17n {vdd} 17.05n 0)
vd d_src 0 pwl(0 {vdd}
+ {rise_edge-d_rise_setup} {vdd} {rise_edge-d_rise_setup+slew} 0
+ {rise_edge+d_rise_hold} 0 {rise_edge+d_rise_hold+slew} {vdd}
+ {rise_edge+2.5n} {vdd} {rise_edge+2.5n+slew} 0
+ {fall_edge-d_fall_setup} 0 {fall_edge-d_fall_setup+slew} {vdd}
+ {fall_edge+d_fall_hold} {vdd} {fall_edge+d_fall_hold+slew} 0)
va02 a02_src 0 pwl(0 {vdd}
+ {rise_edge-a_rise_setup} {vdd} {rise_edge-a_rise_setup+slew} 0
+ {rise_edge+a_rise_hold} 0 {rise_edge+a_rise_hold+slew} {vdd}
+ {rise_edge+2.5n} {vdd} {rise_edge+2.5n+slew} 0
+ {fall_edge-a_fall_setup} 0 {fall_edge-a_fall_setup+slew} {vdd}
+ {fall_edge+a_fall_hold} {vdd} {fall_edge+a_fall_hold+slew} 0)
va13 a13_src 0 {vdd}

* WE stays set, so the clock gate passes every edge to the data register, and RE stays clear
vwe we_src 0 0
vre re_src 0 {vdd}

.include rowdec_loads.sp

.control
set num_threads=1

* search state, one entry a test: D0 rising, D0 falling, A0 rising, A0 falling
* Captured means the register output crosses VDD/2 to the new value within 1.1 times its nominal
* clock-to-output delay and stays there until CLK falls. The first run, with 2 ns of setup and
* hold, gives the nominal delay and is the passing end of every search. The failing end is -1 ns,
* and bisection halves the bracket to 10 ps.
let pass_end = 2e-9
let fail_end = -1e-9
let resolution = 10e-12
let half = supply / 2
compose rising values 1 0 1 0
compose edge values 0 0 0 0
let edge[0] = rise_edge
let edge[1] = fall_edge
let edge[2] = rise_edge
let edge[3] = fall_edge
let low = unitvec(4) * fail_end
let high = unitvec(4) * pass_end
let trial = unitvec(4) * pass_end
let early = unitvec(4) * pass_end
let late = unitvec(4) * pass_end
let nominal = unitvec(4) * 0
let pass = unitvec(4) * 0
let captured = unitvec(4) * 0
let reference_pass = unitvec(4) * 0
let bracketed = unitvec(4) * 0
let setup_at = unitvec(4) * 0
let hold_at = unitvec(4) * 0
let hold_reference = unitvec(4) * 0
let found = unitvec(4) * 0
let setup_found = unitvec(4) * 0
let hold_found = unitvec(4) * 0
let setup_bracketed = unitvec(4) * 0
let hold_bracketed = unitvec(4) * 0
let switched = 0
let value = 0
let k = 0
let mode = 0
let stage = 0
let searching = 1

* stage 0 is the first run, stage 1 the failing end, stage 2 bisection; mode 0 is setup, 1 hold
while searching

  * offsets of this run
  if stage eq 0
    let trial = high
  end
  if stage eq 1
    let trial = low
  end
  if stage eq 2
    let trial = (low + high) / 2
  end
  let early = unitvec(4) * pass_end
  let late = unitvec(4) * pass_end
  if mode eq 0
    let early = trial
  else
    let late = trial
  end
  let k = 0
  foreach input d a
    foreach direction rise fall
      let value = early[k]
      alterparam {$input}_{$direction}_setup = $&value
      let value = late[k]
      alterparam {$input}_{$direction}_hold = $&value
      let k = k + 1
    end
  end

  * reset drops the options and saves made here, so they follow it
  reset
  option method=gear
  save v(clk) v(d0) v(dq0) v(a0) v(aq0)
  tran 5p 19.5n 0 50p
  rusage time

  * each test
  let k = 0
  foreach input d a
    foreach direction rise fall
      let edge_from = edge[k] - 1e-9
      let pin_from = edge[k] - 2.4e-9
      let window_end = edge[k] + 2.4e-9
      meas tran t_edge when v(clk)=$&half rise=1 td=$&edge_from
      meas tran t_arrive when v({$input}0)=$&half cross=1 td=$&pin_from
      meas tran t_change when v({$input}0)=$&half cross=2 td=$&pin_from
      let setup_at[k] = t_edge - t_arrive
      let hold_at[k] = t_change - t_edge

      * nominal clock to output
      if stage eq 0
        meas tran q_before find v({$input}q0) at=$&t_edge
        meas tran q_after find v({$input}q0) at=$&window_end
        let switched = rising[k] * (q_before lt half) * (q_after gt half)
        let switched = switched + (1 - rising[k]) * (q_before gt half) * (q_after lt half)
        if switched
          meas tran t_out when v({$input}q0)=$&half cross=1 td=$&t_edge
          let nominal[k] = t_out - t_edge
        end
        let captured[k] = switched
      end

      let deadline = t_edge + 1.1 * nominal[k]
      meas tran q_low min v({$input}q0) from=$&deadline to=$&window_end
      meas tran q_high max v({$input}q0) from=$&deadline to=$&window_end
      let pass[k] = rising[k] * (q_low gt half) + (1 - rising[k]) * (q_high lt half)
      let k = k + 1
    end
  end

  * next stage
  if stage eq 0
    let reference_pass = captured * pass
    let bracketed = reference_pass
    let found = setup_at
    let hold_reference = hold_at
    let stage = 1
  else
    if stage eq 1
      let bracketed = bracketed * (1 - pass)
      let stage = 2
    else
      let high = pass * trial + (1 - pass) * high
      let low = pass * low + (1 - pass) * trial
      if mode eq 0
        let found = pass * setup_at + (1 - pass) * found
      else
        let found = pass * hold_at + (1 - pass) * found
      end
      if high[0] - low[0] le resolution
        if mode eq 0
          let setup_found = found
          let setup_bracketed = bracketed
          let found = hold_reference
          let bracketed = reference_pass
          let low = unitvec(4) * fail_end
          let high = unitvec(4) * pass_end
          let mode = 1
          let stage = 1
        else
          let hold_found = found
          let hold_bracketed = bracketed
          let searching = 0
        end
      end
    end
  end
end

* results at the pins, from the last passing run of each search
let pass_ns = pass_end * 1e9
let fail_ns = fail_end * 1e9
let k = 0
foreach input d a
  foreach direction rise fall
    if captured[k]
      let value = nominal[k] * 1e9
      echo "clk_to_{$input}q0_{$direction}_ns = $&value"
    else
      echo "error: {$input}q0 did not switch for {$input}0 {$direction} with 2 ns of setup and hold"
    end
    if setup_bracketed[k]
      let value = setup_found[k] * 1e9
      echo "setup_{$input}0_{$direction}_ns = $&value"
    else
      echo "error: setup of {$input}0 {$direction} not bracketed between $&fail_ns and $&pass_ns ns"
    end
    if hold_bracketed[k]
      let value = hold_found[k] * 1e9
      echo "hold_{$input}0_{$direction}_ns = $&value"
    else
      echo "error: hold of {$input}0 {$direction} not bracketed between $&fail_ns and $&pass_ns ns"
    end
    let k = k + 1
  end
end
if vecmin(setup_bracketed) gt 0
  let value = vecmax(setup_found) * 1e9
  echo "setup_ns = $&value"
else
  echo "error: no setup_ns, a setup search did not bracket its edge"
end
if vecmin(hold_bracketed) gt 0
  let value = vecmax(hold_found) * 1e9
  echo "hold_ns = $&value"
else
  echo "error: no hold_ns, a hold search did not bracket its edge"
end
.endc

.end
