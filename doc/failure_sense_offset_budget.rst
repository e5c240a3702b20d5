Sense latch: offset above the budget
====================================

The plan's offset budget takes the input pair at 1 um2, the cross-coupled NMOS at 0.5 um2 and the cross-coupled PMOS at 0.3 um2, and expects 7 mV of sigma. A latch built at those areas read 13.5 mV at tt over 30 samples of the offset bench, against the specification's 10 mV.

We found the cause by running the bench with the kit's mismatch switched off (mm_ok=0) on every pair but one. Because RBL and VREF sit near VDD, the input pair runs at a gm/ID of about 6 while the latch integrates, so it gives little gain ahead of regeneration. The cross-coupled NMOS offset then reaches the input almost unscaled, and it was as large as the input pair's own. The cross-coupled PMOS at 0.6 um2 adds about 2 mV, and the hold latch, precharge and tail together add less than 0.5 mV.

The latch now has 2 um2 in the input pair and in the cross-coupled NMOS, and 0.6 um2 in the cross-coupled PMOS. That gives 8.8 mV at tt, but 11.8 mV at ff_hot, where the pair has the most overdrive and the least gain. The row still fails there. The remaining levers are a weaker tail, which raises the pair's gm/ID at the cost of decision time, and more area in the cross-coupled NMOS.
