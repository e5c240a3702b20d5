* Semkeep retention_ones bench: an all-ones row read after 20 us among fresh all-ones rows

.include ../cells/semkeep_column.sp
.include ../cells/semkeep_sense.sp
.include ../cells/semkeep_cell.sp
.include ../cells/semkeep_wdrv.sp
.include ../cells/semkeep_timing.sp
.include ../cells/semkeep_rowdec.sp

* Every row of the column stores 1. Row 0 is written once and read fresh and after 20 us; rows 1
* to 15 are written again just before each read, so they feed RBL at full strength, and WBL goes
* to 0 for the hold. Fifteen more cells on row 0, written and aged with it, stand for the other
* columns of the word on its read wordline. Their bitlines sit at VDD, which draws more current
* through RWL than a discharging bitline would.
* Each period starts with a write cycle and a read cycle, and the clock then stays low.
.param period = 20u
.param twrite = 5n
.param tread = 10n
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
* Every input moves at a clock edge, as the macro's registers would move it. WE stays high and RE
* low through the hold.
vclk clk_src 0 pwl(0 0 {twrite} 0 {twrite+0.1n} {vdd} {twrite+2.5n} {vdd} {twrite+2.6n} 0
+ {tread} 0 {tread+0.1n} {vdd} {tread+2.5n} {vdd} {tread+2.6n} 0 {period} 0) r=0
xbclk clk clk_src vdd_bench 0 sg13g2_buf_2
vwe we_src 0 pulse({vdd} 0 {twrite+2.5n} 100p 100p 4.9n {period})
xbwe we we_src vdd_bench 0 sg13g2_buf_1
vre re_src 0 pulse(0 {vdd} {twrite+2.5n} 100p 100p 4.9n {period})
xbre re re_src vdd_bench 0 sg13g2_buf_1
xtie reset_n vdd 0 sg13g2_tiehi

* predecode: row 0 for the first write and both reads, rows 1 to 15 for every write
vpa0 pa0_src 0 pulse({vdd} 0 {period+twrite} 100p 100p 4.9n {period})
xbpa0 pa0 pa0_src vdd_bench 0 sg13g2_buf_1
vpar par_src 0 pulse(0 {vdd} {twrite} 100p 100p 4.9n {period})
xbpar par par_src vdd_bench 0 sg13g2_buf_1
vpb pb_src 0 {vdd}
xbpb pb pb_src vdd_bench 0 sg13g2_buf_1

* write data 1, then 0 on WBL between the writes
vdq dq_src 0 pulse(0 {vdd} {twrite} 100p 100p 4.9n {period})
xbdq dq dq_src vdd_bench 0 sg13g2_buf_1

* access timing
xtiming clk re we reset_n clk_flop rden wren sae pre_n vdd 0 semkeep_timing

* the rest of the macro on the timing block
* four address register clock pins of 2.8 fF and the data clock gate of 4.9 fF, 16 fF in all
xwclk clk_flop 0 cparasitic c=16f
* 10 fF of wire and the NAND3 inputs of the 14 rows that are not here, 3 fF each, 52 fF in all
xwrden rden 0 cparasitic c=52f
xwwren wren 0 cparasitic c=52f
* the 15 columns that are not here, each with 7.4 fF of SAE and 0.8 fF of PRE_N wiring as
* extracted at 24aed3b and its gates by hand (about 4 and 2.3 fF), 171 fF and 47 fF in all
xwsae sae 0 cparasitic c=171f
xwpre pre_n 0 cparasitic c=47f

* row drivers: row 0, and rows 1 to 15 on one driver
xrow0 rden wren pa0 pb rwl0 wwl0 vdd vwl 0 semkeep_wordline
xrows rden wren par pb rwlr wwlr vdd vwl 0 semkeep_wordline

* 10 fF of wire on each line
* The shared lines get one row's wire only, since their fifteen cells stand for one row's sixteen.
xwrwl0 rwl0 0 cparasitic c=10f
xwwwl0 wwl0 0 cparasitic c=10f
xwrwlr rwlr 0 cparasitic c=10f
xwwwlr wwlr 0 cparasitic c=10f

* column under test, at the top level
xa rwl0 rwlr rwlr rwlr rwlr rwlr rwlr rwlr rwlr rwlr rwlr rwlr rwlr rwlr rwlr rwlr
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
save v(vdd) v(vref) v(sae) v(rwl0) v(xa.rbl)
tran 5p 20.013u 0 100n
meas tran vdd_level find v(vdd) at=1n
let tenth = vdd_level/10
let half = vdd_level/2

* Measures start at the first read edge, because the flops may settle through an SAE pulse at
* power-up.
let trwl = -1
let tsae_half = -1
meas tran trwl when v(rwl0)=half fall=1 td=$&tread
meas tran tsae_half when v(sae)=half rise=1 td=$&tread
let rwl_to_sae_ns = -1
if (trwl > 0) & (tsae_half > trwl)
  let rwl_to_sae_ns = (tsae_half - trwl) * 1e9
end
echo "rwl_to_sae_ns = $&rwl_to_sae_ns"

* the fresh read, then the read after 20 us; a measure that fails keeps a failing value
let read = 1
foreach hold 0 20
  let tsae = -1
  let vref_at = 0
  let rbl = 10
  let rwl = 10
  meas tran tsae when v(sae)=tenth rise=$&read td=$&tread
  meas tran vref_at find v(vref) when v(sae)=tenth rise=$&read td=$&tread
  meas tran rbl find v(xa.rbl) when v(sae)=tenth rise=$&read td=$&tread
  meas tran rwl find v(rwl0) when v(sae)=tenth rise=$&read td=$&tread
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
