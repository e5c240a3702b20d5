* semkeep_sense nominal offset: RBL held at VREF plus a fixed difference, bisected one read at a time

.include ../cells/semkeep_sense.sp

.param vref_level = {vdd - 0.25}
.param delta_mv = 0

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
* The first read, at +100 mV, leaves Q at 0, so every trial flips from the stored-0 side as the
* ramp of the offset bench does. RBL then moves to the trial's difference 6.4 ns ahead of the
* second read, 16 time constants of the source, so it has settled to well under 1 uV.
vrbl_src rbl_far 0 pwl(0 {vref_level + 0.1} 2.5n {vref_level + 0.1} 2.55n {vref_level + delta_mv*1m})
xr_rbl rbl_far rbl vss rppd w=0.5u l=30.7u
xc_rbl rbl vss cap_cmim w=4u l=4u

* SAE through two kit inverters, the offset bench's pulse with 8 ns between reads
vsae_src sae_in 0 pulse(0 {vdd} 0.95n 50p 50p 1.45n 8n)
xsae_1 sae_b sae_in vdd vss sg13g2_inv_1
xsae_2 sae sae_b vdd vss sg13g2_inv_2

* latch under test
xdut rbl vref sae q vdd vss semkeep_sense

* next stage and wire on Q
xload q_next q vdd vss sg13g2_inv_1
xc_q q vss cparasitic c=10f

.control
set num_threads=1

* bracket ends first, then eight halvings: 40 mV / 2^8 = 0.16 mV
compose ends values -20 20
let low = -20
let high = 20
let trial = 0
let trials = 10
let delta = 0
let decision = 0
let q_first = 0
let q_read = 0
let level = 0

* one line per trial, picked apart by benches/pick/offset_pick.py
while trial lt trials
  if trial lt 2
    let delta = ends[trial]
  else
    let delta = (low + high)/2
  end
  alterparam delta_mv = $&delta
  reset

  * reset drops the options and saves of the control section, so they are set after it
  option method=gear reltol=1e-4
  save v(q) v(vdd)
  tran 5p 12n 0 100p
  rusage all

  * Q after each read, once SAE has fallen; the first read must leave a clean 0
  let level = 0
  let q_first = 99
  meas tran level find v(vdd) at=1n
  let q_read = 0.5*level
  meas tran q_first find v(q) at=4n
  meas tran q_read find v(q) at=12n
  let decision = q_read gt 0.5*level
  if q_first gt 0.1*level
    echo "error: the read at +100 mV left Q at $&q_first V"
  end
  if (q_read gt 0.1*level) and (q_read lt 0.9*level)
    echo "error: Q at $&q_read V after the read at $&delta mV"
  end
  echo "offset_trial $&delta $&decision"

  * a 1 means RBL read below VREF, so the offset lies above this difference
  if trial ge 2
    if decision
      let low = delta
    else
      let high = delta
    end
  end
  let trial = trial + 1
  destroy all
end
.endc

.end
