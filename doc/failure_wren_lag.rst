Write enable too close to the address
=====================================

In the first control netlist, WREN came from the delayed clock through one NAND3 and one inverter, two stages fewer than RDEN. The row-decoder testbench (benches/rowdec.sp) measured WREN rising only 0.047 ns after the last predecode line settled at tt, less than one gate delay, while RDEN had 0.168 ns. A deselected row's write wordline could therefore start to rise before its predecode line fell. The level shifter filtered it in that run, but the margin did not hold by design.

A kit delay cell (sg13g2_dlygate4sd1_1, built from the same short-channel devices as the flops, so it tracks their clock-to-Q) was placed between the NAND3 and the WREN driver. The write lag is now 0.11 ns at ff_hot, 0.14 ns at tt and 0.19 ns at ss_cold, and the testbench prints it as ``enable_lag_write_ns`` beside ``enable_lag_read_ns``.
