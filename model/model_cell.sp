* Semkeep model parameters: read-bitline drop against the storage node and the time since RWL fell

.include ../cells/semkeep_rowdec.sp
.include ../cells/semkeep_cell.sp
.include ../cells/semkeep_precharge.sp

* write-bitline level, as a share of VDD, stepped by the control section
.param level = 1

* read-bitline capacitance; the model bench sets the drawn column's
.param c_rbl = 20f

* supplies
vdd vdd 0 {vdd}
vwl vwl 0 {vwl}

* One wordline driver of the row decoder, both predecode lines high. Sources are complements,
* because a kit inverter drives every input. Write from 1 to 3 ns, precharge off from 4.5 ns,
* read from 5 to 9 ns.
vsel sel_src 0 0
vpre pre_src 0 pwl(0 {vdd} 4.5n {vdd} 4.55n 0)
xbpre pre_n pre_src vdd 0 sg13g2_inv_4
vwren wren_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd})
vrden rden_src 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 9n 0 9.05n {vdd})
xbsel sel sel_src vdd 0 sg13g2_inv_1
xbwren wren wren_src vdd 0 sg13g2_inv_1
xbrden rden rden_src vdd 0 sg13g2_inv_1
xwl rden wren sel sel rwl wwl vdd vwl 0 semkeep_wordline
xwrwl rwl 0 cparasitic c=10f
xwwwl wwl 0 cparasitic c=10f

* write bitline at the level under test, behind about 1 kOhm
vwbl wbl_src 0 {level*vdd}
xrwbl wbl_src wbl 0 rppd w=0.5u l=1.8u

* 16 cells on the row, all at the same level, the worst load on RWL, each on its own bitline
xc0 wbl wwl rbl0 rwl 0 semkeep_cell
xp0 rbl0 pre_n vdd semkeep_precharge
xl0 rbl0 0 cparasitic c={c_rbl}
xc1 wbl wwl rbl1 rwl 0 semkeep_cell
xp1 rbl1 pre_n vdd semkeep_precharge
xl1 rbl1 0 cparasitic c={c_rbl}
xc2 wbl wwl rbl2 rwl 0 semkeep_cell
xp2 rbl2 pre_n vdd semkeep_precharge
xl2 rbl2 0 cparasitic c={c_rbl}
xc3 wbl wwl rbl3 rwl 0 semkeep_cell
xp3 rbl3 pre_n vdd semkeep_precharge
xl3 rbl3 0 cparasitic c={c_rbl}
xc4 wbl wwl rbl4 rwl 0 semkeep_cell
xp4 rbl4 pre_n vdd semkeep_precharge
xl4 rbl4 0 cparasitic c={c_rbl}
xc5 wbl wwl rbl5 rwl 0 semkeep_cell
xp5 rbl5 pre_n vdd semkeep_precharge
xl5 rbl5 0 cparasitic c={c_rbl}
xc6 wbl wwl rbl6 rwl 0 semkeep_cell
xp6 rbl6 pre_n vdd semkeep_precharge
xl6 rbl6 0 cparasitic c={c_rbl}
xc7 wbl wwl rbl7 rwl 0 semkeep_cell
xp7 rbl7 pre_n vdd semkeep_precharge
xl7 rbl7 0 cparasitic c={c_rbl}
xc8 wbl wwl rbl8 rwl 0 semkeep_cell
xp8 rbl8 pre_n vdd semkeep_precharge
xl8 rbl8 0 cparasitic c={c_rbl}
xc9 wbl wwl rbl9 rwl 0 semkeep_cell
xp9 rbl9 pre_n vdd semkeep_precharge
xl9 rbl9 0 cparasitic c={c_rbl}
xc10 wbl wwl rbl10 rwl 0 semkeep_cell
xp10 rbl10 pre_n vdd semkeep_precharge
xl10 rbl10 0 cparasitic c={c_rbl}
xc11 wbl wwl rbl11 rwl 0 semkeep_cell
xp11 rbl11 pre_n vdd semkeep_precharge
xl11 rbl11 0 cparasitic c={c_rbl}
xc12 wbl wwl rbl12 rwl 0 semkeep_cell
xp12 rbl12 pre_n vdd semkeep_precharge
xl12 rbl12 0 cparasitic c={c_rbl}
xc13 wbl wwl rbl13 rwl 0 semkeep_cell
xp13 rbl13 pre_n vdd semkeep_precharge
xl13 rbl13 0 cparasitic c={c_rbl}
xc14 wbl wwl rbl14 rwl 0 semkeep_cell
xp14 rbl14 pre_n vdd semkeep_precharge
xl14 rbl14 0 cparasitic c={c_rbl}
xc15 wbl wwl rbl15 rwl 0 semkeep_cell
xp15 rbl15 pre_n vdd semkeep_precharge
xl15 rbl15 0 cparasitic c={c_rbl}

.control
set num_threads=1
compose deltas values 0.25e-9 0.5e-9 0.75e-9 1e-9 1.5e-9 2e-9 2.5e-9 3e-9
foreach share 0 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1
  alterparam level = $share
  reset

  * reset drops the options and saves of the control section, so they are set after it
  option method=gear reltol=1e-4
  save v(vdd) v(rwl) v(xc0.sn) v(rbl0)
  tran 5p 10n
  rusage all
  let half = v(vdd)[0]/2

  * drop from the precharged level, timed from RWL at VDD/2; a failed measure leaves a time
  * before the read, which the model bench refuses
  let t_rwl = -1
  let sn = -9
  let start = -9
  meas tran t_rwl when v(rwl)=$&half fall=1 td=4n
  meas tran sn find v(xc0.sn) at=4.9n
  meas tran start find v(rbl0) at=4.9n
  let k = 0
  repeat 8
    let t_end = t_rwl + deltas[k]
    let level_at = 9
    meas tran level_at find v(rbl0) at=$&t_end
    let drop_mv = (start - level_at) * 1000
    let delta_ns = deltas[k] * 1e9
    echo "drop $&sn $&delta_ns $&drop_mv $&t_rwl"
    let k = k + 1
  end
end
.endc
.end
