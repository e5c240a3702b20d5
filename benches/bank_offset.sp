* semkeep_sense input offset on the bank's 78 fF bitline: slow RBL ramp across VREF, one decision per SAE cycle

.include ../cells/semkeep_sense.sp

.param vref_level = {vdd - 0.25}
.param period = 4n
.param ramp_span = 24m
.param ramp_cycles = 16
.param ramp_start = 19n

* The PSP models stop on "timestep too small" at the latch edges without gear.
.options method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* reference: 1 kOhm and 1.25 pF shared by 16 latches
vref_src vref_far 0 {vref_level}
xr_vref vref_far vref vss rppd w=0.5u l=30.7u    $ 16 kOhm, one latch's share of the 1 kOhm
xc_vref vref vss cap_cmim w=7.15u l=7.15u       $ 78 fF, one sixteenth of the reservoir

* read bitline, behind the same 16 kOhm as VREF
* Both inputs are mostly capacitive while the latch decides, so the kick must recover equally on
* both sides. Each input settles with a time constant of about 1.4 ns, and a step from -100 to
* +100 mV between reads 4 ns apart left only about +50 mV at the second read, so the reads that
* time the decision are 8 ns apart.
* The first read at +100 mV leaves Q at 0, then -100 and +100 mV time the decision. The ramp
* starts from the +100 mV side, so RBL still falls at every read while it settles, and from the
* fourth read on it drops by 3 mV per cycle.
vrbl_src rbl_far 0 pwl(
+ 0 {vref_level + 0.1}
+ 3n {vref_level + 0.1} 3.05n {vref_level - 0.1}
+ 11n {vref_level - 0.1} 11.05n {vref_level + 0.1}
+ {ramp_start} {vref_level + 0.1} {ramp_start + 50p} {vref_level + ramp_span}
+ {ramp_start + 50p + ramp_cycles*period} {vref_level - ramp_span})
xr_rbl rbl_far rbl vss rppd w=0.5u l=30.7u      $ 16 kOhm, as VREF
xc_rbl rbl vss cap_cmim w=7.15u l=7.15u         $ 78 fF, 64 cells, precharge and write driver

* SAE through two kit inverters
* Three reads 8 ns apart, then one every period from 20.95 ns. The two pulse sources in series
* never overlap.
vsae_timing sae_in sae_ramp pulse(0 {vdd} 0.95n 50p 50p 1.45n {2*period} 3)
vsae_ramp sae_ramp 0 pulse(0 {vdd} {ramp_start + 1.95n} 50p 50p 1.45n {period})
xsae_1 sae_b sae_in vdd vss sg13g2_inv_1
xsae_2 sae sae_b vdd vss sg13g2_inv_2                $ one latch on an inv_2 sees a sharp SAE edge

* latch under test
xdut rbl vref sae q vdd vss semkeep_sense

* next stage and wire on Q
xload q_next q vdd vss sg13g2_inv_1
xc_q q vss cparasitic c=10f                          $ the wire that the macro benches put on Q

.control
set num_threads=1
save v(q) v(sae) v(rbl) v(vref) v(vdd)
tran 5p 87n 0 100p

let half = 0.5*v(vdd)[0]
let tick = 0.1*v(vdd)[0]
let clock = 4e-9
let ramp_edge = 20.95e-9
let input = v(rbl) - v(vref)

* decision time at about 100 mV, both directions
let t_sae_rise = -1
let t_q_rise = -1
let t_sae_fall = -1
let t_q_fall = -1
meas tran t_sae_rise when v(sae)=$&half rise=2
meas tran t_q_rise when v(q)=$&half rise=1 td=8.5n
meas tran t_sae_fall when v(sae)=$&half rise=3
meas tran t_q_fall when v(q)=$&half fall=1 td=16.5n
if t_sae_rise > 0 and t_q_rise > t_sae_rise and t_q_rise < t_sae_rise + 2e-9 and t_sae_fall > 0 and t_q_fall > t_sae_fall and t_q_fall < t_sae_fall + 2e-9
  let t_decide = 1e9*max(t_q_fall - t_sae_fall, t_q_rise - t_sae_rise)
  echo "t_decide_ns = $&t_decide"
else
  echo "error: no decision within a cycle at 100 mV"
end

* the smaller input of the two timed reads, which the 1.4 ns inputs leave a little short of 100 mV
let d_low = 1
let d_high = -1
meas tran d_low find input at=8.95n
meas tran d_high find input at=16.95n
let decide_input = 1e3*min(-d_low, d_high)
echo "decide_input_mv = $&decide_input"

* the first ramp read must leave Q at 0, then the first rise of Q is the flip
let q_start = 99
meas tran q_start find v(q) at=24n
let t_flip = -1
meas tran t_flip when v(q)=$&half rise=1 td=24n
if q_start < tick and t_flip > 24e-9
  let flip_cycle = floor((t_flip - ramp_edge)/clock)
  let t_at = ramp_edge + flip_cycle*clock
  let t_before = t_at - clock
  let d_at = 1
  let d_before = -1
  * input sampled as the SAE pulse starts, just ahead of the kick
  meas tran d_at find input at=$&t_at
  meas tran d_before find input at=$&t_before
  if d_at < d_before
    let offset = 500*(d_at + d_before)
    echo "offset_mv = $&offset"
  else
    echo "error: flip cycle does not follow a falling input"
  end
else
  echo "error: no flip of Q within the ramp"
end
rusage all
.endc

.end
