Bench cost
==========

A transient run in ngspice costs about the number of transistors times the number of timepoints
times the Newton iterations at each point. Matrix load, which is the evaluation of every PSP device,
takes about nine tenths of the time. On this machine a device costs about 12 us an iteration when
eight runs share it, and about half that when it is quiet. Every deck ends its transient with
``rusage all``, and a deck that reruns its transient (``read_window``, ``offset_nominal``, the
model's cell and pulse decks) prints one after each run, because ngspice reports only the last
analysis. ``benches/pick/run_profile.py`` sums them and counts the transistors of each run's netlist,
every subcircuit expanded. CI prints its table after every sign-off run.

Profile before
--------------

Each bench of commit 63e5982 was run once at one corner (``signoff sim ... -j 1 --samples 0``,
2026-12-26), with ``rusage all`` added after each transient and nothing else changed. The machine ran
six to eight other simulations at the same time, so the seconds are a loaded machine's. The counts
do not depend on load.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Transistors
     - Accepted / rejected points
     - Iterations
     - Per point
     - Seconds
   * - pattern
     - tt
     - 2,788
     - 7,299 / 2,385
     - 43,683
     - 4.5
     - 1,419
   * - address
     - tt
     - 2,788
     - 7,301 / 2,388
     - 43,837
     - 4.5
     - 1,394
   * - power
     - tt
     - 2,788
     - 4,240 / 1,359
     - 24,477
     - 4.4
     - 842
   * - column_read
     - tt
     - 2,788
     - 472 / 149
     - 2,730
     - 4.4
     - 93
   * - neighbours
     - tt
     - 2,011
     - 542 / 171
     - 3,326
     - 4.7
     - 145
   * - model (six decks)
     - tt
     - 49 to 2,788
     - 33,657 / 3,111
     - 107,906
     - 2.9
     - 202
   * - retention, 1.32 V, 75 reads
     - ff_hot
     - 192
     - 39,501 / 6,906
     - 144,635
     - 3.1
     - 260
   * - retention, 1.08 V, 25 reads
     - ff_hot
     - 192
     - 12,983 / 2,320
     - 47,844
     - 3.1
     - 102
   * - read_window (all steps)
     - tt
     - 370
     - 12,122 / 994
     - 41,569
     - 3.2
     - 182
   * - rowdec_powerup
     - tt
     - 2,776
     - 521 / 36
     - 1,943
     - 3.5
     - 65
   * - rowdec
     - tt
     - 1,607
     - 480 / 150
     - 2,737
     - 4.3
     - 52
   * - retention_ones
     - ff_hot
     - 140
     - 879 / 188
     - 3,528
     - 3.3
     - 7
   * - column_hold (a sample)
     - ff_hot
     - 190
     - 1,303 / 89
     - 3,387
     - 2.4
     - 7
   * - offset (a sample)
     - tt
     - 49
     - 2,106 / 524
     - 9,453
     - 3.6
     - 5
   * - offset_nominal (all steps)
     - tt
     - 49
     - 2,887 / 697
     - 12,234
     - 3.4
     - 5
   * - wwl_disturb
     - ff_hot
     - 8
     - 11,889 / 124
     - 26,408
     - 2.2
     - 3
   * - cell_read
     - tt
     - 46
     - 1,638 / 1
     - 3,775
     - 2.3
     - 2

In CI the sign-off runs these at every corner that a row names. The clean-clone CI run of 63e5982
took 262 CPU-minutes and 59 minutes on 8 cores, and ngspice's own time per bench in that run was
pattern 163 minutes over six runs, address 24, model 21, neighbours 16, power 15, offset 14 (180
samples), column_read 11 and retention 10.

Where the time goes
-------------------

Iterations per timepoint lie between 2.2 and 4.5 in every bench, and the highest are the benches
that hold the control block's kit flops. No node holds Newton back: with ``itl4=20`` in place of the
default 10, ``column_read`` at tt gave the same 472 accepted and 149 rejected points and the same
2,730 iterations, so no point is rejected because Newton ran out of iterations. The rejected points
are rejected on truncation error. Earlier copies of the ``column_read`` netlist, cut by hand and
not committed, took the same number of timepoints with the sixteen columns removed (481 accepted,
171 rejected, 2,833 iterations) and with the data registers and fourteen row drivers removed as
well. The timepoints of a macro run are therefore set by the events of the clock, the registers and
the sense chain in each cycle. The columns add only to the cost of each iteration.

The whole-macro benches are the cost. A pattern run simulates 67 cycles, each of about 145
timepoints at 4.5 iterations, on 2,788 transistors. Their schedules and the whole macro are what
those rows judge, so their cost cannot come down except through fewer timepoints a cycle, and no
setting below gave that without moving the figures.

Settings study
--------------

A setting may change in a deck only where the bits stay identical and the timing moves by less than
1% against the committed deck at tt, ss_cold and ff_hot. Each setting was tried first on
``column_read`` at tt (``signoff sim``, 2026-12-26, copies of the committed deck with one option
changed). None passed at tt, so none was run at the other two corners.

.. list-table::
   :header-rows: 1

   * - Option added to ``method=gear``
     - Points (accepted / rejected)
     - Iterations
     - Access (ns)
     - Clock to Q (ns)
     - SAE margin (ns)
     - Result
   * - none (committed)
     - 472 / 149
     - 2,730
     - 1.3048
     - 2.1304
     - 0.4058
     -
   * - ``itl4=20``
     - 472 / 149
     - 2,730
     - 1.3048
     - 2.1304
     - 0.4058
     - identical run
   * - ``vntol=1e-5``
     - 472 / 150
     - 2,691
     - 1.3048
     - 2.1304
     - 0.4059
     - no gain
   * - ``abstol=1e-10``
     - 472 / 147
     - 2,722
     - 1.3049
     - 2.1305
     - 0.4057
     - no gain
   * - ``trtol=10``
     - 401 / 104
     - 2,369
     - 1.3128
     - 2.1420
     - 0.4203
     - SAE margin moved 3.6%
   * - ``chgtol=1e-13``
     - 211 / 31
     - 1,612
     - 1.2313
     - 2.0780
     - 0.2832
     - access moved 5.6%
   * - ``reltol=1e-4``
     - 1,183 / 501
     - 6,346
     - 1.2987
     - 2.1059
     - 0.3850
     - tighter, for reference

Two settings were tried on the same bench before: trapezoidal integration ran 26% faster and moved
Q by 75 ps, and ``reltol=2e-3`` ran 17% faster and moved Q by 23 ps. The last row is the other way
round. Tightening reltol to 1e-4 shortened clock to Q by 1.2% at tt and by 1.4% at ss, 85 C
(``make trim_compare``), so the committed macro decks carry about that much timing error from the
simulator, on the slow side. A comparison of two netlists within 1% is therefore made at
``reltol=1e-4``.

Order of the runs
-----------------

signoff starts the runs of a configuration in the order of its rows, the included locked rows first
and each row's points in turn, on as many workers as there are cores. This was seen with a
configuration of two command benches that only sleep, not committed. The locked file puts five of
the six pattern runs first (``function_typical``, ``function_corners``), so they start at once.
The sixth, at ss, 85 C (``function_ss_hot``), comes after ``column_read`` at five corners, the 150
``offset`` samples, retention, power and the model at five corners, which the three remaining
workers take in turn. The project cannot reorder the locked rows. Among its own rows, ``address``
comes first. ``make signoff`` now runs both configurations at once. The drawn column's configuration
(extraction, its checks and six ``neighbours`` runs) then runs beside the macro's first runs instead
of after them, which saves its own six minutes or so of wall time but runs it on a full machine (see
below).

Profile after
-------------

Only the benches whose decks changed were run again, each at the same corner as before
(``signoff sim ... -j 1 --samples 0``, 2026-12-26, loaded as before). The others keep the counts
above, since their netlists and schedules did not change.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Transistors
     - Accepted / rejected points
     - Iterations
     - Seconds
   * - retention, 1.32 V, 7 reads
     - ff_hot
     - 492
     - 5,627 / 1,902
     - 26,430
     - 136
   * - retention, 1.08 V, 7 reads
     - ff_hot
     - 492
     - 5,097 / 1,667
     - 23,762
     - 128
   * - retention_ones, 1.32 V
     - ff_hot
     - 404
     - 1,440 / 528
     - 7,065
     - 32
   * - column_hold (a sample)
     - ff_hot
     - 492
     - 1,690 / 298
     - 5,711
     - 37
   * - read_window (one transient)
     - tt
     - 490
     - 10,273 / 3,228
     - 57,062
     - 333
   * - column_cycles (new)
     - tt
     - 490
     - 1,169 / 395
     - 6,687
     - 36
   * - column_read_trim
     - tt
     - 2,396
     - 478 / 164
     - 2,808
     - 90

The column benches now hold the access timing block (196 transistors), a row driver for the read
row and one for the rows that are only written, and the cells that load the read wordline as the
rest of the word would, so they grew from about 190 to about 490 transistors. Each read also costs
more timepoints, since the clock, the registers and the sense chain switch where a bench source used
to. A read of the retention bench cost about 530 timepoints before and about 830 now. At 75 reads
the 1.32 V run would take about 26 minutes of a loaded machine, so CI stops it after seven reads
(120 us) and prints the retention as a lower bound, six times the specification's 20 us. The whole
curve comes from ``make retention_long`` outside CI. ``column_hold`` runs 30 mismatch samples, so its
CI cost rose from about 5 to about 18 CPU-minutes.

The trimmed macro keeps the control and the row decoder whole (1,384 transistors), so it saves only
what fourteen columns leave out of their cells, 28 transistors each, and the sense latch (43) stays
in every column. At tt it ran 478 timepoints against 472 and about as long as the whole macro on a
loaded machine. It is not used in CI. Its use is the 64-row bank, whose columns hold four times the
cells.

``cells/make_macro.py`` writes it as ``cells/semkeep_macro_trim.sp`` for the rows and columns it is
given (rows 3 and 12, the rows that ``column_read`` writes and reads, and drawn columns 0 and 1), and
takes the number of rows, so the bank can use it. Every other column keeps its precharge, write
driver, latch and the cells of the kept rows. The capacitance that each left-out cell put on RBL,
WBL, RWL and WWL is put back as the kit's wire-load capacitor, sized from the drawn column's
extraction, as the generator records. ``make trim_compare`` reads it against the whole macro
(2026-12-26, extracted column):

.. list-table::
   :header-rows: 1

   * - Point
     - Figure
     - Whole macro
     - Trimmed macro
     - At the decks' tolerance
     - At reltol 1e-4 (judged)
   * - tt
     - access (ns)
     - 1.3048
     - 1.3261
     - +1.63%
     - +0.13%
   * - tt
     - clock to Q (ns)
     - 2.1304
     - 2.1518
     - +1.00%
     - +0.07%
   * - ss, 85 C
     - access (ns)
     - 2.0757
     - 2.0623
     - -0.65%
     - -0.04%
   * - ss, 85 C
     - clock to Q (ns)
     - 3.3758
     - 3.3685
     - -0.22%
     - +0.00%

The figures are at the decks' tolerance. At that tolerance the SAE flop's clock to Q moves by about
10 ps with the timepoints that the rest of the netlist sets, which is 1% at tt, so the judged
comparison reruns both decks at ``reltol=1e-4``, where they agree within 0.13%. The left-out cells
also no longer feed current into the discharging RBL of a trimmed column, which leaves that RBL
near ground at SAE; the judged figures come from the whole columns.

``trtol=20`` cut the retention bench's iterations by 26% and moved its signals by 0.1 mV and its
timing by 1 ps at ff_hot, but it was not run at tt and ss_cold, so it is not used.

What did not come down
----------------------

The pattern and address runs keep the whole macro and their schedules, and at about 24 minutes a run
on a loaded machine they are most of CI's CPU.

The power run takes 14 minutes of a loaded machine for 42 cycles: sixteen writes and four reads of
checkerboard, then the same of all-ones, between two idle cycles. Shorter windows were read from one
run of the committed deck at tt with more measures added, and one shorter schedule was run on its own
(``signoff sim``, 2026-12-26, extracted column). None kept the power within 1%, so the bench is
unchanged.

.. list-table::
   :header-rows: 1

   * - Schedule
     - Checkerboard (mW)
     - All-ones (mW)
     - Power, the worse (mW)
   * - committed, four reads each
     - 0.9209
     - 1.0318
     - 1.0318
   * - first three reads of each window
     - 0.9136
     - 1.0493
     - 1.0493 (+1.7%)
   * - first two reads
     - 0.9324
     - 1.0913
     - 1.0913 (+5.8%)
   * - first read
     - 0.9491
     - 1.1256
     - 1.1256 (+9.1%)
   * - checkerboard written to its four read rows only
     - 0.9247
     - 1.0208
     - 1.0208 (-1.1%)
   * - only the four read rows written, both patterns
     - 0.9247
     - 1.0031
     - 1.0031 (-2.8%)

The sign-off as a whole
-----------------------

The clean-clone CI run of commit 35f2279 (2026-12-26, empty HOME, nothing else on the machine) ended
``SIGNOFF OPEN`` on ``signoff/semkeep.toml`` with only the 64-row bank's rows open and ``SIGNOFF
PASS`` on ``signoff/semkeep_column.toml``, in 56 min 10 s on 8 cores and 341.6 CPU-minutes. ngspice's
own time per bench in that run, summed over its runs:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes
     - Run of 63e5982 (minutes)
   * - pattern
     - 6
     - 160.8
     - 162.9
   * - read_window
     - 5
     - 28.4
     - under 8, its last VREF step only
   * - address
     - 1
     - 26.0
     - 23.9
   * - model
     - 6
     - 23.6
     - 20.8, the last transient of its cell and pulse decks only
   * - neighbours
     - 6
     - 22.6
     - 15.9
   * - column_hold
     - 30
     - 19.8
     - under 8
   * - column_read
     - 6
     - 14.6
     - 11.1
   * - power
     - 1
     - 14.4
     - 15.4
   * - offset
     - 180
     - 13.7
     - 14.2
   * - retention
     - 3
     - 7.6
     - 10.0
   * - column_cycles (new)
     - 6
     - 4.2
     -
   * - every other bench
     -
     - 14.6
     - under 8 each

The sign-off's CPU rose by about 80 minutes, where the aim was to cut it by a quarter, and its wall
time fell by three minutes. The column benches that now read with the access timing block account
for about 35 minutes of it (``read_window`` about 13, counting each VREF step, ``column_hold`` 15,
``column_cycles`` 4 and ``retention_ones`` 1.5), less about 2 that retention saves at seven reads.
``neighbours`` took 42% and ``column_read`` 32% longer than in the run of 63e5982 for the same
netlists, and this time the drawn column's configuration ran beside the macro's first runs. The run
of 63e5982 shared its machine with other runs, so its ngspice time exceeded its CPU time (at least
274 against 262 minutes), where here the two were about equal (350 and 342), and the rest of the
difference was not traced further. CI's aims of 200 CPU-minutes and 30 minutes on 8 cores are out
of reach while the pattern and address benches keep the whole macro, their schedules and their
corners: their seven runs alone took 187 minutes of ngspice time here. The sixth pattern run (ss,
85 C) cannot start before the locked rows ahead of it have been dealt out. Here it started 19 minutes
into the sign-off and ran for 26. The macro's rows were done after 52 minutes, and its planted
faults, run one at a time, took four more.

The bank's benches
------------------

Each bank bench was run once at one corner before its rows were added (``signoff sim ... -j 1
--samples 0``, 2026-12-26, on a machine shared with other runs), and the table gives ngspice's
analysis time from ``rusage all``. The whole bank holds about 5,900 transistors, against about 2,800 in
the 16-row macro; the row decoder alone is 1,960 of them. The trimmed bank, with columns 0 and 1 whole
and only rows 21 and 42 in the others, holds about 4,000.

.. list-table::
   :header-rows: 1

   * - Bench
     - Netlist
     - Corner
     - Analysis (s)
     - Of which the operating point (s)
     - Runs in CI
   * - bank_pattern
     - whole bank, 18 cycles
     - tt
     - 1096
     - 228
     - 6
   * - bank_ones
     - whole bank, 3 cycles
     - ff_hot
     - 293
     - 135
     - 6
   * - bank_power
     - whole bank, 7 cycles
     - tt
     - 777
     - 406
     - 1
   * - bank_column_read
     - trimmed bank, 5 cycles
     - ss, 85 C
     - 165 to 190
     - about 40
     - 6
   * - bank_retention
     - one column, 11 reads over 200 us
     - ff_hot
     - 256
     - small
     - 1
   * - bank_offset
     - one latch, per sample
     - ss, 85 C
     - 4.2
     - small
     - 180 samples
   * - bank_checkerboard_0 to 3
     - whole bank, 66 cycles each
     - tt
     - about 3,500 each
     -
     - outside CI

The operating point of the benches that hold rows by initial condition is the surprise. With its
1,024 ``.ic`` lines removed, bank_ones finds its operating point in under 10 s; with them, about
130 s, with about as many iterations, so each iteration of the operating point costs over ten times
more with the held nodes; we did not trace where in ngspice that goes. Source stepping, ``rshunt`` and a shorter gmin ladder did not help, and skipping
the operating point (``uic``) dropped stored 1s by 113 mV and raised a WWL to 0.57 V while the
level shifters powered up, so it was not used. Writing the held rows instead would cost a whole-bank
cycle each.

The plan gave the bank's benches 60 CPU-minutes of CI. The locked rows alone put bank_pattern at
every corner and at ss, 85 C, and the project rows do the same for bank_ones and bank_column_read, so
those three come to roughly 110, 30 and 18 CPU-minutes, and bank_offset to about 13. The bank's
benches are therefore about three times their share, and CI's aims of 200 CPU-minutes and 30 minutes
on 8 cores are further out of reach than before.
