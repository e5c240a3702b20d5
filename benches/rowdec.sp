* semkeep_ctrl and semkeep_rowdec: wordline timing, levels, row-change disturb and write hold

.include ../cells/semkeep_ctrl.sp
.include ../cells/semkeep_rowdec.sp
.include ../cells/semkeep_cell.sp

* supplies
vdd vdd 0 {vdd}
vwl vwl 0 {vwl}

* Sources are the complements of the wanted levels, because a kit inverter drives every input.
* Cycles start at 2, 7, 12 and 17 ns: write row 5, write row 10, read row 5, read row 10.
vclk clk_src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 4.5n 0 4.55n {vdd} 7n {vdd} 7.05n 0 9.5n 0 9.55n {vdd}
+ 12n {vdd} 12.05n 0 14.5n 0 14.55n {vdd} 17n {vdd} 17.05n 0 19.5n 0 19.55n {vdd})
va02 a02_src 0 pwl(0 0 4.5n 0 4.55n {vdd} 9.5n {vdd} 9.55n 0 14.5n 0 14.55n {vdd})
va13 a13_src 0 pwl(0 {vdd} 4.5n {vdd} 4.55n 0 9.5n 0 9.55n {vdd} 14.5n {vdd} 14.55n 0)
vwe we_src 0 pwl(0 0 9.5n 0 9.55n {vdd})
vre re_src 0 pwl(0 {vdd} 9.5n {vdd} 9.55n 0)
vd d_src 0 pwl(0 0 4.5n 0 4.55n {vdd})

.include rowdec_loads.sp

* threshold of the write device at this corner: 100 nA times W/L into a diode-connected copy
ivth vdd vth 50n
xmvth vth vth 0 0 sg13_hv_nmos w=0.3u l=0.6u

.control
set num_threads=1
save i(vrbl10) v(vdd) v(vwl) v(vth) v(wbl0) v(clk) v(rden) v(wren) v(sae) v(pre_n) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15) v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15) v(xrowdec.pa1) v(xrowdec.pa2) v(xrowdec.pb1) v(xrowdec.pb2)
option method=gear klu
tran 25p 23n 0 0.2n
let half = v(vdd)[0]/2
let half_wl = v(vwl)[0]/2

* write path, cycle 2
meas tran t_wwl_en trig v(wren) val=$&half rise=1 td=7n targ v(wwl10) val=$&half_wl rise=1 td=7n
meas tran t_wwl_clk trig v(clk) val=$&half rise=1 td=7n targ v(wwl10) val=$&half_wl rise=1 td=7n
meas tran t_wwl_off trig v(clk) val=$&half fall=1 td=7n targ v(wwl10) val=$&half_wl fall=1 td=7n

* read path, cycle 4
meas tran t_rwl_clk trig v(clk) val=$&half rise=1 td=17n targ v(rwl10) val=$&half fall=1 td=17n
meas tran t_sae_rwl trig v(rwl10) val=$&half fall=1 td=17n targ v(sae) val=$&half rise=1 td=17n
meas tran t_close trig v(sae) val=$&half rise=1 td=17n targ v(rwl10) val=$&half rise=1 td=17n
meas tran t_pre_rwl trig v(pre_n) val=$&half rise=1 td=17n targ v(rwl10) val=$&half fall=1 td=17n
meas tran t_rwl_pre trig v(rwl10) val=$&half rise=1 td=17n targ v(pre_n) val=$&half fall=1 td=17n
meas tran t_rwl_fall when v(rwl10)=$&half fall=1 td=17n
meas tran t_sae_rise when v(sae)=$&half rise=1 td=17n

* enable lag behind the predecoded address, row 5 to row 10
meas tran t_wren_write when v(wren)=$&half rise=1 td=7n
meas tran t_pa1_write when v(xrowdec.pa1)=$&half fall=1 td=7n
meas tran t_pa2_write when v(xrowdec.pa2)=$&half rise=1 td=7n
meas tran t_pb1_write when v(xrowdec.pb1)=$&half fall=1 td=7n
meas tran t_pb2_write when v(xrowdec.pb2)=$&half rise=1 td=7n
let t_address_write = t_pa1_write
if t_pa2_write > t_address_write
  let t_address_write = t_pa2_write
end
if t_pb1_write > t_address_write
  let t_address_write = t_pb1_write
end
if t_pb2_write > t_address_write
  let t_address_write = t_pb2_write
end
let lag_write = t_wren_write - t_address_write

meas tran t_rden_read when v(rden)=$&half rise=1 td=17n
meas tran t_pa1_read when v(xrowdec.pa1)=$&half fall=1 td=17n
meas tran t_pa2_read when v(xrowdec.pa2)=$&half rise=1 td=17n
meas tran t_pb1_read when v(xrowdec.pb1)=$&half fall=1 td=17n
meas tran t_pb2_read when v(xrowdec.pb2)=$&half rise=1 td=17n
let t_address_read = t_pa1_read
if t_pa2_read > t_address_read
  let t_address_read = t_pa2_read
end
if t_pb1_read > t_address_read
  let t_address_read = t_pb1_read
end
if t_pb2_read > t_address_read
  let t_address_read = t_pb2_read
end
let lag_read = t_rden_read - t_address_read

* RWL low level, 0.2 ns clear of either edge
meas tran t_rwl_rise when v(rwl10)=$&half rise=1 td=17n
let t_low_from = t_rwl_fall + 0.2n
let t_low_to = t_rwl_rise - 0.2n
if t_low_from < t_low_to
  meas tran v_rwl_low max v(rwl10) from=$&t_low_from to=$&t_low_to
  meas tran i_row avg i(vrbl10) from=$&t_low_from to=$&t_low_to
  let rwl_low_mv = v_rwl_low * 1000
  let row_current_ma = i_row * 1000
  echo "rwl_low_mv = $&rwl_low_mv"
  echo "row_current_ma = $&row_current_ma"
else
  echo "error: RWL low for under 0.4 ns, no window for rwl_low_mv"
end

* deselected rows: writes to rows 5 and 10, then reads of rows 5 and 10
* Entries start at a failing level, so a row left unmeasured fails.
let write5 = (time ge 2n) * (time le 7n)
let write10 = (time gt 7n) * (time le 12n)
let read5 = (time gt 12n) * (time le 17n)
let read10 = (time gt 17n) * (time le 21n)
let rwl_lowest = unitvec(16) * 0
foreach r 0 1 2 3 4 6 7 8 9 11 12 13 14 15
  let rwl_lowest[$r] = vecmin(v(rwl$r) + 10 * (1 - write5 - write10 - read5 - read10))
end
let rwl_lowest[5] = vecmin(v(rwl5) + 10 * (1 - write5 - write10 - read10))
let rwl_lowest[10] = vecmin(v(rwl10) + 10 * (1 - write5 - write10 - read5))
let desel_rwl = vecmin(rwl_lowest)
let wwl_highest = unitvec(16) * vecmax(v(vwl))
foreach r 0 1 2 3 4 6 7 8 9 11 12 13 14 15
  let wwl_highest[$r] = vecmax(v(wwl$r) * (write5 + write10 + read5 + read10))
end
let wwl_highest[5] = vecmax(v(wwl5) * (write10 + read5 + read10))
let wwl_highest[10] = vecmax(v(wwl10) * (write5 + read5 + read10))
let desel_wwl = vecmax(wwl_highest)

* written rows, from the clock edge after their write (rows 5 and 10 are written at 2 and 7 ns, so the
* edges are looked for after 6 and 11 ns)
let written_wwl_next = -10
let written_wwl_cycle = -10
foreach row 5 10
  let td_edge = ($row + 1) * 1e-9
  let t_edge = -1
  let wwl_at_edge = vecmax(v(vwl))
  meas tran t_edge when v(clk)=$&half rise=1 td=$&td_edge
  meas tran wwl_at_edge find v(wwl$row) when v(clk)=$&half rise=1 td=$&td_edge
  let wwl_in_cycle = vecmax(v(vwl))
  if t_edge > 0
    let t_cycle_end = t_edge + 5n
    meas tran wwl_in_cycle max v(wwl$row) from=$&t_edge to=$&t_cycle_end
  end
  if wwl_at_edge > written_wwl_next
    let written_wwl_next = wwl_at_edge
  end
  if wwl_in_cycle > written_wwl_cycle
    let written_wwl_cycle = wwl_in_cycle
  end
end

* hold of row 5's write: WWL under the write device's threshold, then WBL leaving VDD by 0.1 V for
* the next write's 0
let vth_write = v(vth)[0]
let wbl_moved = v(vdd)[0] - 0.1
let t_wwl_cut = 1
let t_wbl_move = -1
meas tran t_wwl_cut when v(wwl5)=$&vth_write fall=1 td=2n
meas tran t_wbl_move when v(wbl0)=$&wbl_moved fall=1 td=6n
let write_hold = t_wbl_move - t_wwl_cut

let wwl_delay_ns = t_wwl_en * 1e9
let wwl_after_clk_ns = t_wwl_clk * 1e9
let wwl_off_after_clk_ns = t_wwl_off * 1e9
let rwl_delay_ns = t_rwl_clk * 1e9
let sae_after_rwl_ns = t_sae_rwl * 1e9
let rwl_close_after_sae_ns = t_close * 1e9
let pre_n_before_rwl_ns = t_pre_rwl * 1e9
let pre_n_after_rwl_ns = t_rwl_pre * 1e9
let enable_lag_write_ns = lag_write * 1e9
let enable_lag_read_ns = lag_read * 1e9
echo "wwl_delay_ns = $&wwl_delay_ns"
echo "wwl_after_clk_ns = $&wwl_after_clk_ns"
echo "wwl_off_after_clk_ns = $&wwl_off_after_clk_ns"
echo "rwl_delay_ns = $&rwl_delay_ns"
echo "sae_after_rwl_ns = $&sae_after_rwl_ns"
echo "rwl_close_after_sae_ns = $&rwl_close_after_sae_ns"
echo "pre_n_before_rwl_ns = $&pre_n_before_rwl_ns"
echo "pre_n_after_rwl_ns = $&pre_n_after_rwl_ns"
echo "enable_lag_write_ns = $&enable_lag_write_ns"
echo "enable_lag_read_ns = $&enable_lag_read_ns"
echo "desel_rwl_min_v = $&desel_rwl"
echo "desel_wwl_max_v = $&desel_wwl"
let write_hold_ns = write_hold * 1e9
echo "written_wwl_next_v = $&written_wwl_next"
echo "written_wwl_cycle_max_v = $&written_wwl_cycle"
echo "vth_write_v = $&vth_write"
echo "write_hold_ns = $&write_hold_ns"
rusage all
.endc

.end
