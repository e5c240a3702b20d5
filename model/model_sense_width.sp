* Semkeep model parameters: shortest SAE pulse after which the sense latch still reads

.include ../cells/semkeep_sense.sp

.param vref_level = {vdd - 0.25}

* signal under test, the signal that sets Q against it, and the width of the SAE pulse under test,
* stepped by the control section
.param signal = 0.1
.param preset = -0.3
.param width = 1n

* The PSP models stop on "timestep too small" at the latch edges without gear.
.options method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* reference and read bitline as in the decision deck, each behind 16 kOhm with 25 fF
vref_src vref_far 0 {vref_level}
xr_vref vref_far vref vss rppd w=0.5u l=30.7u
xc_vref vref vss cap_cmim w=4u l=4u

* A long read of the opposite signal sets Q first, so that a read under test which does not finish
* leaves Q at the wrong level. The signal under test arrives 2 ns ahead of its SAE.
vrbl_src rbl_far 0 pwl(0 {vref_level + preset} 3n {vref_level + preset} 3.05n {vref_level + signal})
xr_rbl rbl_far rbl vss rppd w=0.5u l=30.7u
xc_rbl rbl vss cap_cmim w=4u l=4u

* SAE through two kit inverters: 1.45 ns for the presetting read, then the pulse under test
vsae_src sae_in 0 pwl(0 0 0.95n 0 1n {vdd} 2.45n {vdd} 2.5n 0 4.95n 0 5n {vdd}
+ {5e-9 + width} {vdd} {5.05e-9 + width} 0)
xsae_1 sae_b sae_in vdd vss sg13g2_inv_1
xsae_2 sae sae_b vdd vss sg13g2_inv_2

* latch under test
xdut rbl vref sae q vdd vss semkeep_sense

* next stage and wire on Q
xload q_next q vdd vss sg13g2_inv_1
xc_q q vss cparasitic c=10f

.control
set num_threads=1
foreach level -0.4 -0.25 -0.1 0.1 0.25 0.4
  set opposite = 0.3
  if $level > 0
    set opposite = -0.3
  end

  * Halve the interval between a source pulse too short to read and one long enough, seven
  * times. The widths logged are those measured at SAE, at VDD/2.
  set too_short = 0.15e-9
  set long_enough = 1.8e-9
  set width_read = -1
  set width_lost = -1
  set preset_lost = 0
  repeat 7
    destroy all
    let width = ($too_short + $long_enough) / 2
    alterparam signal = $level
    alterparam preset = $opposite
    alterparam width = $&width
    reset
    save v(q) v(sae) v(vdd)
    tran 5p 9n 0 100p
    rusage all
    let half = 0.5*v(vdd)[0]
    let high = 0.9*v(vdd)[0]
    let low = 0.1*v(vdd)[0]

    * Q before and after the read under test; a missing pulse reads as width 0
    let q_before = -9
    let q_after = -9
    let t_rise = -1
    let t_fall = -1
    meas tran q_before find v(q) at=4.9n
    meas tran q_after find v(q) at=8.9n
    meas tran t_rise when v(sae)=$&half rise=1 td=4n
    meas tran t_fall when v(sae)=$&half fall=1 td=4n
    let pulse_ns = 0
    if t_rise > 0
      if t_fall > t_rise
        let pulse_ns = (t_fall - t_rise) * 1e9
      end
    end

    * a stored 1 gives a signal below VREF and Q high
    let preset_set = 0
    let reads = 0
    if $level < 0
      if q_before < low
        let preset_set = 1
      end
      if q_after > high
        let reads = 1
      end
    else
      if q_before > high
        let preset_set = 1
      end
      if q_after < low
        let reads = 1
      end
    end
    if preset_set < 1
      set preset_lost = 1
    end
    if reads > 0
      set long_enough = "$&width"
      set width_read = "$&pulse_ns"
    else
      set too_short = "$&width"
      set width_lost = "$&pulse_ns"
    end
  end
  let signal_mv = $level * 1000
  echo "sae_min $&signal_mv $width_read $width_lost $preset_lost"
end
.endc
.end
