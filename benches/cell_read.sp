* Semkeep cell_read bench: a row of 16 cells written with 1, then read through the real RWL driver

.include ../cells/semkeep_cell.sp
.include ../cells/semkeep_wdrv.sp

* supplies
vdd vdd 0 {vdd}
vwl vwl 0 {vwl}

* write data 1 on every write bitline, then the opposite level while the row holds
vdq dq_src 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
xbdq dq dq_src vdd 0 sg13g2_buf_1
xwd dq wbl vdd 0 semkeep_wdrv
xwwbl wbl 0 cparasitic c=8f

* write wordline from an hv inverter at VWL, like the row decoder's last stage
vwwl wwl_n_src 0 pwl(0 {vwl} 1n {vwl} 1.1n 0 3n 0 3.1n {vwl})
xmwp wwl wwl_n_src vwl vwl sg13_hv_pmos w=1.5u l=0.45u
xmwn wwl wwl_n_src 0 0 sg13_hv_nmos w=0.6u l=0.45u
xwwwl wwl 0 cparasitic c=10f

* read wordline driver as in the row decoder: kit inverter, then 8u/30u
vrd rd_n_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 7n 0 7.1n {vdd})
xbrd rd rd_n_src vdd 0 sg13g2_inv_4
xmrp rwl rd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xmrn rwl rd 0 0 sg13_lv_nmos w=30u l=0.13u ng=10
xwrwl rwl 0 cparasitic c=10f

* 16 cells on one row, each read bitline held at VDD through an ammeter
xc0 wbl wwl rbl0 rwl 0 semkeep_cell
xc1 wbl wwl rbl1 rwl 0 semkeep_cell
xc2 wbl wwl rbl2 rwl 0 semkeep_cell
xc3 wbl wwl rbl3 rwl 0 semkeep_cell
xc4 wbl wwl rbl4 rwl 0 semkeep_cell
xc5 wbl wwl rbl5 rwl 0 semkeep_cell
xc6 wbl wwl rbl6 rwl 0 semkeep_cell
xc7 wbl wwl rbl7 rwl 0 semkeep_cell
xc8 wbl wwl rbl8 rwl 0 semkeep_cell
xc9 wbl wwl rbl9 rwl 0 semkeep_cell
xc10 wbl wwl rbl10 rwl 0 semkeep_cell
xc11 wbl wwl rbl11 rwl 0 semkeep_cell
xc12 wbl wwl rbl12 rwl 0 semkeep_cell
xc13 wbl wwl rbl13 rwl 0 semkeep_cell
xc14 wbl wwl rbl14 rwl 0 semkeep_cell
xc15 wbl wwl rbl15 rwl 0 semkeep_cell
vr0 rbl0 vdd 0
vr1 rbl1 vdd 0
vr2 rbl2 vdd 0
vr3 rbl3 vdd 0
vr4 rbl4 vdd 0
vr5 rbl5 vdd 0
vr6 rbl6 vdd 0
vr7 rbl7 vdd 0
vr8 rbl8 vdd 0
vr9 rbl9 vdd 0
vr10 rbl10 vdd 0
vr11 rbl11 vdd 0
vr12 rbl12 vdd 0
vr13 rbl13 vdd 0
vr14 rbl14 vdd 0
vr15 rbl15 vdd 0

.control
set num_threads=1
option reltol=1e-4 method=gear
save v(vdd) v(rwl) v(xc15.sn) i(vr15)
tran 5p 8n
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level/2
meas tran sn_written find v(xc15.sn) at=2.9n
meas tran sn_held find v(xc15.sn) at=4.9n
meas tran t_rwl when v(rwl)=half fall=1 td=5n
* current and levels 0.5 ns after RWL crosses VDD/2, about where SAE fires
let t_read = t_rwl + 0.5n
meas tran i_read find i(vr15) at=$&t_read
meas tran sn_read find v(xc15.sn) at=$&t_read
meas tran rwl_low find v(rwl) at=$&t_read
let iread_ua = -i_read * 1e6
let sn_drop_write_mv = (vdd_level - sn_held) * 1000
let sn_couple_mv = (sn_held - sn_read) * 1000
let rwl_low_mv = rwl_low * 1000
echo "iread_ua = $&iread_ua"
echo "sn_after_write_v = $&sn_held"
echo "sn_write_loss_mv = $&sn_drop_write_mv"
echo "sn_read_v = $&sn_read"
echo "read_coupling_mv = $&sn_couple_mv"
echo "rwl_low_mv = $&rwl_low_mv"
rusage all
.endc
.end
