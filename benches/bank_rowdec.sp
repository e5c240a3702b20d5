* Semkeep64 bank_rowdec bench: enable lag, deselected wordlines and write wordline timing

.include ../cells/semkeep_cell.sp
.include ../cells/semkeep64_timing.sp
.include ../cells/semkeep64_rowdec.sp
.include ../cells/semkeep64_replica.sp
.include ../cells/semkeep64_column.sp

* supplies; the input buffers and the gate-delay chain have their own
vdd vdd 0 {vdd}
vwl vwl 0 {vwl}
vbench vdd_bench 0 {vdd}

* clock and inputs, each through a kit buffer; inputs move as CLK falls
* Cycle 0 is a short idle cycle at 1 ns that only loads row 0's address, so that every access
* after it changes a known address. The accesses follow at 200 MHz from 4.5 ns.
*   cycle  1   2   3   4   5   6   7   8
*   op     R   W   W   R   R   W   W   R
*   row    5   10  31  16  38  43  61  50
* Both predecode groups change every cycle and each of the twelve lines rises at least once.
* Cycles 1-2, 3-4, 5-6 and 7-8 stay in one third group, so the row left behind keeps its
* enable line while its predecode lines fall: the glitch case. Cycles 2-3 and 6-7 write in turn
* with opposite data, for the write hold.
vclk clk_src 0 pwl(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0 4.5n 0 4.6n {vdd} 7n {vdd} 7.1n 0 9.5n 0
+ 9.6n {vdd} 12n {vdd} 12.1n 0 14.5n 0 14.6n {vdd} 17n {vdd} 17.1n 0 19.5n 0 19.6n {vdd} 22n {vdd}
+ 22.1n 0 24.5n 0 24.6n {vdd} 27n {vdd} 27.1n 0 29.5n 0 29.6n {vdd} 32n {vdd} 32.1n 0 34.5n 0
+ 34.6n {vdd} 37n {vdd} 37.1n 0 39.5n 0 39.6n {vdd} 42n {vdd} 42.1n 0)
xbclk clk clk_src vdd_bench 0 sg13g2_buf_2
vre re_src 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 17n 0 17.1n {vdd} 27n {vdd} 27.1n 0 37n 0
+ 37.1n {vdd})
xbre re re_src vdd_bench 0 sg13g2_buf_1
vwe we_src 0 pwl(0 0 7n 0 7.1n {vdd} 17n {vdd} 17.1n 0 27n 0 27.1n {vdd} 37n {vdd} 37.1n 0)
xbwe we we_src vdd_bench 0 sg13g2_buf_1
va0 a0_src 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 12n 0 12.1n {vdd} 17n {vdd} 17.1n 0 27n 0
+ 27.1n {vdd} 37n {vdd} 37.1n 0)
xba0 a0 a0_src vdd_bench 0 sg13g2_buf_1
va1 a1_src 0 pwl(0 0 7n 0 7.1n {vdd} 17n {vdd} 17.1n 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0 37n 0
+ 37.1n {vdd})
xba1 a1 a1_src vdd_bench 0 sg13g2_buf_1
va2 a2_src 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 12n 0 12.1n {vdd} 17n {vdd} 17.1n 0 22n 0
+ 22.1n {vdd} 27n {vdd} 27.1n 0 32n 0 32.1n {vdd} 37n {vdd} 37.1n 0)
xba2 a2 a2_src vdd_bench 0 sg13g2_buf_1
va3 a3_src 0 pwl(0 0 7n 0 7.1n {vdd} 17n {vdd} 17.1n 0 27n 0 27.1n {vdd} 37n {vdd} 37.1n 0)
xba3 a3 a3_src vdd_bench 0 sg13g2_buf_1
va4 a4_src 0 pwl(0 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0 32n 0 32.1n {vdd})
xba4 a4 a4_src vdd_bench 0 sg13g2_buf_1
va5 a5_src 0 pwl(0 0 22n 0 22.1n {vdd})
xba5 a5 a5_src vdd_bench 0 sg13g2_buf_1
vd0 d0_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 32n 0 32.1n {vdd})
xbd0 d0 d0_src vdd_bench 0 sg13g2_buf_1

* access timing, replica and row decoder as in the bank
xtie reset_n vdd 0 sg13g2_tiehi
xtiming clk re we reset_n det clk_flop rden rdenr wren sae pre_n vdd 0 semkeep64_timing
xreplica rdenr pre_n det vdd 0 semkeep64_replica
xrowdec vdd vwl 0 aq0 aq1 aq2 aq3 aq4 aq5 aq0_n aq1_n aq2_n aq3_n aq4_n aq5_n rden wren rwl0 rwl1
+ rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwl16 rwl17 rwl18
+ rwl19 rwl20 rwl21 rwl22 rwl23 rwl24 rwl25 rwl26 rwl27 rwl28 rwl29 rwl30 rwl31 rwl32 rwl33 rwl34
+ rwl35 rwl36 rwl37 rwl38 rwl39 rwl40 rwl41 rwl42 rwl43 rwl44 rwl45 rwl46 rwl47 rwl48 rwl49 rwl50
+ rwl51 rwl52 rwl53 rwl54 rwl55 rwl56 rwl57 rwl58 rwl59 rwl60 rwl61 rwl62 rwl63 wwl0 wwl1 wwl2 wwl3
+ wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl16 wwl17 wwl18 wwl19 wwl20
+ wwl21 wwl22 wwl23 wwl24 wwl25 wwl26 wwl27 wwl28 wwl29 wwl30 wwl31 wwl32 wwl33 wwl34 wwl35 wwl36
+ wwl37 wwl38 wwl39 wwl40 wwl41 wwl42 wwl43 wwl44 wwl45 wwl46 wwl47 wwl48 wwl49 wwl50 wwl51 wwl52
+ wwl53 wwl54 wwl55 wwl56 wwl57 wwl58 wwl59 wwl60 wwl61 wwl62 wwl63 semkeep64_rowdec

* the control's address registers and column 0's data register
xfa0 aq0 aq0_n clk_flop a0 reset_n vdd 0 sg13g2_dfrbp_1
xfa1 aq1 aq1_n clk_flop a1 reset_n vdd 0 sg13g2_dfrbp_1
xfa2 aq2 aq2_n clk_flop a2 reset_n vdd 0 sg13g2_dfrbp_1
xfa3 aq3 aq3_n clk_flop a3 reset_n vdd 0 sg13g2_dfrbp_1
xfa4 aq4 aq4_n clk_flop a4 reset_n vdd 0 sg13g2_dfrbp_1
xfa5 aq5 aq5_n clk_flop a5 reset_n vdd 0 sg13g2_dfrbp_1
xgate clk_data_g clk_flop we vdd 0 sg13g2_lgcp_1
xclkd clk_data clk_data_g vdd 0 sg13g2_buf_4
xfd0 dq0 clk_data d0 reset_n vdd 0 sg13g2_dfrbpq_1
xwclk_data clk_data 0 cparasitic c=42f $ clock pins of the fifteen other data registers, 2.8 fF each

* column 0 whole, for its cells on every row and the write bitline that the hold is timed on
xcol0 vdd 0 pre_n dq0 rbl0 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13
+ rwl14 rwl15 rwl16 rwl17 rwl18 rwl19 rwl20 rwl21 rwl22 rwl23 rwl24 rwl25 rwl26 rwl27 rwl28 rwl29
+ rwl30 rwl31 rwl32 rwl33 rwl34 rwl35 rwl36 rwl37 rwl38 rwl39 rwl40 rwl41 rwl42 rwl43 rwl44 rwl45
+ rwl46 rwl47 rwl48 rwl49 rwl50 rwl51 rwl52 rwl53 rwl54 rwl55 rwl56 rwl57 rwl58 rwl59 rwl60 rwl61
+ rwl62 rwl63 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwl16 wwl17 wwl18 wwl19 wwl20 wwl21 wwl22 wwl23 wwl24 wwl25 wwl26 wwl27 wwl28 wwl29 wwl30 wwl31
+ wwl32 wwl33 wwl34 wwl35 wwl36 wwl37 wwl38 wwl39 wwl40 wwl41 wwl42 wwl43 wwl44 wwl45 wwl46 wwl47
+ wwl48 wwl49 wwl50 wwl51 wwl52 wwl53 wwl54 wwl55 wwl56 wwl57 wwl58 wwl59 wwl60 wwl61 wwl62 wwl63
+ semkeep64_column
xmsense 0 rbl0 0 0 sg13_lv_nmos w=4u l=0.5u $ the latch's input device, off

* what the other fifteen columns and the latches hang on the access timing
xlpre vdd pre_n vdd vdd sg13_lv_pmos w=45u l=0.13u ng=15 $ fifteen 3 um precharge devices
xwpre pre_n 0 cparasitic c=20f
xlsaen 0 sae 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=16 $ sixteen latch tails of 0.6 um
xlsaep vdd sae vdd vdd sg13_lv_pmos w=19.2u l=0.13u ng=16 $ four 0.3 um precharge devices a latch
xwsae sae 0 cparasitic c=20f

* row lines: wire across sixteen columns and fifteen cells' devices besides column 0's
* From the drawn column: 1.484 fF of wire and 0.421 fF of read device a cell on RWL, 1.579 and
* 0.596 fF of write gate on WWL.
.subckt line_load rwl wwl vss
xwrwl rwl vss cparasitic c=23.744f
xcrwl rwl vss cparasitic c=6.315f
xwwwl wwl vss cparasitic c=25.264f
xcwwl wwl vss cparasitic c=8.94f
.ends line_load
xload0 rwl0 wwl0 0 line_load
xload1 rwl1 wwl1 0 line_load
xload2 rwl2 wwl2 0 line_load
xload3 rwl3 wwl3 0 line_load
xload4 rwl4 wwl4 0 line_load
xload6 rwl6 wwl6 0 line_load
xload7 rwl7 wwl7 0 line_load
xload8 rwl8 wwl8 0 line_load
xload9 rwl9 wwl9 0 line_load
xload10 rwl10 wwl10 0 line_load
xload11 rwl11 wwl11 0 line_load
xload12 rwl12 wwl12 0 line_load
xload13 rwl13 wwl13 0 line_load
xload14 rwl14 wwl14 0 line_load
xload15 rwl15 wwl15 0 line_load
xload16 rwl16 wwl16 0 line_load
xload17 rwl17 wwl17 0 line_load
xload18 rwl18 wwl18 0 line_load
xload19 rwl19 wwl19 0 line_load
xload20 rwl20 wwl20 0 line_load
xload21 rwl21 wwl21 0 line_load
xload22 rwl22 wwl22 0 line_load
xload23 rwl23 wwl23 0 line_load
xload24 rwl24 wwl24 0 line_load
xload25 rwl25 wwl25 0 line_load
xload26 rwl26 wwl26 0 line_load
xload27 rwl27 wwl27 0 line_load
xload28 rwl28 wwl28 0 line_load
xload29 rwl29 wwl29 0 line_load
xload30 rwl30 wwl30 0 line_load
xload31 rwl31 wwl31 0 line_load
xload32 rwl32 wwl32 0 line_load
xload33 rwl33 wwl33 0 line_load
xload34 rwl34 wwl34 0 line_load
xload35 rwl35 wwl35 0 line_load
xload36 rwl36 wwl36 0 line_load
xload37 rwl37 wwl37 0 line_load
xload38 rwl38 wwl38 0 line_load
xload39 rwl39 wwl39 0 line_load
xload40 rwl40 wwl40 0 line_load
xload41 rwl41 wwl41 0 line_load
xload42 rwl42 wwl42 0 line_load
xload43 rwl43 wwl43 0 line_load
xload44 rwl44 wwl44 0 line_load
xload45 rwl45 wwl45 0 line_load
xload46 rwl46 wwl46 0 line_load
xload47 rwl47 wwl47 0 line_load
xload48 rwl48 wwl48 0 line_load
xload49 rwl49 wwl49 0 line_load
xload50 rwl50 wwl50 0 line_load
xload51 rwl51 wwl51 0 line_load
xload52 rwl52 wwl52 0 line_load
xload53 rwl53 wwl53 0 line_load
xload54 rwl54 wwl54 0 line_load
xload55 rwl55 wwl55 0 line_load
xload56 rwl56 wwl56 0 line_load
xload57 rwl57 wwl57 0 line_load
xload58 rwl58 wwl58 0 line_load
xload59 rwl59 wwl59 0 line_load
xload60 rwl60 wwl60 0 line_load
xload61 rwl61 wwl61 0 line_load
xload62 rwl62 wwl62 0 line_load
xload63 rwl63 wwl63 0 line_load

* Row 5 carries fifteen real cells instead, storing 1 with RBL held at VDD, so every cell conducts
* its full current while the row is read: the worst case for the RWL low level. The 0 V source
* reads the row current.
xwrwl5 rwl5 0 cparasitic c=23.744f
xwwwl5 wwl5 0 cparasitic c=25.264f
vrbl5 vdd rbl5 0
xcell5_1 vdd wwl5 rbl5 rwl5 0 semkeep_cell
xcell5_2 vdd wwl5 rbl5 rwl5 0 semkeep_cell
xcell5_3 vdd wwl5 rbl5 rwl5 0 semkeep_cell
xcell5_4 vdd wwl5 rbl5 rwl5 0 semkeep_cell
xcell5_5 vdd wwl5 rbl5 rwl5 0 semkeep_cell
xcell5_6 vdd wwl5 rbl5 rwl5 0 semkeep_cell
xcell5_7 vdd wwl5 rbl5 rwl5 0 semkeep_cell
xcell5_8 vdd wwl5 rbl5 rwl5 0 semkeep_cell
xcell5_9 vdd wwl5 rbl5 rwl5 0 semkeep_cell
xcell5_10 vdd wwl5 rbl5 rwl5 0 semkeep_cell
xcell5_11 vdd wwl5 rbl5 rwl5 0 semkeep_cell
xcell5_12 vdd wwl5 rbl5 rwl5 0 semkeep_cell
xcell5_13 vdd wwl5 rbl5 rwl5 0 semkeep_cell
xcell5_14 vdd wwl5 rbl5 rwl5 0 semkeep_cell
xcell5_15 vdd wwl5 rbl5 rwl5 0 semkeep_cell
.ic v(xcol0.xc5.sn)={vdd} v(xcell5_1.sn)={vdd} v(xcell5_2.sn)={vdd} v(xcell5_3.sn)={vdd}
+ v(xcell5_4.sn)={vdd} v(xcell5_5.sn)={vdd} v(xcell5_6.sn)={vdd} v(xcell5_7.sn)={vdd}
+ v(xcell5_8.sn)={vdd} v(xcell5_9.sn)={vdd} v(xcell5_10.sn)={vdd} v(xcell5_11.sn)={vdd}
+ v(xcell5_12.sn)={vdd} v(xcell5_13.sn)={vdd} v(xcell5_14.sn)={vdd} v(xcell5_15.sn)={vdd}

* threshold of the write device at this corner: 100 nA times W/L into a diode-connected copy
ivth vdd vth 50n
xmvth vth vth 0 0 sg13_hv_nmos w=0.3u l=0.6u

* gate delay: the kit's smallest inverter driving four like it, one pulse ahead of the first edge
vfo4 fo4_src 0 pwl(0 0 0.2n 0 0.3n {vdd} 1.2n {vdd} 1.3n 0)
xbfo4 fo4_0 fo4_src vdd_bench 0 sg13g2_buf_1
xfo4_1 fo4_1 fo4_0 vdd_bench 0 sg13g2_inv_1
xfo4_2 fo4_2 fo4_1 vdd_bench 0 sg13g2_inv_1
xfo4_3 fo4_3 fo4_2 vdd_bench 0 sg13g2_inv_1
xfo4_4 fo4_4 fo4_3 vdd_bench 0 sg13g2_inv_1
xfan1a fan1a fo4_1 vdd_bench 0 sg13g2_inv_1
xfan1b fan1b fo4_1 vdd_bench 0 sg13g2_inv_1
xfan1c fan1c fo4_1 vdd_bench 0 sg13g2_inv_1
xfan2a fan2a fo4_2 vdd_bench 0 sg13g2_inv_1
xfan2b fan2b fo4_2 vdd_bench 0 sg13g2_inv_1
xfan2c fan2c fo4_2 vdd_bench 0 sg13g2_inv_1
xfan3a fan3a fo4_3 vdd_bench 0 sg13g2_inv_1
xfan3b fan3b fo4_3 vdd_bench 0 sg13g2_inv_1
xfan3c fan3c fo4_3 vdd_bench 0 sg13g2_inv_1
xfan4a fan4a fo4_4 vdd_bench 0 sg13g2_inv_1
xfan4b fan4b fo4_4 vdd_bench 0 sg13g2_inv_1
xfan4c fan4c fo4_4 vdd_bench 0 sg13g2_inv_1

.control
set num_threads=1
* Trapezoidal integration ran 30% faster than gear at tt (128 s against 180 s of analysis), with
* the enable lag 8 ps and the gate delay 1 ps apart and the wordline levels within 2.5 mV.
option method=trap
save v(vdd) v(vwl) v(vth) v(clk) v(wren) v(xcol0.wbl) i(vrbl5) v(fo4_1) v(fo4_3)
+ v(xrowdec.pa0) v(xrowdec.pa1) v(xrowdec.pa2) v(xrowdec.pa3)
+ v(xrowdec.pb0) v(xrowdec.pb1) v(xrowdec.pb2) v(xrowdec.pb3)
+ v(xrowdec.rc0) v(xrowdec.rc1) v(xrowdec.rc2) v(xrowdec.rc3)
+ v(xrowdec.wc0) v(xrowdec.wc1) v(xrowdec.wc2) v(xrowdec.wc3)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11)
+ v(rwl12) v(rwl13) v(rwl14) v(rwl15) v(rwl16) v(rwl17) v(rwl18) v(rwl19) v(rwl20) v(rwl21) v(rwl22)
+ v(rwl23) v(rwl24) v(rwl25) v(rwl26) v(rwl27) v(rwl28) v(rwl29) v(rwl30) v(rwl31) v(rwl32) v(rwl33)
+ v(rwl34) v(rwl35) v(rwl36) v(rwl37) v(rwl38) v(rwl39) v(rwl40) v(rwl41) v(rwl42) v(rwl43) v(rwl44)
+ v(rwl45) v(rwl46) v(rwl47) v(rwl48) v(rwl49) v(rwl50) v(rwl51) v(rwl52) v(rwl53) v(rwl54) v(rwl55)
+ v(rwl56) v(rwl57) v(rwl58) v(rwl59) v(rwl60) v(rwl61) v(rwl62) v(rwl63)
+ v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11)
+ v(wwl12) v(wwl13) v(wwl14) v(wwl15) v(wwl16) v(wwl17) v(wwl18) v(wwl19) v(wwl20) v(wwl21) v(wwl22)
+ v(wwl23) v(wwl24) v(wwl25) v(wwl26) v(wwl27) v(wwl28) v(wwl29) v(wwl30) v(wwl31) v(wwl32) v(wwl33)
+ v(wwl34) v(wwl35) v(wwl36) v(wwl37) v(wwl38) v(wwl39) v(wwl40) v(wwl41) v(wwl42) v(wwl43) v(wwl44)
+ v(wwl45) v(wwl46) v(wwl47) v(wwl48) v(wwl49) v(wwl50) v(wwl51) v(wwl52) v(wwl53) v(wwl54) v(wwl55)
+ v(wwl56) v(wwl57) v(wwl58) v(wwl59) v(wwl60) v(wwl61) v(wwl62) v(wwl63)
tran 5p 43.5n 0 0.2n
meas tran vdd_level find v(vdd) at=1n
meas tran vwl_level find v(vwl) at=1n
let half = vdd_level / 2
let half_wl = vwl_level / 2

* schedule: clock edges, operation (0 idle, 1 read, 2 write), row and D0
compose edge values 1e-9 4.5e-9 9.5e-9 14.5e-9 19.5e-9 24.5e-9 29.5e-9 34.5e-9 39.5e-9
compose op values 0 1 2 2 1 1 2 2 1
compose row values 0 5 10 31 16 38 43 61 50
compose data values 1 1 1 0 0 0 0 1 1
let period = 5e-9
let accesses = length(op) - 1

* gate delay, the mean of a rising and a falling FO4 stage
* Edges start on the wrong side, so a failed measure gives a delay of about 0.5 s.
let t1_rise = 0
let t3_rise = 1
let t1_fall = 0
let t3_fall = 1
meas tran t1_rise when v(fo4_1)=half rise=1
meas tran t3_rise when v(fo4_3)=half rise=1
meas tran t1_fall when v(fo4_1)=half fall=1
meas tran t3_fall when v(fo4_3)=half fall=1
let gate_delay = (t3_rise - t1_rise + t3_fall - t1_fall) / 4

* enable lag: the third-group line of each access rising behind the last of the four predecode
* lines that change, all at VDD/2
* A line that is not found, or found outside the first half of its cycle, fails the cycle.
let lag_min = 1
let lags = 0
let k = 1
repeat $&accesses
  let t = edge[k]
  let before = row[k - 1]
  let after = row[k]
  let pa_from = before - 4 * floor(before / 4)
  let pa_to = after - 4 * floor(after / 4)
  let pb_from = floor(before / 4) - 4 * floor(before / 16)
  let pb_to = floor(after / 4) - 4 * floor(after / 16)
  let group = floor(after / 16)
  set pa_from = "$&pa_from"
  set pa_to = "$&pa_to"
  set pb_from = "$&pb_from"
  set pb_to = "$&pb_to"
  set group = "$&group"
  set enable = wc
  if op[k] eq 1
    set enable = rc
  end
  let t_pa_fall = 1
  let t_pa_rise = 1
  let t_pb_fall = 1
  let t_pb_rise = 1
  let t_enable = -1
  meas tran t_pa_fall when v(xrowdec.pa{$pa_from})=half fall=1 td=$&t
  meas tran t_pa_rise when v(xrowdec.pa{$pa_to})=half rise=1 td=$&t
  meas tran t_pb_fall when v(xrowdec.pb{$pb_from})=half fall=1 td=$&t
  meas tran t_pb_rise when v(xrowdec.pb{$pb_to})=half rise=1 td=$&t
  meas tran t_enable when v(xrowdec.{$enable}{$group})=half rise=1 td=$&t
  compose settling values $&t_pa_fall $&t_pa_rise $&t_pb_fall $&t_pb_rise
  let settled = vecmax(settling)
  let lag = t_enable - settled
  if (settled gt t + period / 2) or (t_enable gt t + period / 2)
    let lag = -1
  end
  let lag_ns = lag * 1e9
  echo "enable_lag_cycle $&k $enable$group $&lag_ns"
  if lag lt lag_min
    let lag_min = lag
  end
  let lags = lags + 1
  let k = k + 1
end
if lags ne accesses
  let lag_min = -1
end
let enable_lag_ns = lag_min * 1e9
let gate_delay_ns = gate_delay * 1e9
let enable_lag_gates = lag_min / gate_delay
echo "gate_delay_ns = $&gate_delay_ns"
echo "enable_lag_ns = $&enable_lag_ns"
echo "enable_lag_gates = $&enable_lag_gates"

* deselected rows: every RWL outside its own read cycles and every WWL outside its own write
* cycles, from the first edge on
let idle = time lt edge[0]
let desel_rwl_min = 10
let desel_wwl_max = -10
let r = 0
repeat 64
  set r = "$&r"
  let read_here = idle
  let write_here = idle
  let k = 1
  repeat $&accesses
    let here = (time ge edge[k]) * (time lt edge[k] + period)
    if (row[k] eq r) and (op[k] eq 1)
      let read_here = read_here + here
    end
    if (row[k] eq r) and (op[k] eq 2)
      let write_here = write_here + here
    end
    let k = k + 1
  end
  let rwl_lowest = vecmin(v(rwl$r) + 10 * read_here)
  let wwl_highest = vecmax(v(wwl$r) - 10 * write_here)
  if rwl_lowest lt desel_rwl_min
    let desel_rwl_min = rwl_lowest
  end
  if wwl_highest gt desel_wwl_max
    let desel_wwl_max = wwl_highest
  end
  let r = r + 1
end
let desel_rwl_drop_mv = (vdd_level - desel_rwl_min) * 1000
echo "desel_rwl_drop_mv = $&desel_rwl_drop_mv"
echo "desel_wwl_max_v = $&desel_wwl_max"

* writes: WREN to WWL, WWL at the next edge, and the hold against the next write's WBL
* Each edge starts on its failing side; the written WWL keeps the value farthest from 0. The
* share of the third-group line, WREN to wc, is printed beside the delay.
let vth_write = v(vth)[0]
let wwl_delay_max = -1
let line_delay_max = -1
let written_wwl_next = 0
let write_hold_min = 1
let writes = 0
let k = 1
repeat $&accesses
  if op[k] eq 2
    let t = edge[k]
    let t_next = edge[k + 1]
    let target = row[k]
    let group = floor(row[k] / 16)
    set target = "$&target"
    set group = "$&group"
    let t_wren = 0
    let t_line = 1
    let t_wwl = 1
    let wwl_at_next = vwl_level
    meas tran t_wren when v(wren)=half rise=1 td=$&t
    meas tran t_line when v(xrowdec.wc{$group})=half rise=1 td=$&t
    meas tran t_wwl when v(wwl$target)=half_wl rise=1 td=$&t
    meas tran wwl_at_next find v(wwl$target) at=$&t_next
    if t_wwl - t_wren gt wwl_delay_max
      let wwl_delay_max = t_wwl - t_wren
    end
    if t_line - t_wren gt line_delay_max
      let line_delay_max = t_line - t_wren
    end
    if abs(wwl_at_next) gt abs(written_wwl_next)
      let written_wwl_next = wwl_at_next
    end
    if op[k + 1] eq 2
      let t_cut = 1
      let t_move = -1
      meas tran t_cut when v(wwl$target)=$&vth_write fall=1 td=$&t
      if data[k + 1] lt data[k]
        let wbl_moved = vdd_level - 0.1
        meas tran t_move when v(xcol0.wbl)=$&wbl_moved fall=1 td=$&t_next
      else
        meas tran t_move when v(xcol0.wbl)=0.1 rise=1 td=$&t_next
      end
      if t_move - t_cut lt write_hold_min
        let write_hold_min = t_move - t_cut
      end
    end
    let writes = writes + 1
  end
  let k = k + 1
end
if writes eq 0
  let wwl_delay_max = 1
  let written_wwl_next = vwl_level
end
let wwl_delay_ns = wwl_delay_max * 1e9
let wren_to_line_ns = line_delay_max * 1e9
let write_hold_ns = write_hold_min * 1e9
echo "wwl_delay_ns = $&wwl_delay_ns"
echo "wren_to_line_ns = $&wren_to_line_ns"
echo "written_wwl_next_v = $&written_wwl_next"
echo "vth_write_v = $&vth_write"
echo "write_hold_ns = $&write_hold_ns"

* RWL low level of row 5, read at 4.5 ns with sixteen cells conducting, clear of either edge
* The guard is a quarter of the pulse, at most 0.2 ns, because at ff_hot the replica ends the row
* 0.47 ns after it falls.
let t_rwl_fall = 1
let t_rwl_rise = 0
meas tran t_rwl_fall when v(rwl5)=half fall=1 td=4.5n
meas tran t_rwl_rise when v(rwl5)=half rise=1 td=4.5n
let guard = (t_rwl_rise - t_rwl_fall) / 4
if guard gt 0.2e-9
  let guard = 0.2e-9
end
let t_low_from = t_rwl_fall + guard
let t_low_to = t_rwl_rise - guard
if t_low_from lt t_low_to
  meas tran v_rwl_low max v(rwl5) from=$&t_low_from to=$&t_low_to
  meas tran i_row avg i(vrbl5) from=$&t_low_from to=$&t_low_to
  let rwl_low_mv = v_rwl_low * 1000
  let row_current_ma = i_row * 1000
  echo "rwl_low_mv = $&rwl_low_mv"
  echo "row_current_ma = $&row_current_ma"
else
  echo "error: no RWL pulse on row 5, so no rwl_low_mv"
end
rusage all
.endc

.end
