* Semkeep column_hold bench: two columns hold a 1 and a 0 for 20 us with the write bitline opposite, then read

.include ../cells/semkeep_column.sp
.include ../cells/semkeep_sense.sp

.param hold = 20u
.param tread = {hold + 4n}

* supplies
vdd vdd 0 {vdd}
vwl vwl 0 {vwl}

* reference, the column's share of the macro's 1 kOhm source and VREF reservoir
vref_src vref_src 0 {vdd-0.25}
xrref vref_src vref 0 rppd w=0.5u l=28u
xcref 0 vref cap_cmim w=4.5u l=4.5u

* write every row at once: column a stores 1 and column b stores 0, then each WBL goes opposite
vdqa dqa_src 0 pwl(0 {vdd} 4.5n {vdd} 4.6n 0)
vdqb dqb_src 0 pwl(0 0 4.5n 0 4.6n {vdd})
xbdqa dqa dqa_src vdd 0 sg13g2_buf_1
xbdqb dqb dqb_src vdd 0 sg13g2_buf_1

* all write wordlines from one hv inverter at VWL
vwwl wwl_n_src 0 pwl(0 {vwl} 2n {vwl} 2.1n 0 4n 0 4.1n {vwl})
xmwp wwl wwl_n_src vwl vwl sg13_hv_pmos w=3u l=0.45u
xmwn wwl wwl_n_src 0 0 sg13_hv_nmos w=1.2u l=0.45u

* read: precharge off, row 0 down, SAE, then all back
vpre pre_src 0 pwl(0 0 {tread} 0 {tread+0.1n} {vdd} {tread+2.1n} {vdd} {tread+2.2n} 0)
xbpre pre_n pre_src vdd 0 sg13g2_buf_4
vrd rd_src 0 pwl(0 {vdd} {tread+0.3n} {vdd} {tread+0.4n} 0 {tread+1.6n} 0 {tread+1.7n} {vdd})
xbrd rwl0 rd_src vdd 0 sg13g2_buf_8
vidle idle_src 0 {vdd}
xbidle rwl_idle idle_src vdd 0 sg13g2_buf_8
vsae sae_src 0 pwl(0 0 {tread+1.1n} 0 {tread+1.2n} {vdd} {tread+2.0n} {vdd} {tread+2.1n} 0)
xbsae sae sae_src vdd 0 sg13g2_buf_2

* two columns, rows 1 to 15 idle
xa rwl0 rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle
+ wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl pre_n sae dqa vref qa vdd 0 semkeep_column
xb rwl0 rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle
+ wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl pre_n sae dqb vref qb vdd 0 semkeep_column

* next stage on Q
xlqa qan qa vdd 0 sg13g2_inv_1
xlqb qbn qb vdd 0 sg13g2_inv_1

.control
set num_threads=1
option method=gear reltol=1e-4 abstol=1e-14
save v(vdd) v(vref) v(sae) v(xa.rbl) v(xb.rbl) v(qa) v(qb) v(xa.xc0.sn) v(xb.xc0.sn)
tran 5p 20.007u 0 20n
meas tran vdd_level find v(vdd) at=1n
let tenth = vdd_level/10
let half = vdd_level/2
* values at SAE come from FIND ... WHEN: ngspice types a vector into AT=$&time with six digits,
* which after a 20 us hold moves the time by up to 0.05 ns
* a measure that fails keeps its starting value: 0 V on every node gives a signal of 0 mV
let vref_at = 0
let rbl_one = 0
let rbl_zero = 0
let sn_one = 0
let sn_zero = 0
let qa_at = 0
let qb_at = 0
meas tran tsae when v(sae)=tenth rise=1 td=5n
meas tran vref_at find v(vref) when v(sae)=tenth rise=1 td=5n
meas tran rbl_one find v(xa.rbl) when v(sae)=tenth rise=1 td=5n
meas tran rbl_zero find v(xb.rbl) when v(sae)=tenth rise=1 td=5n
meas tran sn_one find v(xa.xc0.sn) when v(sae)=tenth rise=1 td=5n
meas tran sn_zero find v(xb.xc0.sn) when v(sae)=tenth rise=1 td=5n
* Q is read 1.5 ns after SAE, held by the NAND latch. At 0.8 ns the slow, cold crossing with
* best-case passives (ss, 0 C, 1.08 V, bcs) had not yet moved Q, though it decided right.
let tq = tsae + 1.5n
meas tran qa_at find v(qa) at=$&tq
meas tran qb_at find v(qb) at=$&tq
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
