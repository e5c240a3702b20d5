Sense latch: offset above the budget
====================================

The plan's offset budget takes the input pair at 1 um2, the cross-coupled NMOS at 0.5 um2 and the cross-coupled PMOS at 0.3 um2, and expects 7 mV of sigma. A latch built at those areas read 13.5 mV at tt over 30 samples of the offset bench, against the specification's 10 mV.

We found the cause by running the bench with the kit's mismatch switched off (mm_ok=0) on every pair but one. Because RBL and VREF sit near VDD, the input pair runs at a gm/ID of about 6 while the latch integrates, so it gives little gain ahead of regeneration. The cross-coupled NMOS offset then reaches the input almost unscaled, and it was as large as the input pair's own. The cross-coupled PMOS at 0.6 um2 adds about 2 mV, and the hold latch, precharge and tail together add less than 0.5 mV.

The latch now has 2 um2 in the input pair and in the cross-coupled NMOS, and 0.6 um2 in the cross-coupled PMOS. With a 1.5 um tail that gave 8.8 mV at tt but 11.8 mV at ff_hot, where the pair has the most overdrive and the least gain. A 0.6 um tail raises the pair's gm/ID during integration and brings the figures to 7.3 mV at tt and 9.4 mV at ff_hot (30 samples each). The price is decision time, which went from 0.47 ns to 0.57 ns at tt and reaches 0.89 ns at ss_cold. The margin at ff_hot is thin, and more area in the cross-coupled NMOS is the next lever if it must grow.
