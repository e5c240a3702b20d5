* Semkeep model parameters: sense-latch decision time against the signal at SAE

.include ../cells/semkeep_sense.sp

.param vref_level = {vdd - 0.25}
.param period = 4n

* The PSP models stop on "timestep too small" at the latch edges without gear.
.options method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* reference and read bitline as in the offset bench, each behind 16 kOhm with 25 fF
vref_src vref_far 0 {vref_level}
xr_vref vref_far vref vss rppd w=0.5u l=30.7u
xc_vref vref vss cap_cmim w=4u l=4u

* One signal a cycle, 2 ns ahead of SAE, with the sign alternating so Q moves every time.
* Cycle 0 only sets Q to 0; cycles 1 to 14 are timed.
vrbl_src rbl_far 0 pwl(
+ 0 {vref_level + 0.3}
+ 3n {vref_level + 0.3} 3.05n {vref_level - 0.4}
+ 7n {vref_level - 0.4} 7.05n {vref_level + 0.4}
+ 11n {vref_level + 0.4} 11.05n {vref_level - 0.25}
+ 15n {vref_level - 0.25} 15.05n {vref_level + 0.25}
+ 19n {vref_level + 0.25} 19.05n {vref_level - 0.15}
+ 23n {vref_level - 0.15} 23.05n {vref_level + 0.15}
+ 27n {vref_level + 0.15} 27.05n {vref_level - 0.1}
+ 31n {vref_level - 0.1} 31.05n {vref_level + 0.1}
+ 35n {vref_level + 0.1} 35.05n {vref_level - 0.06}
+ 39n {vref_level - 0.06} 39.05n {vref_level + 0.06}
+ 43n {vref_level + 0.06} 43.05n {vref_level - 0.035}
+ 47n {vref_level - 0.035} 47.05n {vref_level + 0.035}
+ 51n {vref_level + 0.035} 51.05n {vref_level - 0.02}
+ 55n {vref_level - 0.02} 55.05n {vref_level + 0.02})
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
tran 5p 60n 0 100p
let half = 0.5*v(vdd)[0]
let input = v(rbl) - v(vref)

* decision from SAE to Q, each cycle; the signal is taken as the SAE pulse starts
let k = 1
repeat 14
  let edge = 0.95e-9 + k * 4e-9
  let t_sae = -1
  let t_q = -1
  let signal = 9
  meas tran t_sae when v(sae)=$&half rise=1 td=$&edge
  meas tran signal find input at=$&edge
  if signal < 0
    meas tran t_q when v(q)=$&half rise=1 td=$&t_sae
  else
    meas tran t_q when v(q)=$&half fall=1 td=$&t_sae
  end
  let signal_mv = signal * 1000
  let decide_ns = (t_q - t_sae) * 1e9
  echo "decide $&signal_mv $&decide_ns $&t_sae $&t_q"
  let k = k + 1
end
rusage all
.endc
.end
