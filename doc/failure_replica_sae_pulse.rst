SAE from the replica, cut short or held off
===========================================

Three versions of the bank's sense timing failed at ss, 1.08 V, 85 C in bank_column_read before the one in cells/semkeep64_timing.sp.

The first set SAE from the detector through a NAND latch that the read enable cleared, with the replica wordline ended with RDEN. SAE lasted 0.49 ns and no Q moved. When RDEN ended, the replica wordline rose and coupled RBLR back above the detector's threshold, and the read enable ended the latch as CLK fell. The replica now has its own enable, RDENR, from a gate identical to RDEN's that lasts until CLK falls, so RBLR keeps falling well past the threshold, and SAE no longer depends on CLK.

The second made SAE a pulse, DET gated by the inverse of DET delayed through three delay cells. The first checked read's SAE came 0.2 ns late: the chain took its own 1.5 ns to pass DET's fall from the previous read, and its output still held the next SAE off when DET rose. Each stage is now gated by DET, so DET falling clears the chain's output at once and its first half within a gate delay.

The third, with a gate after every delay cell, made SAE 1.84 ns wide. RBLR was then precharged so late that DET was still high when the next read began, and DET also ends RDEN, so the next row's wordline fell 0.5 ns late. The chain is now two long delay cells and one short one with a single gate between them: SAE is 1.36 ns wide at ss, 85 C, 0.31 ns more than the latch and hold latch need.
