* Semkeep retention_ones bench: an all-ones row read after 20 us among fresh all-ones rows

.include ../cells/semkeep_column.sp
.include ../cells/semkeep_sense.sp
.include ../cells/semkeep_cell.sp
.include ../cells/semkeep_wdrv.sp

* Every row of the column stores 1. Row 0 is written once and read fresh and after 20 us; rows 1
* to 15 are written again just before each read, so they feed RBL at full strength, and WBL goes
* to 0 for the hold. Fifteen more cells on row 0, written and aged with it, stand for the other
* columns of the word on its read wordline. Their bitlines sit at VDD, which draws more current
* through RWL than a discharging bitline would.
.param period = 20u
.param tread = 10n

* supplies
vdd vdd 0 {vdd}
vwl vwl 0 {vwl}

* reference, the column's share of the macro's 1 kOhm source and VREF reservoir
vref_src vref_src 0 {vdd-0.25}
xrref vref_src vref 0 rppd w=0.5u l=28u
xcref 0 vref cap_cmim w=4.5u l=4.5u

* write data 1, then 0 on WBL between the writes
vdq dq_src 0 pulse(0 {vdd} 0.5n 100p 100p 5n {period})
xbdq dq dq_src vdd 0 sg13g2_buf_1

* write wordlines from hv inverters at VWL: row 0 once, rows 1 to 15 before every read
vwwl0 wwl0_n 0 pwl(0 {vwl} 2n {vwl} 2.1n 0 4n 0 4.1n {vwl})
xmw0p wwl0 wwl0_n vwl vwl sg13_hv_pmos w=3u l=0.45u
xmw0n wwl0 wwl0_n 0 0 sg13_hv_nmos w=1.2u l=0.45u
vwwlr wwlr_n 0 pulse({vwl} 0 2n 100p 100p 1.9n {period})
xmwrp wwlr wwlr_n vwl vwl sg13_hv_pmos w=3u l=0.45u
xmwrn wwlr wwlr_n 0 0 sg13_hv_nmos w=1.2u l=0.45u

* read: precharge off, RWL down, SAE, then all back
vpre pre_src 0 pulse(0 {vdd} {tread} 100p 100p 2n {period})
xbpre pre_n pre_src vdd 0 sg13g2_buf_4
vsae sae_src 0 pulse(0 {vdd} {tread+1.1n} 100p 100p 0.8n {period})
xbsae sae sae_src vdd 0 sg13g2_buf_2
vidle idle_src 0 {vdd}
xbidle rwl_idle idle_src vdd 0 sg13g2_buf_8

* read wordline driver as in the row decoder: kit inverter, then 8u/30u
vrd rd_n_src 0 pulse({vdd} 0 {tread+0.3n} 100p 100p 1.2n {period})
xbrd rd rd_n_src vdd 0 sg13g2_inv_4
xmrp rwl0 rd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xmrn rwl0 rd 0 0 sg13_lv_nmos w=30u l=0.13u ng=10
xwrwl rwl0 0 cparasitic c=10f

* column under test, at the top level
xa rwl0 rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle
+ wwl0 wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr pre_n sae dq vref q vdd 0 semkeep_column
xlq qn q vdd 0 sg13g2_inv_1

* the rest of the word on row 0
xwdl dq wbl_load vdd 0 semkeep_wdrv
xl1 wbl_load wwl0 vdd rwl0 0 semkeep_cell
xl2 wbl_load wwl0 vdd rwl0 0 semkeep_cell
xl3 wbl_load wwl0 vdd rwl0 0 semkeep_cell
xl4 wbl_load wwl0 vdd rwl0 0 semkeep_cell
xl5 wbl_load wwl0 vdd rwl0 0 semkeep_cell
xl6 wbl_load wwl0 vdd rwl0 0 semkeep_cell
xl7 wbl_load wwl0 vdd rwl0 0 semkeep_cell
xl8 wbl_load wwl0 vdd rwl0 0 semkeep_cell
xl9 wbl_load wwl0 vdd rwl0 0 semkeep_cell
xl10 wbl_load wwl0 vdd rwl0 0 semkeep_cell
xl11 wbl_load wwl0 vdd rwl0 0 semkeep_cell
xl12 wbl_load wwl0 vdd rwl0 0 semkeep_cell
xl13 wbl_load wwl0 vdd rwl0 0 semkeep_cell
xl14 wbl_load wwl0 vdd rwl0 0 semkeep_cell
xl15 wbl_load wwl0 vdd rwl0 0 semkeep_cell

.control
set num_threads=1
option method=gear reltol=1e-4 abstol=1e-14
save v(vdd) v(vref) v(sae) v(rwl0) v(xa.rbl) v(q)
tran 5p 20.014u 0 100n
meas tran vdd_level find v(vdd) at=1n
let tenth = vdd_level/10
let half = vdd_level/2

* the fresh read, then the read after 20 us; a measure that fails keeps a failing value
let read = 1
foreach hold 0 20
  let tsae = -1
  let vref_at = 0
  let rbl = 10
  let rwl = 10
  meas tran tsae when v(sae)=tenth rise=$&read
  meas tran vref_at find v(vref) when v(sae)=tenth rise=$&read
  meas tran rbl find v(xa.rbl) when v(sae)=tenth rise=$&read
  meas tran rwl find v(rwl0) when v(sae)=tenth rise=$&read
  let signal_mv = (vref_at - rbl) * 1000
  let rwl_mv = rwl * 1000
  echo "signal_mv_hold_$hold = $&signal_mv"
  echo "rwl_at_sae_mv_hold_$hold = $&rwl_mv"
  let read = read + 1
end
echo "signal_mv = $&signal_mv"
rusage all
.endc
.end
