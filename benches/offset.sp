* semkeep_sense input offset: slow RBL ramp across VREF, one decision per SAE cycle

.include ../cells/semkeep_sense.sp

.param vref_level = {vdd - 0.25}
.param period = 4n
.param ramp_span = 24m
.param ramp_cycles = 16

* The PSP models stop on "timestep too small" at the latch edges without gear.
.options method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* reference: 1 kOhm shared by 16 latches, so 16 kOhm and a 25 fF share of the reservoir here
vref_src vref_far 0 {vref_level}
xr_vref vref_far vref vss rppd w=0.5u l=30.7u
xc_vref vref vss cap_cmim w=4u l=4u

* read bitline with the column's 25 fF, behind the same 16 kOhm as VREF
* In the macro both inputs are mostly capacitive while the latch decides, so the kick must
* recover equally on both sides. A 4 kOhm RBL source moved the offset by about 20 mV.
* Cycles 1 to 3 carry -100, +100 and -100 mV for the decision time, then the ramp starts
* 2 ns before cycle 4 and falls by 3 mV per cycle.
vrbl_src rbl_far 0 pwl(
+ 0 {vref_level - 0.1}
+ 3n {vref_level - 0.1} 3.05n {vref_level + 0.1}
+ 7n {vref_level + 0.1} 7.05n {vref_level - 0.1}
+ 11n {vref_level - 0.1} 11.05n {vref_level + ramp_span}
+ {11n + ramp_cycles*period} {vref_level - ramp_span})
xr_rbl rbl_far rbl vss rppd w=0.5u l=30.7u
xc_rbl rbl vss cap_cmim w=4u l=4u

* SAE through two kit inverters
vsae_src sae_in 0 pulse(0 {vdd} 0.95n 50p 50p 1.45n {period})
xsae_1 sae_b sae_in vdd vss sg13g2_inv_1
xsae_2 sae sae_b vdd vss sg13g2_inv_2

* latch under test
xdut rbl vref sae q vdd vss semkeep_sense

* next stage and wire on Q
xload q_next q vdd vss sg13g2_inv_1
xc_q q vss cparasitic c=10f

.control
set num_threads=1
save v(q) v(sae) v(rbl) v(vref) v(vdd)
tran 5p 79n 0 100p

let half = 0.5*v(vdd)[0]
let tick = 0.1*v(vdd)[0]
let clock = 4e-9
let first_edge = 0.95e-9
let input = v(rbl) - v(vref)

* decision time at 100 mV, both directions
let t_sae_fall = -1
let t_q_fall = -1
let t_sae_rise = -1
let t_q_rise = -1
meas tran t_sae_fall when v(sae)=$&half rise=2
meas tran t_q_fall when v(q)=$&half fall=1 td=4.5n
meas tran t_sae_rise when v(sae)=$&half rise=3
meas tran t_q_rise when v(q)=$&half rise=1 td=8.5n
if t_sae_fall > 0 and t_q_fall > t_sae_fall and t_q_fall < t_sae_fall + 2e-9 and t_sae_rise > 0 and t_q_rise > t_sae_rise and t_q_rise < t_sae_rise + 2e-9
  let t_decide = 1e9*max(t_q_fall - t_sae_fall, t_q_rise - t_sae_rise)
  echo "t_decide_ns = $&t_decide"
else
  echo "error: no decision within a cycle at 100 mV"
end

* ramp start must read 0, then the first rise of Q is the flip
let q_start = 99
meas tran q_start find v(q) at=16n
let t_flip = -1
meas tran t_flip when v(q)=$&half rise=1 td=16n
if q_start < tick and t_flip > 16e-9
  let flip_cycle = floor((t_flip - first_edge)/clock)
  let t_at = first_edge + flip_cycle*clock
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
