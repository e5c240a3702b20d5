* semkeep_ctrl and semkeep_rowdec: write wordlines at power-up, either supply first

.include ../cells/semkeep_ctrl.sp
.include ../cells/semkeep_rowdec.sp

* Copy a brings VDD up first and copy b brings VWL up first. Both supplies are up by 250 ns,
* and CLK stays low until its first rising edge at 400 ns.
vdda vdd_a 0 pwl(0 0 100n {vdd})
vwla vwl_a 0 pwl(0 0 150n 0 250n {vwl})
vddb vdd_b 0 pwl(0 0 150n 0 250n {vdd})
vwlb vwl_b 0 pwl(0 0 100n {vwl})

* copy a
vclka clk_src_a 0 pwl(0 0 100n {vdd} 400n {vdd} 400.05n 0 402.5n 0 402.55n {vdd})
xdclka clk_a clk_src_a vdd_a 0 sg13g2_inv_4
* A3..A0 = 1111, RE = WE = 1 and D = 1, so the first edge writes row 15
xdina in_a 0 vdd_a 0 sg13g2_inv_4
xctrla clk_a in_a in_a in_a in_a in_a in_a in_a in_a in_a in_a in_a in_a in_a in_a in_a in_a in_a in_a in_a in_a in_a in_a
+ pre_n_a sae_a dq0_a dq1_a dq2_a dq3_a dq4_a dq5_a dq6_a dq7_a dq8_a dq9_a dq10_a dq11_a dq12_a dq13_a dq14_a dq15_a
+ aq0_a aq1_a aq2_a aq3_a aq0_n_a aq1_n_a aq2_n_a aq3_n_a rden_a wren_a vdd_a 0 semkeep_ctrl
xrowdeca aq0_a aq1_a aq2_a aq3_a aq0_n_a aq1_n_a aq2_n_a aq3_n_a rden_a wren_a
+ rwl_a0 rwl_a1 rwl_a2 rwl_a3 rwl_a4 rwl_a5 rwl_a6 rwl_a7 rwl_a8 rwl_a9 rwl_a10 rwl_a11 rwl_a12 rwl_a13 rwl_a14 rwl_a15
+ wwl_a0 wwl_a1 wwl_a2 wwl_a3 wwl_a4 wwl_a5 wwl_a6 wwl_a7 wwl_a8 wwl_a9 wwl_a10 wwl_a11 wwl_a12 wwl_a13 wwl_a14 wwl_a15 vdd_a vwl_a 0 semkeep_rowdec
* row loads, 16 cells and 20 um of wire each
xcrwl_a0 rwl_a0 0 cparasitic c=24f
xcwwl_a0 wwl_a0 0 cparasitic c=14f
xcrwl_a1 rwl_a1 0 cparasitic c=24f
xcwwl_a1 wwl_a1 0 cparasitic c=14f
xcrwl_a2 rwl_a2 0 cparasitic c=24f
xcwwl_a2 wwl_a2 0 cparasitic c=14f
xcrwl_a3 rwl_a3 0 cparasitic c=24f
xcwwl_a3 wwl_a3 0 cparasitic c=14f
xcrwl_a4 rwl_a4 0 cparasitic c=24f
xcwwl_a4 wwl_a4 0 cparasitic c=14f
xcrwl_a5 rwl_a5 0 cparasitic c=24f
xcwwl_a5 wwl_a5 0 cparasitic c=14f
xcrwl_a6 rwl_a6 0 cparasitic c=24f
xcwwl_a6 wwl_a6 0 cparasitic c=14f
xcrwl_a7 rwl_a7 0 cparasitic c=24f
xcwwl_a7 wwl_a7 0 cparasitic c=14f
xcrwl_a8 rwl_a8 0 cparasitic c=24f
xcwwl_a8 wwl_a8 0 cparasitic c=14f
xcrwl_a9 rwl_a9 0 cparasitic c=24f
xcwwl_a9 wwl_a9 0 cparasitic c=14f
xcrwl_a10 rwl_a10 0 cparasitic c=24f
xcwwl_a10 wwl_a10 0 cparasitic c=14f
xcrwl_a11 rwl_a11 0 cparasitic c=24f
xcwwl_a11 wwl_a11 0 cparasitic c=14f
xcrwl_a12 rwl_a12 0 cparasitic c=24f
xcwwl_a12 wwl_a12 0 cparasitic c=14f
xcrwl_a13 rwl_a13 0 cparasitic c=24f
xcwwl_a13 wwl_a13 0 cparasitic c=14f
xcrwl_a14 rwl_a14 0 cparasitic c=24f
xcwwl_a14 wwl_a14 0 cparasitic c=14f
xcrwl_a15 rwl_a15 0 cparasitic c=24f
xcwwl_a15 wwl_a15 0 cparasitic c=14f

* copy b
vclkb clk_src_b 0 pwl(0 0 150n 0 250n {vdd} 400n {vdd} 400.05n 0 402.5n 0 402.55n {vdd})
xdclkb clk_b clk_src_b vdd_b 0 sg13g2_inv_4
* A3..A0 = 1111, RE = WE = 1 and D = 1, so the first edge writes row 15
xdinb in_b 0 vdd_b 0 sg13g2_inv_4
xctrlb clk_b in_b in_b in_b in_b in_b in_b in_b in_b in_b in_b in_b in_b in_b in_b in_b in_b in_b in_b in_b in_b in_b in_b
+ pre_n_b sae_b dq0_b dq1_b dq2_b dq3_b dq4_b dq5_b dq6_b dq7_b dq8_b dq9_b dq10_b dq11_b dq12_b dq13_b dq14_b dq15_b
+ aq0_b aq1_b aq2_b aq3_b aq0_n_b aq1_n_b aq2_n_b aq3_n_b rden_b wren_b vdd_b 0 semkeep_ctrl
xrowdecb aq0_b aq1_b aq2_b aq3_b aq0_n_b aq1_n_b aq2_n_b aq3_n_b rden_b wren_b
+ rwl_b0 rwl_b1 rwl_b2 rwl_b3 rwl_b4 rwl_b5 rwl_b6 rwl_b7 rwl_b8 rwl_b9 rwl_b10 rwl_b11 rwl_b12 rwl_b13 rwl_b14 rwl_b15
+ wwl_b0 wwl_b1 wwl_b2 wwl_b3 wwl_b4 wwl_b5 wwl_b6 wwl_b7 wwl_b8 wwl_b9 wwl_b10 wwl_b11 wwl_b12 wwl_b13 wwl_b14 wwl_b15 vdd_b vwl_b 0 semkeep_rowdec
* row loads, 16 cells and 20 um of wire each
xcrwl_b0 rwl_b0 0 cparasitic c=24f
xcwwl_b0 wwl_b0 0 cparasitic c=14f
xcrwl_b1 rwl_b1 0 cparasitic c=24f
xcwwl_b1 wwl_b1 0 cparasitic c=14f
xcrwl_b2 rwl_b2 0 cparasitic c=24f
xcwwl_b2 wwl_b2 0 cparasitic c=14f
xcrwl_b3 rwl_b3 0 cparasitic c=24f
xcwwl_b3 wwl_b3 0 cparasitic c=14f
xcrwl_b4 rwl_b4 0 cparasitic c=24f
xcwwl_b4 wwl_b4 0 cparasitic c=14f
xcrwl_b5 rwl_b5 0 cparasitic c=24f
xcwwl_b5 wwl_b5 0 cparasitic c=14f
xcrwl_b6 rwl_b6 0 cparasitic c=24f
xcwwl_b6 wwl_b6 0 cparasitic c=14f
xcrwl_b7 rwl_b7 0 cparasitic c=24f
xcwwl_b7 wwl_b7 0 cparasitic c=14f
xcrwl_b8 rwl_b8 0 cparasitic c=24f
xcwwl_b8 wwl_b8 0 cparasitic c=14f
xcrwl_b9 rwl_b9 0 cparasitic c=24f
xcwwl_b9 wwl_b9 0 cparasitic c=14f
xcrwl_b10 rwl_b10 0 cparasitic c=24f
xcwwl_b10 wwl_b10 0 cparasitic c=14f
xcrwl_b11 rwl_b11 0 cparasitic c=24f
xcwwl_b11 wwl_b11 0 cparasitic c=14f
xcrwl_b12 rwl_b12 0 cparasitic c=24f
xcwwl_b12 wwl_b12 0 cparasitic c=14f
xcrwl_b13 rwl_b13 0 cparasitic c=24f
xcwwl_b13 wwl_b13 0 cparasitic c=14f
xcrwl_b14 rwl_b14 0 cparasitic c=24f
xcwwl_b14 wwl_b14 0 cparasitic c=14f
xcrwl_b15 rwl_b15 0 cparasitic c=24f
xcwwl_b15 wwl_b15 0 cparasitic c=14f

.control
set num_threads=1
save v(vwl_a) v(vwl_b) v(wwl_a0) v(wwl_a1) v(wwl_a2) v(wwl_a3) v(wwl_a4) v(wwl_a5) v(wwl_a6) v(wwl_a7) v(wwl_a8) v(wwl_a9) v(wwl_a10) v(wwl_a11) v(wwl_a12) v(wwl_a13) v(wwl_a14) v(wwl_a15) v(wwl_b0) v(wwl_b1) v(wwl_b2) v(wwl_b3) v(wwl_b4) v(wwl_b5) v(wwl_b6) v(wwl_b7) v(wwl_b8) v(wwl_b9) v(wwl_b10) v(wwl_b11) v(wwl_b12) v(wwl_b13) v(wwl_b14) v(wwl_b15)
option method=gear klu
tran 1n 404n

* every WWL between both supplies up and the first clock edge
* The peaks start at the VWL level, so a row left unmeasured fails.
let window = (time ge 250n) * (time le 400n)
let after_clock = time ge 400n
let peak_a = unitvec(16) * vecmax(v(vwl_a))
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let peak_a[$r] = vecmax(v(wwl_a$r) * window)
end
let wwl_max_a = vecmax(peak_a)
let write_a = vecmax(v(wwl_a15) * after_clock)
echo "powerup_vdd_first_wwl_max_v = $&wwl_max_a"
echo "powerup_vdd_first_first_write_v = $&write_a"

let peak_b = unitvec(16) * vecmax(v(vwl_b))
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let peak_b[$r] = vecmax(v(wwl_b$r) * window)
end
let wwl_max_b = vecmax(peak_b)
let write_b = vecmax(v(wwl_b15) * after_clock)
echo "powerup_vwl_first_wwl_max_v = $&wwl_max_b"
echo "powerup_vwl_first_first_write_v = $&write_b"

* copy b before VDD arrives, for information: the level shifters start in either state
let before_vdd = (time ge 100n) * (time le 150n)
let early_b = unitvec(16) * 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let early_b[$r] = vecmax(v(wwl_b$r) * before_vdd)
end
let wwl_early_b = vecmax(early_b)
echo "powerup_vwl_first_wwl_before_vdd_v = $&wwl_early_b"
rusage all
.endc

.end
