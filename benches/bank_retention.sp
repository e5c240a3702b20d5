* Semkeep64 bank_retention bench: a stored 1 and a stored 0 in the bank column, read every 20 us through the replica timing

.include ../cells/semkeep_cell.sp
.include ../cells/semkeep_sense.sp
.include ../cells/semkeep_wdrv.sp
.include ../cells/semkeep_rowdec.sp
.include ../cells/semkeep64_column.sp
.include ../cells/semkeep64_replica.sp
.include ../cells/semkeep64_timing.sp

* Row 0 is written once, at the first edge, and read at the second edge and then every 20 us on one
* long transient. A gain-cell read does not restore SN, so the row keeps ageing from that write. The
* clock stays low between reads.
.param period = 20u
.param twrite = 5n
.param tread = 10n

* The bank's retention rows ask for 20 us. Eleven reads stop at a fixed hold of 200 us, which is
* printed as a lower bound when no read fails, and cost about 4 CPU-minutes at ff_hot.
.param reads = 11
.csparam period = {period}
.csparam reads = {reads}
.csparam twrite = {twrite}
.csparam tread = {tread}

* supplies; the input buffers and Q loads have their own
vdd vdd 0 {vdd}
vwl vwl 0 {vwl}
vbench vdd_bench 0 {vdd}

* reference, one column's share of the bank's 1 kOhm source and 1.25 pF reservoir for each latch
vref_src vref_src 0 {vdd-0.25}
xrrefa vref_src vrefa 0 rppd w=0.5u l=30.7u $ 16 kOhm
xcrefa vrefa 0 cap_cmim w=7.15u l=7.15u $ 78 fF
xrrefb vref_src vrefb 0 rppd w=0.5u l=30.7u $ as column a's
xcrefb vrefb 0 cap_cmim w=7.15u l=7.15u

* clock and commands, each through a kit buffer
* One write edge, then a read edge every period; the two clock sources in series never overlap. WE
* and RE move as CLK falls after the write, and RE then stays high.
vclkw clk_src clk_reads pulse(0 {vdd} {twrite} 100p 100p 2.4n 1)
vclkr clk_reads 0 pulse(0 {vdd} {tread} 100p 100p 2.4n {period})
xbclk clk clk_src vdd_bench 0 sg13g2_buf_2
vwe we_src 0 pwl(0 {vdd} {twrite+2.5n} {vdd} {twrite+2.6n} 0)
xbwe we we_src vdd_bench 0 sg13g2_buf_1
vre re_src 0 pwl(0 0 {twrite+2.5n} 0 {twrite+2.6n} {vdd})
xbre re re_src vdd_bench 0 sg13g2_buf_1
xtie reset_n vdd 0 sg13g2_tiehi

* address: row 0 throughout, the other 63 rows for the write only
vsel sel_src 0 {vdd}
vpx px_src 0 pwl(0 {vdd} {tread} {vdd} {tread+0.1n} 0)
xbpa pa sel_src vdd_bench 0 sg13g2_buf_1
xbpb pb sel_src vdd_bench 0 sg13g2_buf_1
xba4 a4_n sel_src vdd_bench 0 sg13g2_buf_1
xba5 a5_n sel_src vdd_bench 0 sg13g2_buf_1
xbpx px px_src vdd_bench 0 sg13g2_buf_1

* write data: column a stores 1 and column b stores 0, then each WBL goes to the opposite level at
* the next edge, where a write of the inverse word to another row would move it
vdqa dqa_src 0 pwl(0 0 {twrite} 0 {twrite+0.1n} {vdd} {tread} {vdd} {tread+0.1n} 0)
vdqb dqb_src 0 pwl(0 {vdd} {twrite} {vdd} {twrite+0.1n} 0 {tread} 0 {tread+0.1n} {vdd})
xbdqa dqa dqa_src vdd_bench 0 sg13g2_buf_1
xbdqb dqb dqb_src vdd_bench 0 sg13g2_buf_1

* access timing and replica
xtiming clk re we reset_n det clk_flop rden rdenr wren sae pre_n vdd 0 semkeep64_timing
xreplica rdenr pre_n det vdd 0 semkeep64_replica

* third-group enable gates of rows 0 to 15, copied from semkeep64_rowdec
xrcn rc_n rden a4_n a5_n vdd 0 sg13g2_nand3_1
xrc rc rc_n vdd 0 sg13g2_inv_4
xwcn wc_n wren a4_n a5_n vdd 0 sg13g2_nand3_1
xwc wc wc_n vdd 0 sg13g2_inv_4

* row drivers: row 0, and one driver for the lines of the other 63 rows
* We write the other rows with row 0 at the first edge and let them age with it, as every row does
* while the clock is stopped. At the read after 20 us they are as old as refresh lets a row get, so
* they feed a falling RBL as the bank's rows would. Held at VDD by an initial condition instead,
* 95 mV above a written 1 at ff_hot, they took 85 mV from the stored 1's signal, and as they age
* they give some of it back, about 3 mV a read. The shared driver carries 126 cells on its WWL and
* writes them about 4 mV under row 0.
xrow0 rc wc pa pb rwl0 wwl0 vdd vwl 0 semkeep_wordline
xrows rc wc px pb rwlx wwlx vdd vwl 0 semkeep_wordline

* the rest of the bank on these nets
* Gate loads were measured in ngspice at tt as charge over swing: the clock pins of six address
* flops and the data clock gate 28 fF, a NAND3 input 3.75 fF, the SAE pin of the extracted latch
* 14.8 fF, a 3 um precharge gate 4.3 fF. Wires are those of semkeep64_rowdec and make_macro.py.
* six address flops and the data clock gate
xwclk clk_flop 0 cparasitic c=28f
* three more third-group gates and 10 fF of wire
xwrden rden 0 cparasitic c=21f
xwwren wren 0 cparasitic c=21f
* 14 more row gates on the line of rows 0 to 15, and 12 fF of wire
xwrc rc 0 cparasitic c=65f
xwwc wc 0 cparasitic c=65f
* 14 more latches and precharge gates, 0.19 fF of SAE and 0.81 fF of PRE_N wiring in each column,
* and 20 fF of each line across the bank
xwsae sae 0 cparasitic c=229f
xwpre pre_n 0 cparasitic c=92f
* 16 cells' wire on row 0 (1.48 fF of RWL and 1.58 fF of WWL a cell)
xwrwl0 rwl0 0 cparasitic c=23.7f
xwwwl0 wwl0 0 cparasitic c=25.3f
* one row's wire on the shared lines, whose 126 cells already weigh more than a row
xwrwlx rwlx 0 cparasitic c=23.7f
xwwwlx wwlx 0 cparasitic c=25.3f

* two bank columns, supplies first, and their latches at the top level
xa vdd 0 pre_n dqa rbla rwl0
+ rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx
+ rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx
+ rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx
+ wwl0
+ wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx
+ wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx
+ wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx
+ semkeep64_column
xb vdd 0 pre_n dqb rblb rwl0
+ rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx
+ rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx
+ rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx
+ wwl0
+ wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx
+ wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx
+ wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx wwlx
+ semkeep64_column
xsaa rbla vrefa sae qa vdd 0 semkeep_sense
xsab rblb vrefb sae qb vdd 0 semkeep_sense

* next stage and wire on Q
xlqa qan qa vdd_bench 0 sg13g2_inv_1
xwqa qa 0 cparasitic c=10f
xlqb qbn qb vdd_bench 0 sg13g2_inv_1
xwqb qb 0 cparasitic c=10f

* the rest of the word on row 0
* Seven more cells store 1 and seven store 0, written and aged with row 0, so that the row driver
* carries sixteen cells. Their bitlines sit at VDD, which draws more current through RWL than a
* discharging bitline would.
xwdone dqa wbl_one vdd 0 semkeep_wdrv
xwdzero dqb wbl_zero vdd 0 semkeep_wdrv
xl1 wbl_one wwl0 vdd rwl0 0 semkeep_cell
xl2 wbl_one wwl0 vdd rwl0 0 semkeep_cell
xl3 wbl_one wwl0 vdd rwl0 0 semkeep_cell
xl4 wbl_one wwl0 vdd rwl0 0 semkeep_cell
xl5 wbl_one wwl0 vdd rwl0 0 semkeep_cell
xl6 wbl_one wwl0 vdd rwl0 0 semkeep_cell
xl7 wbl_one wwl0 vdd rwl0 0 semkeep_cell
xl8 wbl_zero wwl0 vdd rwl0 0 semkeep_cell
xl9 wbl_zero wwl0 vdd rwl0 0 semkeep_cell
xl10 wbl_zero wwl0 vdd rwl0 0 semkeep_cell
xl11 wbl_zero wwl0 vdd rwl0 0 semkeep_cell
xl12 wbl_zero wwl0 vdd rwl0 0 semkeep_cell
xl13 wbl_zero wwl0 vdd rwl0 0 semkeep_cell
xl14 wbl_zero wwl0 vdd rwl0 0 semkeep_cell

.control
set num_threads=1
option method=gear reltol=1e-4 abstol=1e-14
save v(vdd) v(vrefa) v(vrefb) v(sae) v(wwl0) v(rwl0) v(rbla) v(rblb) v(xa.xc0.sn) v(xb.xc0.sn)
* tran takes the stop time with six digits, so it ends 30 ns after the last read
let stop = tread + 30n + (reads - 1) * period
tran 5p $&stop 0 100n
meas tran vdd_level find v(vdd) at=1n
let tenth = vdd_level/10
let half = vdd_level/2

* Measures start at the write or first read edge, because the flops may settle through an SAE or
* WWL pulse at power-up.
let t_write = -1
meas tran t_write when v(wwl0)=half fall=1 td=$&twrite

* RWL to SAE on the read at 20 us
* One TRIG/TARG measure, because meas hands each time back with seven digits, 10 ps at 20 us.
let rwl_to_sae = -1
meas tran rwl_to_sae trig v(rwl0) val=$&half fall=2 td=$&tread targ v(sae) val=$&half rise=2 td=$&tread
let rwl_to_sae_ns = -1
if rwl_to_sae > 0
  let rwl_to_sae_ns = rwl_to_sae * 1e9
end
echo "rwl_to_sae_ns = $&rwl_to_sae_ns"

* one line per read, picked apart by benches/pick/retention_pick.py
* Values at SAE come from FIND ... WHEN, because ngspice types a vector into AT=$&time with six
* digits. Every level starts on its failing side, so a measure that fails reads as a failing
* signal, and a missing write gives every read a negative hold, which the pick refuses.
let read = 1
repeat $&reads
  let tsae = -1
  let vref_one = -10
  let vref_zero = 10
  let rbl_one = 10
  let rbl_zero = -10
  let sn_one = 0
  let sn_zero = 0
  meas tran tsae when v(sae)=tenth rise=$&read td=$&tread
  meas tran vref_one find v(vrefa) when v(sae)=tenth rise=$&read td=$&tread
  meas tran vref_zero find v(vrefb) when v(sae)=tenth rise=$&read td=$&tread
  meas tran rbl_one find v(rbla) when v(sae)=tenth rise=$&read td=$&tread
  meas tran rbl_zero find v(rblb) when v(sae)=tenth rise=$&read td=$&tread
  meas tran sn_one find v(xa.xc0.sn) when v(sae)=tenth rise=$&read td=$&tread
  meas tran sn_zero find v(xb.xc0.sn) when v(sae)=tenth rise=$&read td=$&tread
  let hold_us = -1
  if t_write > 0
    let hold_us = (tsae - t_write) * 1e6
  end
  let one_mv = (vref_one - rbl_one) * 1000
  let zero_mv = (rbl_zero - vref_zero) * 1000
  echo "retention_read $&read $&hold_us $&one_mv $&zero_mv $&sn_one $&sn_zero"
  let read = read + 1
end
echo "retention_reads_done $&reads"

rusage all
.endc
.end
