* Semkeep model parameters: wordline and sense timing of semkeep_ctrl and semkeep_rowdec

.include ../cells/semkeep_ctrl.sp
.include ../cells/semkeep_rowdec.sp
.include ../cells/semkeep_cell.sp

* supplies
vdd vdd 0 {vdd}
vwl vwl 0 {vwl}

* Write row 10 with 1s at 2 ns, read it at 10 ns with CLK high for 10 ns, and again at 25 ns with
* CLK high for 4 ns. The long read lets the sense chain run out whatever its length, so it gives
* SAE's own width, and the short one shows whether CLK falling ends SAE. Sources are complements,
* because a kit inverter drives every input.
vclk clk_src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 6n 0 6.05n {vdd} 10n {vdd} 10.05n 0 20n 0 20.05n {vdd}
+ 25n {vdd} 25.05n 0 29n 0 29.05n {vdd})
va02 a02_src 0 {vdd}
va13 a13_src 0 0
vwe we_src 0 pwl(0 0 6n 0 6.05n {vdd})
vre re_src 0 pwl(0 {vdd} 6n {vdd} 6.05n 0)
vd d_src 0 0

.include ../benches/rowdec_loads.sp

.control
set num_threads=1
option method=gear
save v(vdd) v(vwl) v(clk) v(sae) v(rwl10) v(wwl10)
tran 25p 33n 0 0.2n
let half = v(vdd)[0]/2
let half_wl = v(vwl)[0]/2

* every measure starts on its failing side
let t_clk_wwl = -1
let t_clk_rwl = -1
let t_rwl_sae = -1
let t_sae_width = -1
let t_sae_width_short = -1
let t_cut = 99
meas tran t_clk_wwl trig v(clk) val=$&half rise=1 td=1n targ v(wwl10) val=$&half_wl rise=1 td=1n
meas tran t_clk_rwl trig v(clk) val=$&half rise=1 td=9n targ v(rwl10) val=$&half fall=1 td=9n
meas tran t_rwl_sae trig v(rwl10) val=$&half fall=1 td=9n targ v(sae) val=$&half rise=1 td=9n
meas tran t_sae_width trig v(sae) val=$&half rise=1 td=9n targ v(sae) val=$&half fall=1 td=9n
meas tran t_sae_width_short trig v(sae) val=$&half rise=1 td=24n targ v(sae) val=$&half fall=1 td=24n

* CLK falling to SAE falling on the short read; negative where SAE ends first
meas tran t_cut trig v(clk) val=$&half fall=1 td=28n targ v(sae) val=$&half fall=1 td=24n

let t_clk_wwl_ns = t_clk_wwl * 1e9
let t_clk_rwl_ns = t_clk_rwl * 1e9
let t_rwl_sae_ns = t_rwl_sae * 1e9
let t_sae_width_ns = t_sae_width * 1e9
let t_sae_width_short_ns = t_sae_width_short * 1e9
let t_cut_ns = t_cut * 1e9
echo "t_clk_wwl_ns = $&t_clk_wwl_ns"
echo "t_clk_rwl_ns = $&t_clk_rwl_ns"
echo "t_rwl_sae_ns = $&t_rwl_sae_ns"
echo "t_sae_width_ns = $&t_sae_width_ns"
echo "t_sae_width_short_ns = $&t_sae_width_short_ns"
echo "t_cut_ns = $&t_cut_ns"
rusage all
.endc
.end
