* Semkeep read_window bench: lowest and highest VREF at which a fresh and an aged 1 and 0 all read

.include ../cells/semkeep_column.sp
.include ../cells/semkeep_sense.sp

* Four columns: 1 fresh, 0 fresh, 1 aged, 0 aged. Row 1 of each holds the opposite data and is read
* first at the nominal VREF, so Q starts every measured read at the wrong level and a latch that
* does not decide cannot pass. VREF then moves to the step value and row 0 is read. The aged columns
* wrote row 0 20 us before, with WBL opposite since, and the fresh columns wrote it again 12 ns
* before the read. Each step is one transient, rerun with alterparam.
.param hold = 20u
.param tread = {hold + 8n}
.param tpreset = {tread - 20n}

* VREF search: 10 mV fine steps, 40 mV coarse, from 800 mV below the nominal to 400 mV above
.param vref_offset = 0
.param vref_fine = 0.01
.param vref_coarse_steps = 4
.param vref_low_steps = 80
.param vref_high_steps = 40
.csparam tread = {tread}
.csparam vref_fine = {vref_fine}
.csparam vref_coarse_steps = {vref_coarse_steps}
.csparam vref_low_steps = {vref_low_steps}
.csparam vref_high_steps = {vref_high_steps}

* supplies
vdd vdd 0 {vdd}
vwl vwl 0 {vwl}

* reference: nominal through the preset read, then the step value, 16 ns before the measured read
vref_src vref_src 0 pwl(0 {vdd-0.25} {tpreset+3n} {vdd-0.25} {tpreset+4n} {vdd-0.25+vref_offset})

* each column on its own share of the 1 kOhm source and VREF reservoir
* Two latches on one share kick VREF twice as hard as in the macro, which lets a 0 read with VREF
* above RBL at ff_hot, so every column gets its own share.
xrref1 vref_src vref1 0 rppd w=0.5u l=28u
xcref1 0 vref1 cap_cmim w=4.5u l=4.5u
xrref2 vref_src vref2 0 rppd w=0.5u l=28u
xcref2 0 vref2 cap_cmim w=4.5u l=4.5u
xrref3 vref_src vref3 0 rppd w=0.5u l=28u
xcref3 0 vref3 cap_cmim w=4.5u l=4.5u
xrref4 vref_src vref4 0 rppd w=0.5u l=28u
xcref4 0 vref4 cap_cmim w=4.5u l=4.5u

* write data: opposite for row 1, data for the other rows, then opposite for the hold
vdq1 dq1_src 0 pwl(0 0 4.5n 0 4.6n {vdd} 8.5n {vdd} 8.6n 0 {tread-16n} 0 {tread-15.9n} {vdd} {tread-11.5n} {vdd} {tread-11.4n} 0)
vdq2 dq2_src 0 pwl(0 {vdd} 4.5n {vdd} 4.6n 0 8.5n 0 8.6n {vdd} {tread-16n} {vdd} {tread-15.9n} 0 {tread-11.5n} 0 {tread-11.4n} {vdd})
vdq3 dq3_src 0 pwl(0 0 4.5n 0 4.6n {vdd} 8.5n {vdd} 8.6n 0)
vdq4 dq4_src 0 pwl(0 {vdd} 4.5n {vdd} 4.6n 0 8.5n 0 8.6n {vdd})
xbdq1 dq1 dq1_src vdd 0 sg13g2_buf_1
xbdq2 dq2 dq2_src vdd 0 sg13g2_buf_1
xbdq3 dq3 dq3_src vdd 0 sg13g2_buf_1
xbdq4 dq4 dq4_src vdd 0 sg13g2_buf_1

* write wordlines from hv inverters at VWL: row 1 first, then the data rows, again for the fresh columns
vwwlp wwlp_n 0 pwl(0 {vwl} 2n {vwl} 2.1n 0 4n 0 4.1n {vwl})
xmwpp wwlp wwlp_n vwl vwl sg13_hv_pmos w=3u l=0.45u
xmwpn wwlp wwlp_n 0 0 sg13_hv_nmos w=1.2u l=0.45u
vwwla wwla_n 0 pwl(0 {vwl} 6n {vwl} 6.1n 0 8n 0 8.1n {vwl})
xmwap wwla wwla_n vwl vwl sg13_hv_pmos w=3u l=0.45u
xmwan wwla wwla_n 0 0 sg13_hv_nmos w=1.2u l=0.45u
vwwlf wwlf_n 0 pwl(0 {vwl} 6n {vwl} 6.1n 0 8n 0 8.1n {vwl} {tread-14n} {vwl} {tread-13.9n} 0 {tread-12n} 0 {tread-11.9n} {vwl})
xmwfp wwlf wwlf_n vwl vwl sg13_hv_pmos w=3u l=0.45u
xmwfn wwlf wwlf_n 0 0 sg13_hv_nmos w=1.2u l=0.45u

* reads: row 1 at tpreset, row 0 at tread; precharge off, RWL down, SAE, then all back
vpre pre_src 0 pwl(0 0 {tpreset} 0 {tpreset+0.1n} {vdd} {tpreset+2.1n} {vdd} {tpreset+2.2n} 0
+ {tread} 0 {tread+0.1n} {vdd} {tread+2.1n} {vdd} {tread+2.2n} 0)
xbpre pre_n pre_src vdd 0 sg13g2_buf_4
vrd1 rd1_src 0 pwl(0 {vdd} {tpreset+0.3n} {vdd} {tpreset+0.4n} 0 {tpreset+1.6n} 0 {tpreset+1.7n} {vdd})
xbrd1 rwl1 rd1_src vdd 0 sg13g2_buf_8
vrd0 rd0_src 0 pwl(0 {vdd} {tread+0.3n} {vdd} {tread+0.4n} 0 {tread+1.6n} 0 {tread+1.7n} {vdd})
xbrd0 rwl0 rd0_src vdd 0 sg13g2_buf_8
vidle idle_src 0 {vdd}
xbidle rwl_idle idle_src vdd 0 sg13g2_buf_8
vsae sae_src 0 pwl(0 0 {tpreset+1.1n} 0 {tpreset+1.2n} {vdd} {tpreset+2.0n} {vdd} {tpreset+2.1n} 0
+ {tread+1.1n} 0 {tread+1.2n} {vdd} {tread+2.0n} {vdd} {tread+2.1n} 0)
xbsae sae sae_src vdd 0 sg13g2_buf_2

* columns at the top level, fresh ones on wwlf and aged ones on wwla
xcol1 rwl0 rwl1 rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle
+ wwlf wwlp wwlf wwlf wwlf wwlf wwlf wwlf wwlf wwlf wwlf wwlf wwlf wwlf wwlf wwlf pre_n sae dq1 vref1 q1 vdd 0 semkeep_column
xcol2 rwl0 rwl1 rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle
+ wwlf wwlp wwlf wwlf wwlf wwlf wwlf wwlf wwlf wwlf wwlf wwlf wwlf wwlf wwlf wwlf pre_n sae dq2 vref2 q2 vdd 0 semkeep_column
xcol3 rwl0 rwl1 rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle
+ wwla wwlp wwla wwla wwla wwla wwla wwla wwla wwla wwla wwla wwla wwla wwla wwla pre_n sae dq3 vref3 q3 vdd 0 semkeep_column
xcol4 rwl0 rwl1 rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle
+ wwla wwlp wwla wwla wwla wwla wwla wwla wwla wwla wwla wwla wwla wwla wwla wwla pre_n sae dq4 vref4 q4 vdd 0 semkeep_column

* next stage on Q
xlq1 q1n q1 vdd 0 sg13g2_inv_1
xlq2 q2n q2 vdd 0 sg13g2_inv_1
xlq3 q3n q3 vdd 0 sg13g2_inv_1
xlq4 q4n q4 vdd 0 sg13g2_inv_1

.control
set num_threads=1
let stop = tread + 4n
compose expect values 1 0 1 0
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

* one line per step, picked apart by benches/window_pick.py
while running
  let offset = units * vref_fine
  alterparam vref_offset = $&offset
  reset

  * reset drops the options and saves of the control section, so they are set after it
  option method=gear abstol=1e-14
  save v(vdd) v(sae) v(q1) v(q2) v(q3) v(q4) v(vref1) v(vref2) v(vref3) v(vref4) v(xcol1.rbl) v(xcol2.rbl) v(xcol3.rbl) v(xcol4.rbl)
  tran 5p $&stop 0 100n
  meas tran vdd_level find v(vdd) at=1n
  let tenth = vdd_level/10
  let half = vdd_level/2
  let vref_nominal = vdd_level - 0.25
  let vref_v = vref_nominal + offset
  if steps eq 0
    echo "window_nominal $&vref_nominal"
  end

  * Q one ns after SAE falls; the NAND latch holds it, so the six-digit time is close enough here
  let tsae_end = -1
  meas tran tsae_end when v(sae)=tenth fall=2
  let tq = tsae_end + 1n

  * each column: Q must go from the wrong level at SAE to the right one after it
  foreach number 1 2 3 4
    let column = $number - 1
    let level = expect[column] * vdd_level
    let q_before = level
    let q_after = vdd_level - level
    let vref_at = 0
    let rbl_at = 0
    meas tran q_before find v(q{$number}) when v(sae)=tenth rise=2
    meas tran q_after find v(q{$number}) at=$&tq
    meas tran vref_at find v(vref{$number}) when v(sae)=tenth rise=2
    meas tran rbl_at find v(xcol{$number}.rbl) when v(sae)=tenth rise=2
    let ok[column] = ((q_before gt half) ne expect[column]) * ((q_after gt half) eq expect[column])
    let signal_mv[column] = (vref_at - rbl_at) * (2 * expect[column] - 1) * 1000
  end
  let pass = vecmin(ok)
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
  destroy all
end
echo "window_steps_done $&steps"
rusage all
.endc
.end
