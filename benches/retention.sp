* Semkeep retention bench: a stored 1 and a stored 0 read every 20 us until they fail, WBL opposite

.include ../cells/semkeep_column.sp
.include ../cells/semkeep_sense.sp
.include ../cells/semkeep_cell.sp
.include ../cells/semkeep_wdrv.sp
.include ../cells/semkeep_timing.sp
.include ../cells/semkeep_rowdec.sp

* One read every 20 us on a single long transient; a gain-cell read does not restore SN, so row 0
* keeps ageing from its one write. Each period starts with two clock cycles, a write of rows 1 to
* 15 (row 0 too in the first period), so that the unselected cells feed RBL as fresh cells would,
* and the read of row 0, at whose edge WBL goes back to the opposite level. The clock then stays
* low for the rest of the period.
.param period = 20u
.param twrite = 5n
.param tread = 10n

* With the access timing block a read costs about 20 s of a loaded machine, so CI stops after
* seven reads (120 us) and prints that as a lower bound, six times the specification's 20 us.
* make retention_long runs 90 reads (1.78 ms) at 1.32 V, past the crossing, outside CI.
.param reads = 7
.csparam period = {period}
.csparam reads = {reads}
.csparam twrite = {twrite}
.csparam tread = {tread}

* supplies; the input buffers have their own
vdd vdd 0 {vdd}
vwl vwl 0 {vwl}
vbench vdd_bench 0 {vdd}

* reference, the column's share of the macro's 1 kOhm source and VREF reservoir
vref_src vref_src 0 {vdd-0.25}
xrref vref_src vref 0 rppd w=0.5u l=28u
xcref 0 vref cap_cmim w=4.5u l=4.5u

* clock and commands, each through a kit buffer
* Every input moves at a clock edge, as the macro's registers would move it, which leaves four
* busy moments in a period. WE stays high and RE low through the hold.
vclk clk_src 0 pwl(0 0 {twrite} 0 {twrite+0.1n} {vdd} {twrite+2.5n} {vdd} {twrite+2.6n} 0
+ {tread} 0 {tread+0.1n} {vdd} {tread+2.5n} {vdd} {tread+2.6n} 0 {period} 0) r=0
xbclk clk clk_src vdd_bench 0 sg13g2_buf_2
vwe we_src 0 pulse({vdd} 0 {twrite+2.5n} 100p 100p 4.9n {period})
xbwe we we_src vdd_bench 0 sg13g2_buf_1
vre re_src 0 pulse(0 {vdd} {twrite+2.5n} 100p 100p 4.9n {period})
xbre re re_src vdd_bench 0 sg13g2_buf_1
xtie reset_n vdd 0 sg13g2_tiehi

* predecode: row 0 for the first write and every read, rows 1 to 15 for every write
vpa0 pa0_src 0 pulse({vdd} 0 {period+twrite} 100p 100p 4.9n {period})
xbpa0 pa0 pa0_src vdd_bench 0 sg13g2_buf_1
vpar par_src 0 pulse(0 {vdd} {twrite} 100p 100p 4.9n {period})
xbpar par par_src vdd_bench 0 sg13g2_buf_1
vpb pb_src 0 {vdd}
xbpb pb pb_src vdd_bench 0 sg13g2_buf_1

* write data: column a stores 1 and column b stores 0, the opposite level outside the write cycle
vdqa dqa_src 0 pulse(0 {vdd} {twrite} 100p 100p 4.9n {period})
vdqb dqb_src 0 pulse({vdd} 0 {twrite} 100p 100p 4.9n {period})
xbdqa dqa dqa_src vdd_bench 0 sg13g2_buf_1
xbdqb dqb dqb_src vdd_bench 0 sg13g2_buf_1

* access timing
xtiming clk re we reset_n clk_flop rden wren sae pre_n vdd 0 semkeep_timing

* the rest of the macro on the timing block
* four address register clock pins of 2.8 fF and the data clock gate of 4.9 fF, 16 fF in all
xwclk clk_flop 0 cparasitic c=16f
* 10 fF of wire and the NAND3 inputs of the 14 rows that are not here, 3 fF each, 52 fF in all
xwrden rden 0 cparasitic c=52f
xwwren wren 0 cparasitic c=52f
* the 14 columns that are not here, each with 7.4 fF of SAE and 0.8 fF of PRE_N wiring as
* extracted at 24aed3b and its gates by hand (about 4 and 2.3 fF), 160 fF and 43 fF in all
xwsae sae 0 cparasitic c=160f
xwpre pre_n 0 cparasitic c=43f

* row drivers: row 0, and rows 1 to 15 on one driver
xrow0 rden wren pa0 pb rwl0 wwl0 vdd vwl 0 semkeep_wordline
xrows rden wren par pb rwlr wwlr vdd vwl 0 semkeep_wordline

* 10 fF of wire on each line
* The shared lines get one row's wire only. Their thirty cells already weigh about as much as one
* row of the macro, sixteen cells and the wire (about 55 fF on WWL).
xwrwl0 rwl0 0 cparasitic c=10f
xwwwl0 wwl0 0 cparasitic c=10f
xwrwlr rwlr 0 cparasitic c=10f
xwwwlr wwlr 0 cparasitic c=10f

* two columns, each at the top level so their storage nodes can be probed after extraction
xa rwl0 rwlr rwlr rwlr rwlr rwlr rwlr rwlr rwlr rwlr rwlr rwlr rwlr rwlr rwlr rwlr
+ wwl0 wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr pre_n sae dqa vref qa vdd 0 semkeep_column
xb rwl0 rwlr rwlr rwlr rwlr rwlr rwlr rwlr rwlr rwlr rwlr rwlr rwlr rwlr rwlr rwlr
+ wwl0 wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr wwlr pre_n sae dqb vref qb vdd 0 semkeep_column

* the rest of the word on row 0
* Seven more cells store 1 and seven store 0, written and aged with row 0, so the row driver sees
* the macro's sixteen. Their bitlines sit at VDD, which draws more current through RWL than a
* discharging bitline would.
xwdla dqa wbla vdd 0 semkeep_wdrv
xwdlb dqb wblb vdd 0 semkeep_wdrv
xl1 wbla wwl0 vdd rwl0 0 semkeep_cell
xl2 wbla wwl0 vdd rwl0 0 semkeep_cell
xl3 wbla wwl0 vdd rwl0 0 semkeep_cell
xl4 wbla wwl0 vdd rwl0 0 semkeep_cell
xl5 wbla wwl0 vdd rwl0 0 semkeep_cell
xl6 wbla wwl0 vdd rwl0 0 semkeep_cell
xl7 wbla wwl0 vdd rwl0 0 semkeep_cell
xl8 wblb wwl0 vdd rwl0 0 semkeep_cell
xl9 wblb wwl0 vdd rwl0 0 semkeep_cell
xl10 wblb wwl0 vdd rwl0 0 semkeep_cell
xl11 wblb wwl0 vdd rwl0 0 semkeep_cell
xl12 wblb wwl0 vdd rwl0 0 semkeep_cell
xl13 wblb wwl0 vdd rwl0 0 semkeep_cell
xl14 wblb wwl0 vdd rwl0 0 semkeep_cell

* next stage on Q
xlqa qan qa vdd 0 sg13g2_inv_1
xlqb qbn qb vdd 0 sg13g2_inv_1

.control
set num_threads=1
option method=gear reltol=1e-4 abstol=1e-14
save v(vdd) v(vref) v(sae) v(wwl0) v(rwl0) v(xa.rbl) v(xb.rbl) v(xa.xc0.sn) v(xb.xc0.sn)
* tran takes the stop time with six digits, 10 ns at 1.5 ms, so it ends 30 ns after the last read
let stop = tread + 30n + (reads - 1) * period
tran 5p $&stop 0 100n
meas tran vdd_level find v(vdd) at=1n
let tenth = vdd_level/10
let half = vdd_level/2

* Measures start at the write or read edge, because the flops and the level shifter may settle
* through an SAE or WWL pulse at power-up.
let t_write = -1
meas tran t_write when v(wwl0)=half fall=1 td=$&twrite

* RWL to SAE on the first read
let trwl = -1
let tsae_half = -1
meas tran trwl when v(rwl0)=half fall=1 td=$&tread
meas tran tsae_half when v(sae)=half rise=1 td=$&tread
let rwl_to_sae_ns = -1
if (trwl > 0) & (tsae_half > trwl)
  let rwl_to_sae_ns = (tsae_half - trwl) * 1e9
end
echo "rwl_to_sae_ns = $&rwl_to_sae_ns"

* one line per read, picked apart by benches/pick/retention_pick.py
* Values at SAE come from FIND ... WHEN, because ngspice types a vector into AT=$&time with six
* digits, which after a long hold moves the time past the latch kick. A measure that fails keeps
* its starting value, which reads as a failing signal, and a missing write gives every read a
* negative hold, which the pick refuses.
let read = 1
repeat $&reads
  let tsae = -1
  let vref_at = 0
  let rbl_one = 10
  let rbl_zero = -10
  let sn_one = 0
  let sn_zero = 0
  meas tran tsae when v(sae)=tenth rise=$&read td=$&tread
  meas tran vref_at find v(vref) when v(sae)=tenth rise=$&read td=$&tread
  meas tran rbl_one find v(xa.rbl) when v(sae)=tenth rise=$&read td=$&tread
  meas tran rbl_zero find v(xb.rbl) when v(sae)=tenth rise=$&read td=$&tread
  meas tran sn_one find v(xa.xc0.sn) when v(sae)=tenth rise=$&read td=$&tread
  meas tran sn_zero find v(xb.xc0.sn) when v(sae)=tenth rise=$&read td=$&tread
  let hold_us = -1
  if t_write > 0
    let hold_us = (tsae - t_write) * 1e6
  end
  let one_mv = (vref_at - rbl_one) * 1000
  let zero_mv = (rbl_zero - vref_at) * 1000
  echo "retention_read $&read $&hold_us $&one_mv $&zero_mv $&sn_one $&sn_zero"
  let read = read + 1
end
echo "retention_reads_done $&reads"
rusage all
.endc
.end
