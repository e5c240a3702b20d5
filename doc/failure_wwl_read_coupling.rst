Read wordline coupling into its own write wordline
==================================================

The first drawn column ran the Metal3 WWL and RWL of each row side by side, 0.46 um apart across the
cell. On the schematic the write wordline of a row that is not written stayed below 0.02 V at tt. With
the extracted column in the macro, the pattern bench at tt printed ``desel_wwl_max_v = 0.128``, over
the 0.1 V row, in every read cycle, on the WWL of the row being read, 1.73 ns after the clock.

Cause: when SAE ends the read, the row's RWL rises from 0 to VDD in about 50 ps. The extraction gave
0.38 fF a column between RWL and WWL of the same row, against about 2 fF of WWL to everything else,
and the write wordline driver (a 0.6 um hv NMOS) is too slow to hold the line through that edge. Each
read of a row then opened its write devices a little, which is the disturb the 0.1 V row guards.

Fix: the cell now has a VSS line on Metal3 between WWL and RWL, tied to the Metal1 spine, and RWL moved
up by 0.2 um to make room. The coupling fell to 0.016 fF a column (``signoff extract``). The pattern
bench's figure after the fix is in the README's results.

The shield added about 0.9 fF a column of WWL to VSS. A pattern run on all five corners with the shield
(``signoff sim signoff/semkeep.toml pattern``, 2026-12-25) read every bit right and held the read row's
WWL to 0.02 V at tt, but printed 0.118 V at ss_cold: the written row's WWL had not finished falling
when the next cycle began. The level shifter's 0.2 um PMOS raises ls_x slowly at ss_cold, and the
heavier line now showed it. A truncated copy of the ss_cold deck put WWL at 0.118 V 5 ns after the
write cycle's clock edge, and at 0.009 V with a 1 um hv NMOS from WWL to VSS gated by ``wr_n``, which
rises 1 ns before ls_x. That pull-down is now in ``semkeep_wordline``; the rowdec bench kept every row
at every corner with it (write wordline delay 0.73 ns at ss_cold against 0.70 ns before, 1 ns allowed).
That pull-down has since given way to a turn-off path of its own, described in "Write wordline turning
off late".
