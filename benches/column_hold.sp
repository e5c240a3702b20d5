* Semkeep column_hold bench: two columns hold a 1 and a 0 for 20 us with the write bitline opposite, then read

.include ../cells/semkeep_column.sp
.include ../cells/semkeep_sense.sp
.include ../cells/semkeep_cell.sp
.include ../cells/semkeep_wdrv.sp
.include ../cells/semkeep_timing.sp
.include ../cells/semkeep_rowdec.sp

* Every row is written at the first edge, and row 0 is read at the second edge, placed so that
* SAE comes about 20 us after WWL falls. The clock stays low in between.
.param hold = 20u
.param twrite = 5n
.param tread = {hold + twrite + 3n}
.csparam twrite = {twrite}

* supplies; the input buffers have their own
vdd vdd 0 {vdd}
vwl vwl 0 {vwl}
vbench vdd_bench 0 {vdd}

* reference, the column's share of the macro's 1 kOhm source and VREF reservoir
vref_src vref_src 0 {vdd-0.25}
xrref vref_src vref 0 rppd w=0.5u l=28u
xcref 0 vref cap_cmim w=4.5u l=4.5u

* clock and commands, each through a kit buffer
vclk clk_src 0 pwl(0 0 {twrite} 0 {twrite+0.1n} {vdd} {twrite+2.5n} {vdd} {twrite+2.6n} 0
+ {tread} 0 {tread+0.1n} {vdd} {tread+2.5n} {vdd} {tread+2.6n} 0)
xbclk clk clk_src vdd_bench 0 sg13g2_buf_2
vwe we_src 0 pwl(0 {vdd} {twrite+2.5n} {vdd} {twrite+2.6n} 0)
xbwe we we_src vdd_bench 0 sg13g2_buf_1
vre re_src 0 pwl(0 0 {twrite+2.5n} 0 {twrite+2.6n} {vdd})
xbre re re_src vdd_bench 0 sg13g2_buf_1
xtie reset_n vdd 0 sg13g2_tiehi

* predecode: row 0 throughout, rows 1 to 15 for the write only
vpa0 pa0_src 0 {vdd}
xbpa0 pa0 pa0_src vdd_bench 0 sg13g2_buf_1
vpar par_src 0 pwl(0 {vdd} {twrite+5n} {vdd} {twrite+5.1n} 0)
xbpar par par_src vdd_bench 0 sg13g2_buf_1
vpb pb_src 0 {vdd}
xbpb pb pb_src vdd_bench 0 sg13g2_buf_1

* write data: column a stores 1 and column b stores 0, then each WBL goes opposite where the next
* cycle would start
vdqa dqa_src 0 pwl(0 {vdd} {twrite+5n} {vdd} {twrite+5.1n} 0)
vdqb dqb_src 0 pwl(0 0 {twrite+5n} 0 {twrite+5.1n} {vdd})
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
* Seven more cells store 1 and seven store 0, so the row driver sees the macro's sixteen. Their
* bitlines sit at VDD, which draws more current through RWL than a discharging bitline would.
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
save v(vdd) v(vref) v(sae) v(rwl0) v(xa.rbl) v(xb.rbl) v(qa) v(qb) v(xa.xc0.sn) v(xb.xc0.sn)
tran 5p 20.012u 0 20n
meas tran vdd_level find v(vdd) at=1n
let tenth = vdd_level/10
let half = vdd_level/2

* values at SAE come from FIND ... WHEN: ngspice types a vector into AT=$&time with six digits,
* which after a 20 us hold moves the time by up to 0.05 ns
* a measure that fails keeps its starting value: 0 V on every node gives a signal of 0 mV
* Every measure starts after the write, because the flops may settle through an SAE pulse at
* power-up.
let from = twrite + 5n
let tsae = -1
let vref_at = 0
let rbl_one = 0
let rbl_zero = 0
let sn_one = 0
let sn_zero = 0
let qa_at = 0
let qb_at = 0
meas tran tsae when v(sae)=tenth rise=1 td=$&from
meas tran vref_at find v(vref) when v(sae)=tenth rise=1 td=$&from
meas tran rbl_one find v(xa.rbl) when v(sae)=tenth rise=1 td=$&from
meas tran rbl_zero find v(xb.rbl) when v(sae)=tenth rise=1 td=$&from
meas tran sn_one find v(xa.xc0.sn) when v(sae)=tenth rise=1 td=$&from
meas tran sn_zero find v(xb.xc0.sn) when v(sae)=tenth rise=1 td=$&from

* RWL to SAE
let trwl = -1
let tsae_half = -1
meas tran trwl when v(rwl0)=half fall=1 td=$&from
meas tran tsae_half when v(sae)=half rise=1 td=$&from
let rwl_to_sae_ns = -1
if (trwl > 0) & (tsae_half > trwl)
  let rwl_to_sae_ns = (tsae_half - trwl) * 1e9
end
echo "rwl_to_sae_ns = $&rwl_to_sae_ns"

* Q is read 1.5 ns after SAE, held by the NAND latch. At 0.8 ns the slow, cold crossing with
* best-case passives (ss, 0 C, 1.08 V, bcs) had not yet moved Q, though it decided right.
if tsae > 0
  let tq = tsae + 1.5n
  meas tran qa_at find v(qa) at=$&tq
  meas tran qb_at find v(qb) at=$&tq
end
let one_mv = (vref_at - rbl_one) * 1000
let zero_mv = (rbl_zero - vref_at) * 1000
let signal_mv = one_mv
if (zero_mv < signal_mv)
let signal_mv = zero_mv
end
let read_ok = (qa_at gt half) * (qb_at lt half)
echo "one_mv = $&one_mv"
echo "zero_mv = $&zero_mv"
echo "signal_mv = $&signal_mv"
echo "sn_one_v = $&sn_one"
echo "sn_zero_v = $&sn_zero"
echo "read_ok = $&read_ok"
rusage all
.endc
.end
