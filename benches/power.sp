* Semkeep power bench: continuous reads at 200 MHz, checkerboard and all-ones words
* Written by benches/make_decks.py; edit the script, not this file.

.include ../cells/semkeep_sense.sp
.include ../cells/semkeep_column.sp
.include ../cells/semkeep_ctrl.sp
.include ../cells/semkeep_rowdec.sp
.include ../cells/semkeep_macro.sp

* supplies; the input buffers and Q loads have their own
vdd vdd 0 {vdd}
vwl vwl 0 {vwl}
vbench vdd_bench 0 {vdd}

* reference, VDD - 250 mV behind about 1 kOhm
vref_src vref_src 0 {vdd-0.25}
xrref vref_src vref 0 rppd w=0.5u l=1.8u

* clock and inputs, each through a kit buffer
vclk clk_src 0 pwl(0.0000n 0 5.0000n 0 5.1000n {vdd} 7.5000n {vdd} 7.6000n 0 10.0000n 0 10.1000n {vdd} 12.5000n {vdd} 12.6000n 0 15.0000n 0 15.1000n {vdd} 17.5000n {vdd} 17.6000n 0 20.0000n 0 20.1000n {vdd} 22.5000n {vdd} 22.6000n 0 25.0000n 0 25.1000n {vdd} 27.5000n {vdd} 27.6000n 0 30.0000n 0 30.1000n {vdd} 32.5000n {vdd} 32.6000n 0 35.0000n 0 35.1000n {vdd} 37.5000n {vdd} 37.6000n 0 40.0000n 0 40.1000n {vdd} 42.5000n {vdd} 42.6000n 0 45.0000n 0 45.1000n {vdd} 47.5000n {vdd} 47.6000n 0 50.0000n 0 50.1000n {vdd} 52.5000n {vdd} 52.6000n 0 55.0000n 0 55.1000n {vdd} 57.5000n {vdd} 57.6000n 0 60.0000n 0 60.1000n {vdd} 62.5000n {vdd} 62.6000n 0 65.0000n 0 65.1000n {vdd} 67.5000n {vdd} 67.6000n 0 70.0000n 0 70.1000n {vdd} 72.5000n {vdd} 72.6000n 0 75.0000n 0 75.1000n {vdd} 77.5000n {vdd} 77.6000n 0 80.0000n 0 80.1000n {vdd} 82.5000n {vdd} 82.6000n 0 85.0000n 0 85.1000n {vdd} 87.5000n {vdd} 87.6000n 0 90.0000n 0 90.1000n {vdd} 92.5000n {vdd} 92.6000n 0 95.0000n 0 95.1000n {vdd} 97.5000n {vdd} 97.6000n 0 100.0000n 0 100.1000n {vdd} 102.5000n {vdd} 102.6000n 0 105.0000n 0 105.1000n {vdd} 107.5000n {vdd} 107.6000n 0 110.0000n 0 110.1000n {vdd} 112.5000n {vdd} 112.6000n 0 115.0000n 0 115.1000n {vdd} 117.5000n {vdd} 117.6000n 0 120.0000n 0 120.1000n {vdd} 122.5000n {vdd} 122.6000n 0 125.0000n 0 125.1000n {vdd} 127.5000n {vdd} 127.6000n 0 130.0000n 0 130.1000n {vdd} 132.5000n {vdd} 132.6000n 0 135.0000n 0 135.1000n {vdd} 137.5000n {vdd} 137.6000n 0 140.0000n 0 140.1000n {vdd} 142.5000n {vdd} 142.6000n 0 145.0000n 0 145.1000n {vdd} 147.5000n {vdd} 147.6000n 0 150.0000n 0 150.1000n {vdd} 152.5000n {vdd} 152.6000n 0 155.0000n 0 155.1000n {vdd} 157.5000n {vdd} 157.6000n 0 160.0000n 0 160.1000n {vdd} 162.5000n {vdd} 162.6000n 0 165.0000n 0 165.1000n {vdd} 167.5000n {vdd} 167.6000n 0 170.0000n 0 170.1000n {vdd} 172.5000n {vdd} 172.6000n 0 175.0000n 0 175.1000n {vdd} 177.5000n {vdd} 177.6000n 0 180.0000n 0 180.1000n {vdd} 182.5000n {vdd} 182.6000n 0 185.0000n 0 185.1000n {vdd} 187.5000n {vdd} 187.6000n 0 190.0000n 0 190.1000n {vdd} 192.5000n {vdd} 192.6000n 0 195.0000n 0 195.1000n {vdd} 197.5000n {vdd} 197.6000n 0 200.0000n 0 200.1000n {vdd} 202.5000n {vdd} 202.6000n 0 205.0000n 0 205.1000n {vdd} 207.5000n {vdd} 207.6000n 0 210.0000n 0 210.1000n {vdd} 212.5000n {vdd} 212.6000n 0)
xbclk clk clk_src vdd_bench 0 sg13g2_buf_2
vre re_src 0 pwl(0.0000n 0 87.5000n 0 87.6000n {vdd} 107.5000n {vdd} 107.6000n 0 187.5000n 0 187.6000n {vdd} 207.5000n {vdd} 207.6000n 0)
xbre re re_src vdd_bench 0 sg13g2_buf_1
vwe we_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 87.5000n {vdd} 87.6000n 0 107.5000n 0 107.6000n {vdd} 187.5000n {vdd} 187.6000n 0)
xbwe we we_src vdd_bench 0 sg13g2_buf_1
va0 a0_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd} 17.5000n {vdd} 17.6000n 0 22.5000n 0 22.6000n {vdd} 27.5000n {vdd} 27.6000n 0 32.5000n 0 32.6000n {vdd} 37.5000n {vdd} 37.6000n 0 42.5000n 0 42.6000n {vdd} 47.5000n {vdd} 47.6000n 0 52.5000n 0 52.6000n {vdd} 57.5000n {vdd} 57.6000n 0 62.5000n 0 62.6000n {vdd} 67.5000n {vdd} 67.6000n 0 72.5000n 0 72.6000n {vdd} 77.5000n {vdd} 77.6000n 0 82.5000n 0 82.6000n {vdd} 87.5000n {vdd} 87.6000n 0 92.5000n 0 92.6000n {vdd} 97.5000n {vdd} 97.6000n 0 102.5000n 0 102.6000n {vdd} 107.5000n {vdd} 107.6000n 0 112.5000n 0 112.6000n {vdd} 117.5000n {vdd} 117.6000n 0 122.5000n 0 122.6000n {vdd} 127.5000n {vdd} 127.6000n 0 132.5000n 0 132.6000n {vdd} 137.5000n {vdd} 137.6000n 0 142.5000n 0 142.6000n {vdd} 147.5000n {vdd} 147.6000n 0 152.5000n 0 152.6000n {vdd} 157.5000n {vdd} 157.6000n 0 162.5000n 0 162.6000n {vdd} 167.5000n {vdd} 167.6000n 0 172.5000n 0 172.6000n {vdd} 177.5000n {vdd} 177.6000n 0 182.5000n 0 182.6000n {vdd} 187.5000n {vdd} 187.6000n 0 192.5000n 0 192.6000n {vdd} 197.5000n {vdd} 197.6000n 0 202.5000n 0 202.6000n {vdd} 207.5000n {vdd} 207.6000n 0)
xba0 a0 a0_src vdd_bench 0 sg13g2_buf_1
va1 a1_src 0 pwl(0.0000n 0 17.5000n 0 17.6000n {vdd} 27.5000n {vdd} 27.6000n 0 37.5000n 0 37.6000n {vdd} 47.5000n {vdd} 47.6000n 0 57.5000n 0 57.6000n {vdd} 67.5000n {vdd} 67.6000n 0 77.5000n 0 77.6000n {vdd} 87.5000n {vdd} 87.6000n 0 97.5000n 0 97.6000n {vdd} 107.5000n {vdd} 107.6000n 0 117.5000n 0 117.6000n {vdd} 127.5000n {vdd} 127.6000n 0 137.5000n 0 137.6000n {vdd} 147.5000n {vdd} 147.6000n 0 157.5000n 0 157.6000n {vdd} 167.5000n {vdd} 167.6000n 0 177.5000n 0 177.6000n {vdd} 187.5000n {vdd} 187.6000n 0 197.5000n 0 197.6000n {vdd} 207.5000n {vdd} 207.6000n 0)
xba1 a1 a1_src vdd_bench 0 sg13g2_buf_1
va2 a2_src 0 pwl(0.0000n 0 27.5000n 0 27.6000n {vdd} 47.5000n {vdd} 47.6000n 0 67.5000n 0 67.6000n {vdd} 87.5000n {vdd} 87.6000n 0 127.5000n 0 127.6000n {vdd} 147.5000n {vdd} 147.6000n 0 167.5000n 0 167.6000n {vdd} 187.5000n {vdd} 187.6000n 0)
xba2 a2 a2_src vdd_bench 0 sg13g2_buf_1
va3 a3_src 0 pwl(0.0000n 0 47.5000n 0 47.6000n {vdd} 87.5000n {vdd} 87.6000n 0 147.5000n 0 147.6000n {vdd} 187.5000n {vdd} 187.6000n 0)
xba3 a3 a3_src vdd_bench 0 sg13g2_buf_1
vd0 d0_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 12.5000n {vdd} 12.6000n 0 17.5000n 0 17.6000n {vdd} 22.5000n {vdd} 22.6000n 0 27.5000n 0 27.6000n {vdd} 32.5000n {vdd} 32.6000n 0 37.5000n 0 37.6000n {vdd} 42.5000n {vdd} 42.6000n 0 47.5000n 0 47.6000n {vdd} 52.5000n {vdd} 52.6000n 0 57.5000n 0 57.6000n {vdd} 62.5000n {vdd} 62.6000n 0 67.5000n 0 67.6000n {vdd} 72.5000n {vdd} 72.6000n 0 77.5000n 0 77.6000n {vdd} 82.5000n {vdd} 82.6000n 0 107.5000n 0 107.6000n {vdd})
xbd0 d0 d0_src vdd_bench 0 sg13g2_buf_1
vd1 d1_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd} 17.5000n {vdd} 17.6000n 0 22.5000n 0 22.6000n {vdd} 27.5000n {vdd} 27.6000n 0 32.5000n 0 32.6000n {vdd} 37.5000n {vdd} 37.6000n 0 42.5000n 0 42.6000n {vdd} 47.5000n {vdd} 47.6000n 0 52.5000n 0 52.6000n {vdd} 57.5000n {vdd} 57.6000n 0 62.5000n 0 62.6000n {vdd} 67.5000n {vdd} 67.6000n 0 72.5000n 0 72.6000n {vdd} 77.5000n {vdd} 77.6000n 0 82.5000n 0 82.6000n {vdd})
xbd1 d1 d1_src vdd_bench 0 sg13g2_buf_1
vd2 d2_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 12.5000n {vdd} 12.6000n 0 17.5000n 0 17.6000n {vdd} 22.5000n {vdd} 22.6000n 0 27.5000n 0 27.6000n {vdd} 32.5000n {vdd} 32.6000n 0 37.5000n 0 37.6000n {vdd} 42.5000n {vdd} 42.6000n 0 47.5000n 0 47.6000n {vdd} 52.5000n {vdd} 52.6000n 0 57.5000n 0 57.6000n {vdd} 62.5000n {vdd} 62.6000n 0 67.5000n 0 67.6000n {vdd} 72.5000n {vdd} 72.6000n 0 77.5000n 0 77.6000n {vdd} 82.5000n {vdd} 82.6000n 0 107.5000n 0 107.6000n {vdd})
xbd2 d2 d2_src vdd_bench 0 sg13g2_buf_1
vd3 d3_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd} 17.5000n {vdd} 17.6000n 0 22.5000n 0 22.6000n {vdd} 27.5000n {vdd} 27.6000n 0 32.5000n 0 32.6000n {vdd} 37.5000n {vdd} 37.6000n 0 42.5000n 0 42.6000n {vdd} 47.5000n {vdd} 47.6000n 0 52.5000n 0 52.6000n {vdd} 57.5000n {vdd} 57.6000n 0 62.5000n 0 62.6000n {vdd} 67.5000n {vdd} 67.6000n 0 72.5000n 0 72.6000n {vdd} 77.5000n {vdd} 77.6000n 0 82.5000n 0 82.6000n {vdd})
xbd3 d3 d3_src vdd_bench 0 sg13g2_buf_1
vd4 d4_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 12.5000n {vdd} 12.6000n 0 17.5000n 0 17.6000n {vdd} 22.5000n {vdd} 22.6000n 0 27.5000n 0 27.6000n {vdd} 32.5000n {vdd} 32.6000n 0 37.5000n 0 37.6000n {vdd} 42.5000n {vdd} 42.6000n 0 47.5000n 0 47.6000n {vdd} 52.5000n {vdd} 52.6000n 0 57.5000n 0 57.6000n {vdd} 62.5000n {vdd} 62.6000n 0 67.5000n 0 67.6000n {vdd} 72.5000n {vdd} 72.6000n 0 77.5000n 0 77.6000n {vdd} 82.5000n {vdd} 82.6000n 0 107.5000n 0 107.6000n {vdd})
xbd4 d4 d4_src vdd_bench 0 sg13g2_buf_1
vd5 d5_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd} 17.5000n {vdd} 17.6000n 0 22.5000n 0 22.6000n {vdd} 27.5000n {vdd} 27.6000n 0 32.5000n 0 32.6000n {vdd} 37.5000n {vdd} 37.6000n 0 42.5000n 0 42.6000n {vdd} 47.5000n {vdd} 47.6000n 0 52.5000n 0 52.6000n {vdd} 57.5000n {vdd} 57.6000n 0 62.5000n 0 62.6000n {vdd} 67.5000n {vdd} 67.6000n 0 72.5000n 0 72.6000n {vdd} 77.5000n {vdd} 77.6000n 0 82.5000n 0 82.6000n {vdd})
xbd5 d5 d5_src vdd_bench 0 sg13g2_buf_1
vd6 d6_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 12.5000n {vdd} 12.6000n 0 17.5000n 0 17.6000n {vdd} 22.5000n {vdd} 22.6000n 0 27.5000n 0 27.6000n {vdd} 32.5000n {vdd} 32.6000n 0 37.5000n 0 37.6000n {vdd} 42.5000n {vdd} 42.6000n 0 47.5000n 0 47.6000n {vdd} 52.5000n {vdd} 52.6000n 0 57.5000n 0 57.6000n {vdd} 62.5000n {vdd} 62.6000n 0 67.5000n 0 67.6000n {vdd} 72.5000n {vdd} 72.6000n 0 77.5000n 0 77.6000n {vdd} 82.5000n {vdd} 82.6000n 0 107.5000n 0 107.6000n {vdd})
xbd6 d6 d6_src vdd_bench 0 sg13g2_buf_1
vd7 d7_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd} 17.5000n {vdd} 17.6000n 0 22.5000n 0 22.6000n {vdd} 27.5000n {vdd} 27.6000n 0 32.5000n 0 32.6000n {vdd} 37.5000n {vdd} 37.6000n 0 42.5000n 0 42.6000n {vdd} 47.5000n {vdd} 47.6000n 0 52.5000n 0 52.6000n {vdd} 57.5000n {vdd} 57.6000n 0 62.5000n 0 62.6000n {vdd} 67.5000n {vdd} 67.6000n 0 72.5000n 0 72.6000n {vdd} 77.5000n {vdd} 77.6000n 0 82.5000n 0 82.6000n {vdd})
xbd7 d7 d7_src vdd_bench 0 sg13g2_buf_1
vd8 d8_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 12.5000n {vdd} 12.6000n 0 17.5000n 0 17.6000n {vdd} 22.5000n {vdd} 22.6000n 0 27.5000n 0 27.6000n {vdd} 32.5000n {vdd} 32.6000n 0 37.5000n 0 37.6000n {vdd} 42.5000n {vdd} 42.6000n 0 47.5000n 0 47.6000n {vdd} 52.5000n {vdd} 52.6000n 0 57.5000n 0 57.6000n {vdd} 62.5000n {vdd} 62.6000n 0 67.5000n 0 67.6000n {vdd} 72.5000n {vdd} 72.6000n 0 77.5000n 0 77.6000n {vdd} 82.5000n {vdd} 82.6000n 0 107.5000n 0 107.6000n {vdd})
xbd8 d8 d8_src vdd_bench 0 sg13g2_buf_1
vd9 d9_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd} 17.5000n {vdd} 17.6000n 0 22.5000n 0 22.6000n {vdd} 27.5000n {vdd} 27.6000n 0 32.5000n 0 32.6000n {vdd} 37.5000n {vdd} 37.6000n 0 42.5000n 0 42.6000n {vdd} 47.5000n {vdd} 47.6000n 0 52.5000n 0 52.6000n {vdd} 57.5000n {vdd} 57.6000n 0 62.5000n 0 62.6000n {vdd} 67.5000n {vdd} 67.6000n 0 72.5000n 0 72.6000n {vdd} 77.5000n {vdd} 77.6000n 0 82.5000n 0 82.6000n {vdd})
xbd9 d9 d9_src vdd_bench 0 sg13g2_buf_1
vd10 d10_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 12.5000n {vdd} 12.6000n 0 17.5000n 0 17.6000n {vdd} 22.5000n {vdd} 22.6000n 0 27.5000n 0 27.6000n {vdd} 32.5000n {vdd} 32.6000n 0 37.5000n 0 37.6000n {vdd} 42.5000n {vdd} 42.6000n 0 47.5000n 0 47.6000n {vdd} 52.5000n {vdd} 52.6000n 0 57.5000n 0 57.6000n {vdd} 62.5000n {vdd} 62.6000n 0 67.5000n 0 67.6000n {vdd} 72.5000n {vdd} 72.6000n 0 77.5000n 0 77.6000n {vdd} 82.5000n {vdd} 82.6000n 0 107.5000n 0 107.6000n {vdd})
xbd10 d10 d10_src vdd_bench 0 sg13g2_buf_1
vd11 d11_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd} 17.5000n {vdd} 17.6000n 0 22.5000n 0 22.6000n {vdd} 27.5000n {vdd} 27.6000n 0 32.5000n 0 32.6000n {vdd} 37.5000n {vdd} 37.6000n 0 42.5000n 0 42.6000n {vdd} 47.5000n {vdd} 47.6000n 0 52.5000n 0 52.6000n {vdd} 57.5000n {vdd} 57.6000n 0 62.5000n 0 62.6000n {vdd} 67.5000n {vdd} 67.6000n 0 72.5000n 0 72.6000n {vdd} 77.5000n {vdd} 77.6000n 0 82.5000n 0 82.6000n {vdd})
xbd11 d11 d11_src vdd_bench 0 sg13g2_buf_1
vd12 d12_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 12.5000n {vdd} 12.6000n 0 17.5000n 0 17.6000n {vdd} 22.5000n {vdd} 22.6000n 0 27.5000n 0 27.6000n {vdd} 32.5000n {vdd} 32.6000n 0 37.5000n 0 37.6000n {vdd} 42.5000n {vdd} 42.6000n 0 47.5000n 0 47.6000n {vdd} 52.5000n {vdd} 52.6000n 0 57.5000n 0 57.6000n {vdd} 62.5000n {vdd} 62.6000n 0 67.5000n 0 67.6000n {vdd} 72.5000n {vdd} 72.6000n 0 77.5000n 0 77.6000n {vdd} 82.5000n {vdd} 82.6000n 0 107.5000n 0 107.6000n {vdd})
xbd12 d12 d12_src vdd_bench 0 sg13g2_buf_1
vd13 d13_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd} 17.5000n {vdd} 17.6000n 0 22.5000n 0 22.6000n {vdd} 27.5000n {vdd} 27.6000n 0 32.5000n 0 32.6000n {vdd} 37.5000n {vdd} 37.6000n 0 42.5000n 0 42.6000n {vdd} 47.5000n {vdd} 47.6000n 0 52.5000n 0 52.6000n {vdd} 57.5000n {vdd} 57.6000n 0 62.5000n 0 62.6000n {vdd} 67.5000n {vdd} 67.6000n 0 72.5000n 0 72.6000n {vdd} 77.5000n {vdd} 77.6000n 0 82.5000n 0 82.6000n {vdd})
xbd13 d13 d13_src vdd_bench 0 sg13g2_buf_1
vd14 d14_src 0 pwl(0.0000n 0 7.5000n 0 7.6000n {vdd} 12.5000n {vdd} 12.6000n 0 17.5000n 0 17.6000n {vdd} 22.5000n {vdd} 22.6000n 0 27.5000n 0 27.6000n {vdd} 32.5000n {vdd} 32.6000n 0 37.5000n 0 37.6000n {vdd} 42.5000n {vdd} 42.6000n 0 47.5000n 0 47.6000n {vdd} 52.5000n {vdd} 52.6000n 0 57.5000n 0 57.6000n {vdd} 62.5000n {vdd} 62.6000n 0 67.5000n 0 67.6000n {vdd} 72.5000n {vdd} 72.6000n 0 77.5000n 0 77.6000n {vdd} 82.5000n {vdd} 82.6000n 0 107.5000n 0 107.6000n {vdd})
xbd14 d14 d14_src vdd_bench 0 sg13g2_buf_1
vd15 d15_src 0 pwl(0.0000n 0 12.5000n 0 12.6000n {vdd} 17.5000n {vdd} 17.6000n 0 22.5000n 0 22.6000n {vdd} 27.5000n {vdd} 27.6000n 0 32.5000n 0 32.6000n {vdd} 37.5000n {vdd} 37.6000n 0 42.5000n 0 42.6000n {vdd} 47.5000n {vdd} 47.6000n 0 52.5000n 0 52.6000n {vdd} 57.5000n {vdd} 57.6000n 0 62.5000n 0 62.6000n {vdd} 67.5000n {vdd} 67.6000n 0 72.5000n 0 72.6000n {vdd} 77.5000n {vdd} 77.6000n 0 82.5000n 0 82.6000n {vdd})
xbd15 d15 d15_src vdd_bench 0 sg13g2_buf_1

* macro
xm clk re we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vwl 0 semkeep_macro

* next stage on each Q
xlq0 qn0 q0 vdd_bench 0 sg13g2_inv_1
xwq0 q0 0 cparasitic c=10f
xlq1 qn1 q1 vdd_bench 0 sg13g2_inv_1
xwq1 q1 0 cparasitic c=10f
xlq2 qn2 q2 vdd_bench 0 sg13g2_inv_1
xwq2 q2 0 cparasitic c=10f
xlq3 qn3 q3 vdd_bench 0 sg13g2_inv_1
xwq3 q3 0 cparasitic c=10f
xlq4 qn4 q4 vdd_bench 0 sg13g2_inv_1
xwq4 q4 0 cparasitic c=10f
xlq5 qn5 q5 vdd_bench 0 sg13g2_inv_1
xwq5 q5 0 cparasitic c=10f
xlq6 qn6 q6 vdd_bench 0 sg13g2_inv_1
xwq6 q6 0 cparasitic c=10f
xlq7 qn7 q7 vdd_bench 0 sg13g2_inv_1
xwq7 q7 0 cparasitic c=10f
xlq8 qn8 q8 vdd_bench 0 sg13g2_inv_1
xwq8 q8 0 cparasitic c=10f
xlq9 qn9 q9 vdd_bench 0 sg13g2_inv_1
xwq9 q9 0 cparasitic c=10f
xlq10 qn10 q10 vdd_bench 0 sg13g2_inv_1
xwq10 q10 0 cparasitic c=10f
xlq11 qn11 q11 vdd_bench 0 sg13g2_inv_1
xwq11 q11 0 cparasitic c=10f
xlq12 qn12 q12 vdd_bench 0 sg13g2_inv_1
xwq12 q12 0 cparasitic c=10f
xlq13 qn13 q13 vdd_bench 0 sg13g2_inv_1
xwq13 q13 0 cparasitic c=10f
xlq14 qn14 q14 vdd_bench 0 sg13g2_inv_1
xwq14 q14 0 cparasitic c=10f
xlq15 qn15 q15 vdd_bench 0 sg13g2_inv_1
xwq15 q15 0 cparasitic c=10f

.control
set num_threads=1
option method=gear
save v(vdd) v(vwl) i(vdd) i(vwl)
tran 5p 215.0000n 0 0.5000n
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level/2
let tenth = vdd_level/10
meas tran vwl_level find v(vwl) at=1n
compose window_from values 9e-08 1.9e-07
compose window_to values 1.1e-07 2.1e-07
let k = 0
foreach data checker ones
  let from = window_from[k]
  let to = window_to[k]
  let i_vdd = -1
  let i_vwl = -1
  meas tran i_vdd avg i(vdd) from=$&from to=$&to
  meas tran i_vwl avg i(vwl) from=$&from to=$&to
  let p_mw = -(i_vdd * vdd_level + i_vwl * vwl_level) * 1000
  echo "power_reads $data $&p_mw"
  let k = k + 1
end
echo "power_period_ns 5"
rusage all
.endc
.end
