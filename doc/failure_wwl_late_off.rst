Write wordline turning off late
===============================

Each row drives its write wordline to VWL through an hv inverter on ls_x, one side of a cross-coupled
level shifter. The row used to turn off only once the level shifter's 0.2 um PMOS had lifted ls_x far
enough to turn the driver's PMOS off and its 0.6 um NMOS on. The review of the built macro ("Design
review of the Semkeep plan", review of the built specification, finding G9) ran column_read at ss, 1.08 V
and 85 C and found that WWL took 1.4 ns from WREN falling to fall under 1.2 V, and 2.0 ns to fall under
0.1 V. The 1 um hv NMOS from WWL to VSS on wr_n, added when the read-coupling shield slowed the line, did
not help much, because with 1.08 V on its gate it is too weak against the driver's PMOS, which was still
fully on. In the pattern bench at that point the written row's WWL was still at 0.33 to 0.39 V at the
next clock edge, over the 0.1 V project row ``deselected_wwl``. The data still held, because WBL moved
for the next write 1.24 ns after WWL fell through 0.7 V, but every slower stage would have eaten into
that.

The rowdec bench did not see it (2.6 mV in the same review). It measured no row from the clock edge after
its write, and its written rows carried 4 fF of wire where the macro has about 35 fF (10 fF across the
columns and 1.58 fF in each extracted column). With the macro's line in the bench, the old wordline left
the written WWL at 0.135 V at the next edge at ss, 85 C. On that line the old driver also rose too
slowly. Its WWL delay was 1.05 ns at ss_cold and 1.17 ns at ss, 85 C, against the 1 ns project row
``wwl_delay``.

Fix
---

The wordline now has a turn-off path of its own. A stack of two hv NMOS, one gated by wr_d (wr_n after two
inverters) and one by WWL itself, pulls a node off_n low as soon as the row is deselected while its
WWL is still high. off_n turns on a 3 um hv PMOS that lifts ls_x to VWL at once, so the driver's PMOS
turns off and its NMOS pulls WWL down without waiting for the level shifter, which simply follows. A
0.3 um PMOS gated by WWL restores off_n once WWL is low. While the row is selected, wr_d is low and the stack
is off, so off_n stays high and nothing fights the turn-on. The level shifter and its ratio at sf_cold
are unchanged.

For the macro's line the driver PMOS went from 1.5 to 4 um and its NMOS from 0.6 to 1.5 um, and the level
shifter's pull-down on ls_x from 2.4 to 6 um, on an inv_2. The pull-down on ls_y and the new stack take
wr_d, so wr_n carries a single gate on the turn-on path. The NMOS on wr_n at WWL was removed.

The rowdec bench now loads rows 5 and 10 with the macro's WWL wire. It prints the written row's WWL at
the next clock edge (CLK crossing VDD/2) and its highest over the cycle after it, worse of the two
writes. It also prints the hold of row 5's write. Column 0 has the real write driver on DQ0 with sixteen
cells and the extracted column's 8.4 fF on WBL, and row 10 is written next with the opposite data. The
hold margin is the time from WWL falling under the write device's threshold to WBL leaving VDD by 0.1 V.
The threshold comes from the same run, as the gate voltage of a diode-connected copy of MW (0.3 um by
0.6 um hv NMOS, source and bulk at VSS, where WBL ends up) carrying 100 nA times W/L. It is 0.49 V at ff_hot
and 0.70 V at ss_cold. New project rows hold the WWL at the next edge under 0.1 V and the hold margin at
0 ns or more, at every corner and at ss, 85 C.

Runs
----

All figures below are from ``signoff sim signoff/semkeep.toml rowdec --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot -j 1`` on the schematic (the rowdec bench has no drawn block). That call
also runs each corner at 85 C for the rows at ss, 85 C, and the ss, 85 C column is that run. "Before" is
the bench of e2e80c4 with the wordline of 5c2a9e5, "after" is fd67e65.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - ss, 85 C
   * - Written WWL at next edge, before (V)
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - -0.002
     - 0.135
   * - Written WWL at next edge, after (V)
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - Write hold margin, before (ns)
     - 1.65
     - 1.46
     - 1.69
     - 1.64
     - 1.38
     - 1.13
   * - Write hold margin, after (ns)
     - 1.99
     - 1.87
     - 2.02
     - 1.97
     - 1.86
     - 1.70
   * - WWL delay, before (ns)
     - 0.70
     - 1.05
     - 0.55
     - 0.82
     - 0.91
     - 1.17
   * - WWL delay, after (ns)
     - 0.49
     - 0.80
     - 0.37
     - 0.63
     - 0.64
     - 0.84
   * - CLK falling to WWL at VWL/2, after (ns)
     - 0.95
     - 1.38
     - 0.75
     - 1.12
     - 1.20
     - 1.51

After the change the written WWL stays under 0.5 mV over the whole next cycle at every point, the highest
deselected WWL is 2.5 mV (ff_hot), and the lowest deselected RWL is unchanged. The power-up bench
(``signoff sim signoff/semkeep.toml rowdec_powerup --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 1`` at
fd67e65) kept every WWL under 0.2 mV from both supplies up until the first clock at every corner, and
the first write still took WWL to VWL (2.44 V at fs_hot, with VWL at 2.4 V). In a copy of the ff_hot
rowdec deck at fd67e65 that saved the wordline's inner nodes, the largest voltage across an hv device
was 3.08 V, on the level shifter's PMOS, whose gate (ls_y) undershoots to -0.48 V when ls_x falls at
turn-on. That is within the 3.3 V rating.

The pattern bench at ss, 85 C (``signoff sim signoff/semkeep.toml pattern --corner ss_cold --at temp=85``
at fd67e65, extracted column) printed ``desel_wwl_max_v = 0.012``. The same run read 248 of its 512 bits
wrong. Finding G1 of the same review describes a read failure at this point in the control's sense
timing, and we did not look into these reads here. The fix leaves the read path and the control
unchanged, and the same bench at tt (``--corner tt --at temp=27`` at fd67e65) read all 512 bits right
with ``desel_wwl_max_v = 0.014``. With the self-timed sense enable of ``failure_sae_clock_phase.rst`` in place, the clean-clone CI
run at 73b7328 read all 512 bits at ss, 85 C, with the highest deselected WWL at 0.012 V there and
0.019 V at ff_hot.
