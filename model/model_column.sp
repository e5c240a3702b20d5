* Semkeep model parameters: hold curves of a stored 1 and 0, and the read-bitline capacitance

.include ../cells/semkeep_column.sp
.include ../cells/semkeep_sense.sp

* supplies
vdd vdd 0 {vdd}
vwl vwl 0 {vwl}

* reference, the column's share of the macro's source and reservoir
vref_src vref_src 0 {vdd-0.25}
xrref vref_src vref 0 rppd w=0.5u l=28u
xcref 0 vref cap_cmim w=4.5u l=4.5u

* write data: column a stores 1 and column b stores 0, then each WBL goes to the opposite level
vdqa dqa_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vdqb dqb_src 0 pwl(0 0 5n 0 5.1n {vdd})
xbdqa dqa dqa_src vdd 0 sg13g2_buf_1
xbdqb dqb dqb_src vdd 0 sg13g2_buf_1

* write wordlines from hv inverters at VWL, sized as in the retention bench: row 0 first, then rows
* 1 to 15 with the opposite data, so that no unselected cell of column a feeds its bitline during
* the read
vwwl0 wwl0_n 0 pwl(0 {vwl} 2n {vwl} 2.1n 0 4n 0 4.1n {vwl})
xmw0p wwl0 wwl0_n vwl vwl sg13_hv_pmos w=3u l=0.45u
xmw0n wwl0 wwl0_n 0 0 sg13_hv_nmos w=1.2u l=0.45u
vwwlr wwlr_n 0 pwl(0 {vwl} 6n {vwl} 6.1n 0 7n 0 7.1n {vwl})
xmwrp wwlr wwlr_n vwl vwl sg13_hv_pmos w=3u l=0.45u
xmwrn wwlr wwlr_n 0 0 sg13_hv_nmos w=1.2u l=0.45u

* One read of row 0 at 10 ns with the precharge off and SAE low: the cell's charge through
* RWL0 of column a against the fall of its bitline gives C_RBL.
vpre pre_src 0 pwl(0 0 9.8n 0 9.9n {vdd} 13n {vdd} 13.1n 0)
xbpre pre_n pre_src vdd 0 sg13g2_buf_4
vrd rd_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 12n 0 12.1n {vdd})
xbrd rwl0 rd_src vdd 0 sg13g2_buf_8
virwl rwl0_a rwl0 0
vidle idle_src 0 {vdd}
xbidle rwl_idle idle_src vdd 0 sg13g2_buf_8
vsae sae_src 0 0
xbsae sae sae_src vdd 0 sg13g2_buf_2

* two columns at the top level, so their storage nodes can be probed after extraction under the
* extracted names (xc0_sn)
xa rwl0_a rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle
+ wwl0 wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr pre_n sae dqa vref qa vdd 0 semkeep_column
xb rwl0 rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle
+ wwl0 wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr pre_n sae dqb vref qb vdd 0 semkeep_column

* next stage on Q
xlqa qan qa vdd 0 sg13g2_inv_1
xlqb qbn qb vdd 0 sg13g2_inv_1

.control
set num_threads=1
option method=gear reltol=1e-4 abstol=1e-14
save v(vdd) v(vwl) v(wwl0) v(rwl0) v(xa.rbl) i(virwl) v(xa.xc0_sn) v(xb.xc0_sn)
tran 5p 2m 0 1u
meas tran vdd_level find v(vdd) at=1n
let tenth = vdd_level/10
let half_wl = v(vwl)[0]/2

* bitline capacitance, from RWL nearly down for 0.15 ns, while the cell is still saturated
let t_down = -1
meas tran t_down when v(rwl0)=$&tenth fall=1 td=9n
let t_from = t_down
let t_to = t_from + 0.15n
let charge = -1
let rbl_from = 0
let rbl_to = 0
meas tran charge integ i(virwl) from=$&t_from to=$&t_to
meas tran rbl_from find v(xa.rbl) at=$&t_from
meas tran rbl_to find v(xa.rbl) at=$&t_to
let charge_fc = charge * 1e15
let drop_mv = (rbl_from - rbl_to) * 1000
echo "rbl_read $&t_down $&charge_fc $&drop_mv"

* storage nodes against the time since the write wordline fell
let t_write = -1
meas tran t_write when v(wwl0)=$&half_wl fall=1
compose ages values 0.003 1 2 5 10 20 40 60 100 150 200 300 500 700 1000 1300 1600 1990
let k = 0
repeat 18
  let age = ages[k]
  let t_at = t_write + age * 1e-6
  let one = 9
  let zero = 9
  meas tran one find v(xa.xc0_sn) at=$&t_at
  meas tran zero find v(xb.xc0_sn) at=$&t_at
  echo "hold $&t_write $&age $&one $&zero"
  let k = k + 1
end
rusage all
.endc
.end
