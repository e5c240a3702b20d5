* Semkeep retention bench: a stored 1 and a stored 0 read every 20 us until they fail, WBL opposite

.include ../cells/semkeep_column.sp
.include ../cells/semkeep_sense.sp

* One read every 20 us on a single long transient; a gain-cell read does not restore SN, so row 0
* keeps ageing from its one write. Rows 1 to 15 are written again before every read, so that the
* unselected cells feed RBL as fresh cells would, and WBL goes back to the opposite level after it.
.param period = 20u

* At 1.08 V no read fell under 100 mV within 1.48 ms (clean-clone CI run at 0fcd6b0), so the
* low-supply runs stop after 25 reads (480 us) and print that as a lower bound, which keeps CI in
* its budget.
.param reads = {vdd > 1.2 ? 75 : 25}
.param tread = 10n
.csparam period = {period}
.csparam reads = {reads}

* supplies
vdd vdd 0 {vdd}
vwl vwl 0 {vwl}

* reference, the column's share of the macro's 1 kOhm source and VREF reservoir
vref_src vref_src 0 {vdd-0.25}
xrref vref_src vref 0 rppd w=0.5u l=28u
xcref 0 vref cap_cmim w=4.5u l=4.5u

* write data: column a stores 1 and column b stores 0, the opposite level outside the writes
vdqa dqa_src 0 pulse(0 {vdd} 0.5n 100p 100p 5n {period})
vdqb dqb_src 0 pulse({vdd} 0 0.5n 100p 100p 5n {period})
xbdqa dqa dqa_src vdd 0 sg13g2_buf_1
xbdqb dqb dqb_src vdd 0 sg13g2_buf_1

* write wordlines from hv inverters at VWL: row 0 once, rows 1 to 15 before every read
vwwl0 wwl0_n 0 pwl(0 {vwl} 2n {vwl} 2.1n 0 4n 0 4.1n {vwl})
xmw0p wwl0 wwl0_n vwl vwl sg13_hv_pmos w=3u l=0.45u
xmw0n wwl0 wwl0_n 0 0 sg13_hv_nmos w=1.2u l=0.45u
vwwlr wwlr_n 0 pulse({vwl} 0 2n 100p 100p 1.9n {period})
xmwrp wwlr wwlr_n vwl vwl sg13_hv_pmos w=3u l=0.45u
xmwrn wwlr wwlr_n 0 0 sg13_hv_nmos w=1.2u l=0.45u

* read of row 0: precharge off, RWL down, SAE, then all back
vpre pre_src 0 pulse(0 {vdd} {tread} 100p 100p 2n {period})
xbpre pre_n pre_src vdd 0 sg13g2_buf_4
vrd rd_src 0 pulse({vdd} 0 {tread+0.3n} 100p 100p 1.2n {period})
xbrd rwl0 rd_src vdd 0 sg13g2_buf_8
vidle idle_src 0 {vdd}
xbidle rwl_idle idle_src vdd 0 sg13g2_buf_8
vsae sae_src 0 pulse(0 {vdd} {tread+1.1n} 100p 100p 0.8n {period})
xbsae sae sae_src vdd 0 sg13g2_buf_2

* two columns, each at the top level so their storage nodes can be probed after extraction
xa rwl0 rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle
+ wwl0 wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr pre_n sae dqa vref qa vdd 0 semkeep_column
xb rwl0 rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle
+ wwl0 wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr pre_n sae dqb vref qb vdd 0 semkeep_column

* next stage on Q
xlqa qan qa vdd 0 sg13g2_inv_1
xlqb qbn qb vdd 0 sg13g2_inv_1

.control
set num_threads=1
option method=gear reltol=1e-4 abstol=1e-14
save v(vdd) v(vref) v(sae) v(wwl0) v(xa.rbl) v(xb.rbl) v(qa) v(qb) v(xa.xc0.sn) v(xb.xc0.sn)
let stop = 12n + reads * period
tran 5p $&stop 0 100n
meas tran vdd_level find v(vdd) at=1n
let tenth = vdd_level/10
let half = vdd_level/2
let t_write = -1
meas tran t_write when v(wwl0)=half fall=1

* one line per read, picked apart by benches/retention_pick.py
* Values at SAE come from FIND ... WHEN, because ngspice types a vector into AT=$&time with six
* digits, which after a long hold moves the time past the latch kick. A measure that fails keeps
* its starting value, which reads as a failing signal.
let read = 1
repeat $&reads
  let tsae = -1
  let vref_at = 0
  let rbl_one = 10
  let rbl_zero = -10
  let sn_one = 0
  let sn_zero = 0
  meas tran tsae when v(sae)=tenth rise=$&read
  meas tran vref_at find v(vref) when v(sae)=tenth rise=$&read
  meas tran rbl_one find v(xa.rbl) when v(sae)=tenth rise=$&read
  meas tran rbl_zero find v(xb.rbl) when v(sae)=tenth rise=$&read
  meas tran sn_one find v(xa.xc0.sn) when v(sae)=tenth rise=$&read
  meas tran sn_zero find v(xb.xc0.sn) when v(sae)=tenth rise=$&read
  let hold_us = (tsae - t_write) * 1e6
  let one_mv = (vref_at - rbl_one) * 1000
  let zero_mv = (rbl_zero - vref_at) * 1000
  echo "retention_read $&read $&hold_us $&one_mv $&zero_mv $&sn_one $&sn_zero"
  let read = read + 1
end
echo "retention_reads_done $&reads"
rusage all
.endc
.end
