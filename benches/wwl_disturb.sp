* Semkeep wwl_disturb bench: charge a stored 1 loses to write-wordline glitches of deselected rows

.include ../cells/semkeep_cell.sp

* the deselected-WWL limit. On the schematic at ff_hot (signoff sim signoff/semkeep.toml wwl_disturb
* --corner ff_hot) the loss over 4,000 writes was 1.4 mV at 0.1 V, and 138 mV with glitch set to 0.3
.param glitch = 0.1

* supplies
vwl vwl 0 {vwl}

* two cells write a 1, then WBL goes to the opposite level; only the first sees the glitches
vwbl wbl_src 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
xbwbl wbl wbl_src vdd_bench 0 sg13g2_buf_1
vbench vdd_bench 0 {vdd}

* write pulse, then 100 glitches of 0.2 ns at 200 MHz on the first cell's WWL, through the
* output resistance of a row driver
vww wwl_src 0 pwl(0 0 1n 0 1.1n {vwl} 3n {vwl} 3.1n 0
+ 10n 0 10.05n {glitch} 10.25n {glitch} 10.3n 0 15n 0 r=10n)
vwq quiet_src 0 pwl(0 0 1n 0 1.1n {vwl} 3n {vwl} 3.1n 0)
xrww wwl_src wwl 0 rppd w=0.5u l=1.8u
xrwq quiet_src quiet 0 rppd w=0.5u l=1.8u

vrwl rwl 0 {vdd}
vrbl rbl 0 {vdd}
xglitched wbl wwl rbl rwl 0 semkeep_cell
xquiet wbl quiet rbl rwl 0 semkeep_cell

.control
set num_threads=1
option method=gear reltol=1e-5 abstol=1e-15
save v(xglitched.sn) v(xquiet.sn) v(wwl)
tran 5p 509.9n 0 50p
* a measure that fails keeps its starting value, which reads as a loss of 40 V
let peak = 10
let glitched_start = 1
let glitched_end = 0
let quiet_start = 0
let quiet_end = 0
meas tran peak max v(wwl) from=10n to=11n
meas tran glitched_start find v(xglitched.sn) at=9.9n
meas tran glitched_end find v(xglitched.sn) at=509.9n
meas tran quiet_start find v(xquiet.sn) at=9.9n
meas tran quiet_end find v(xquiet.sn) at=509.9n
* 100 glitches simulated, 4,000 between refreshes at 200 MHz
let per_glitch = ((glitched_start - glitched_end) - (quiet_start - quiet_end)) / 100
let loss_4000_mv = per_glitch * 4000 * 1000
echo "glitch_peak_v = $&peak"
let per_glitch_uv = per_glitch * 1e6
echo "loss_per_glitch_uv = $&per_glitch_uv"
echo "loss_4000_mv = $&loss_4000_mv"
rusage all
.endc
.end
