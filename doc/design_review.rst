Design review
=============

The plan was reviewed against the specification before any circuit was designed, by hand calculation and
with no simulation. The table keeps each finding with the run that now covers it. Where a run is named, the
figure comes from the schematic through ``signoff sim`` or ``signoff run`` on ``signoff/semkeep.toml``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A minimum read device alone holds about 0.65 fF, and a large one drags the storage node down with
       the read wordline, so a 1 at ss_cold gives about 2.6 uA of read current.
     - serious
     - A 1.6 um by 1.6 um MIM (about 4 fF) holds SN against VSS, and MR is 0.5 um by 0.13 um for current.
     - ``cell_read`` at every corner: read current with SN floating after a real write, SN after the write
       and the read coupling. ``column_read`` prints SN at SAE.
   * - R2
     - Sixteen latches kick VREF at once, so VREF sags further than one RBL and a 1 near the reference
       reads as 0.
     - serious
     - An 18 um by 18 um MIM reservoir (about 0.49 pF, 20 times one RBL) on VREF in the macro. The offset
       bench loads the latch with 25 fF on RBL and its share of the VREF network.
     - ``column_read`` prints ``vref_kick_mv`` against ``rbl_kick_mv`` at SAE; ``offset`` over 30
       mismatch samples. The kick is not yet common mode: in the first whole run RBL fell 324 to
       527 mV within 0.4 ns of SAE and VREF 125 to 237 mV, because the 2 um2 input pair (needed for the
       offset row) carries more gate charge than the plan assumed. Every read still decided correctly
       at every corner.
   * - R3
     - A clock stopped for more than about 3.8 us ages one row past its retention before the controller
       comes back to it.
     - serious
     - A refresh_all burst before the clock stops and another on restart, and a clock-stop limit of
       16 us in the datasheet. The controller refreshes a row every 80 cycles, chosen for the slowest
       clock the datasheet allows (100 MHz), where the plan had 200 cycles at 200 MHz.
     - ``refresh_bench`` stops the clock for 16 us between two bursts, with no failure in the
       clean-clone CI run at 4645754. ``make refresh_record`` ran 10 ms at 100 MHz with the model at
       ff_hot and a 16 us stop every millisecond, and lost no bit.
   * - R4
     - The read enable reaches the NAND3 before the old predecode line falls, so the previous row's RWL
       dips and disturbs a neighbouring 0.
     - minor
     - RDEN and WREN come from a delayed clock that lags the predecoded address by two or more gate
       delays, and a delay cell was added on WREN (see ``failure_wren_lag.rst``).
     - ``pattern`` prints the lowest deselected RWL and the highest deselected WWL; ``rowdec`` prints
       the enable lag at every corner.
   * - R5
     - Unselected cells that store 1 conduct into RBL once it falls, so the bitline energy was ten times
       the first estimate.
     - minor
     - SAE closes the read wordline, which caps the pulse.
     - ``power`` at tt; ``rowdec`` prints ``rwl_close_after_sae_ns``.
   * - R6
     - The read current depends on MR's width as well as its length.
     - minor
     - The sizing script sweeps MR's width. In these models the narrow device has the lower threshold,
       the opposite of the plan's assumption, so MR is sized from the width table at its drawn width.
     - ``sizing/tables/mr_width_*.csv``, rebuilt in CI; ``cell_read`` at every corner.
   * - R7
     - At ss, 0 C, VDD 1.32 V and VWL 2.4 V the body effect and feed-through leave a stored 1 near
       1.07 V.
     - minor
     - A stored-1 budget of VDD - 0.3 V at that crossing.
     - Row ``stored_one_crossing``: ``cell_read`` at ss_cold with VDD 1.32 V and VWL 2.4 V. In the
       clean-clone CI run a stored 1 ended 47.4 mV below VDD after the write, against 300 mV allowed.
   * - R8
     - The latch has no reset, so Q is unknown until the first read and a reset test of the controller
       fails.
     - minor
     - The controller's read-data register is cleared by reset and loads only after a completed read.
     - The reset test of ``refresh_bench`` (no X or Z on any output after reset, with the model's Q
       still unknown) passed in the clean-clone CI run at 4645754.
   * - R9
     - The first offset budget counted only the input pair's threshold, 9.6 mV in all.
     - minor
     - Input pair L of 0.5 um or more with W*L near 1 um2, cross-coupled NMOS of 0.5 um2 or more,
       PMOS of 0.3 um2 or more.
     - ``offset``, 30 samples at every corner.
   * - R10
     - Long holds without a step limit, and faults aimed at the pattern bench, would take the CI past
       its time.
     - minor
     - The retention deck sets a 20 ns step limit for its holds, and the decks use KLU.
     - Run times are recorded in the README.

Second review
-------------

A second reading of the plan raised five cases, also by hand. Each was run or recorded as below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Status
     - Fix, or reason for none
     - Covered by
   * - S1
     - Retention was held only at 1.32 V, but a stored 1 is weakest at 1.08 V and 85 C.
     - fixed
     - The retention bench also runs at ff_hot and fs_hot with VDD at 1.08 V, held to 20 us and
       100 mV. The write device leaks about 1 pA at ff_hot (L = 0.6 um), far below the 40 pA budget.
       In the clean-clone CI run at b688299 the signal after 20 us was 284.0 mV (ff_hot) and 281.7 mV
       (fs_hot), and no read up to 120 us fell below 100 mV.
     - Rows ``retention_low_supply`` and ``signal_low_supply``.
   * - S2
     - No retention read had other 1s in its column, which hold RBL up.
     - fixed
     - Before every hold read, the retention bench rewrites the tested word into the 14 other rows and
       then the inverse row, so the unselected cells that store 1 are fresh and feed RBL during the
       read. A second bench, ``retention_ones``, holds an all-ones word 20 us among fifteen fresh
       all-ones rows, with every WBL low during the hold, so that RWL also carries the current of
       sixteen cells. In the clean-clone CI run at b688299 it read 449.4 mV of signal at ff_hot and
       1.32 V, 373.9 mV at ff_hot and 1.08 V and 380.8 mV at fs_hot and 1.08 V, with the selected RWL
       53 mV above ground at SAE (schematic).
     - ``retention``; rows ``signal_all_ones`` and ``signal_all_ones_low_supply``.
   * - S3
     - Retention is judged on nominal cells, with no room for cell mismatch.
     - fixed
     - ``column_hold`` writes a 1 into one column and a 0 into another, holds them 20 us at ff_hot with
       each WBL opposite, and reads row 0. Over 30 mismatch samples the worse signal stayed between
       293 and 297 mV, and the mean less 3 sigma was 292.6 mV (clean-clone CI run at b688299,
       schematic). The write device leaks about 1 pA, so its threshold spread barely moves the
       signal, and the 0 side sets it.
     - Row ``hold_mismatch`` (3 sigma about the mean, 30 samples).
   * - S4
     - A checkerboard passes with most of the decoder broken, because it has only two words.
     - fixed
     - A second pattern writes sixteen different words ascending and reads them, then new words
       descending, at tt.
     - Row ``address_typical``.
   * - S5
     - The 0.3 V allowance on deselected WWLs could empty a cell over thousands of writes to other rows.
     - fixed
     - ``wwl_disturb`` puts 100 glitches of 0.2 ns on a stored 1 at ff_hot, against a quiet twin. At
       0.3 V they cost 138 mV over 4,000 writes, at 0.1 V 1.4 mV. The deselected-WWL limit is now
       0.1 V, and 10 mV of the 100 mV signal is allotted to this loss. The pattern bench measures
       about 28 mV at ff_hot.
     - Rows ``deselected_wwl`` and ``wwl_disturb``.

Review of the first cut
-----------------------

The first whole-macro cut (commit c8f848f) was read as netlists and waveforms, with short runs of its
own benches at one corner. Each case below is carried by a run that now covers it. Where a figure is
quoted, the run is named with it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - Retention is set by the stored 0, and the 120 us retention bench only gave a lower bound. At
       ff_hot a 0 rose to 0.5 V within 1 ms through MR's gate current and MW's conduction below
       ground, and read wrong.
     - serious
     - ``retention`` now holds two columns with their real periphery and reads row 0 every 20 us on one
       transient, up to 1.48 ms (480 us at 1.08 V), with the other rows rewritten before each read.
       ``benches/pick/retention_pick.py`` interpolates the crossing of the worse side and prints both
       sides apart; only a bench that never crosses prints its last hold, flagged as a lower bound.
       The stored-0 budget is in ``stored_zero_budget.rst``, with MR's gate current in the sizing
       tables.
     - Rows ``retention``, ``retention_low_supply``, ``signal_after_retention``; tests in
       ``tests/test_retention_pick.py``.
   * - F2
     - The read window is narrow on the 1 side: a 1 with 125 mV of static signal read wrong when VREF
       was lowered, while a 0 with 44 mV read right.
     - serious
     - ``read_window`` steps VREF on the column at every corner and prints the lowest and highest VREF
       that read a fresh and an aged 1 and 0.
     - Rows ``read_window_low`` and ``read_window_high``.
   * - F3
     - The worst offset sigma, 9.37 mV at ff_hot over 30 samples, leaves the 10 mV limit inside the
       95% bound of the estimate.
     - minor
     - A project row of 7.5 mV at every corner and a 300-sample run (``make offset300``) outside CI.
       The latch was not resized: on the extracted latch the 30-sample sigma is 4.0 to 4.4 mV at every
       corner (clean-clone CI run at 4645754), against 9.38 mV on the schematic at ff_hot. The README
       gives the 300-sample figures.
     - Rows ``sense_offset`` and ``sense_offset_margin``.
   * - F4
     - The power row read checkerboard only.
     - minor
     - ``power`` reads checkerboard and then all-ones words; ``benches/pick/power_pick.py`` keeps the worse
       and prints the energy per read.
     - Row ``read_power``; tests in ``tests/test_access_power_pick.py``.
   * - F5
     - Clock to Q was not printed.
     - minor
     - ``column_read`` logs the clock, wordline and Q edges of every read; ``benches/pick/access_pick.py``
       prints ``t_access_ns`` and ``clk_to_q_ns``.
     - ``column_read`` at every corner.
   * - F6
     - The macro decks were about 6,000 lines of measures unrolled per column and read.
     - minor
     - ``make_decks.py`` writes each measure once, in control loops over reads and bits; the decks are
       now 130 to 180 lines.
     - ``rebuilt`` compares the committed decks with fresh ones.
   * - F7
     - CI took 34.7 minutes on 8 cores and 194 CPU-minutes, before any extraction.
     - serious
     - Retention benches moved from the macro to the column, the offset ramp steps 2 mV a cycle over
       30 mV each side in place of 0.5 mV over 50 mV (on the schematic at ff_hot, 1 mV steps gave
       9.38 mV against 9.37 mV over the same 30 samples; on the extracted latch, 2 mV steps gave
       4.09 mV against 4.07 mV at 1 mV), and the power bench reads half the rows of each pattern.
       To make room for the model bench and the controller's flow, the macro decks step at most
       0.5 ns, ``column_read`` and ``neighbours`` lost their idle cycles, the offset ramp steps
       3 mV a cycle over 24 mV each side, the power bench reads four rows of each pattern, and the
       retention runs at 1.08 V stop at 480 us. ``.ci/run`` prints the wall time, the CPU time and each bench's ngspice
       analysis time. The clean-clone run at 4645754 took 20 min 52 s on 8 cores and 102.1
       CPU-minutes, of which the pattern bench's analyses took about 47 minutes. The host's speed
       varies: earlier clean-clone runs the same day measured 109.7 to 123.7 CPU-minutes with the
       pattern bench at 47 to 56 minutes, before the last cuts.
     - ``.ci/run``.
   * - F8
     - A macro deck's probe into a drawn column (``xm.xcol0.xc3.sn``) finds no vector once the column
       has a layout, which voids the run.
     - serious
     - Macro decks probe only macro nets and RBL, which is labelled at the column's top. Storage nodes
       are read only in column benches that instance the column at the deck's top level.
     - ``column_read``, ``retention`` and ``column_hold`` on the extracted column.
   * - F9
     - Margin work placed ahead of the layout would leave the extracted rows unbuilt.
     - serious
     - The column was drawn before any margin item.
     - ``signoff/semkeep_column.toml``.
   * - F10
     - A slip in a block that feeds the model moves model and transistors together.
     - serious
     - Project rows on the model's own access (``model_access``, every corner) and on the bits it
       loses (``model_lost_bits``, slow cold corners). The planted fault ``sense_chain_cells.patch``
       made two stages of the SAE delay chain delay cells in the control block, still a schematic.
       Since SAE times itself (G1) it draws the two stages that set SAE's width as inverters.
     - The first patch was caught by ``model_lost_bits`` at ss_cold, where SAE then came after the
       read enable ended, in the clean-clone CI run at 4645754; the second is caught by the same row
       (G10).
   * - F11
     - New measurement code could pick the wrong worst and still pass.
     - serious
     - Every pick lives in a small script with tests of a known answer, both orders and a garbled
       input.
     - ``tests/test_retention_pick.py``, ``tests/test_access_power_pick.py``,
       ``tests/test_window_pick.py``, ``tests/test_model_bench.py`` (the model's error, its block-run
       readers and the model itself on known parameters), ``tests/test_flow_pick.py`` (slack of both
       corners in both orders) and ``tests/test_refresh_bench.py``.
   * - F12
     - Plots made from the summary table would show one sigma per corner.
     - minor
     - ``doc/make_plots.py`` draws the datasheet's plots from the run folders, with tests of its
       readers in ``tests/test_make_plots.py``.
     - The plots of ``doc/datasheet.rst``, from the clean-clone CI run at 4645754.

Review of the built macro
-------------------------

The built macro, with every locked row met at the five locked corners, was read as netlists, benches
and layout, and short single-corner runs were made on it, some at ss, 1.08 V and 85 C. That point lies
inside the specified ranges, but no locked corner reaches it, because the locked corners pair the slow
process with 0 C only. The lock now holds the main rows there too. The review of the plan for the
64-row bank (G4 to G8) belongs to that bank and is not in this table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - SAE ended when CLK fell, so its width was the clock's high phase less the sense chain. At ss,
       85 C it rose 0.13 ns before CLK fell, and ``column_read`` found no Q edge on the stored 1s of
       its timed read (commit 5c2a9e5, extracted column). CLK falling also turned the precharge on
       under SAE.
     - serious
     - A kit flop at the end of the sense chain sets SAE and two delay cells from its own output clear
       it, so SAE may run into the clock's low phase. The precharge stays off from the read enable until
       SAE has fallen (``failure_sae_clock_phase.rst``). The refresh controller's constraints take Q at
       3.7 ns, the slowest measured clock to Q plus 0.26 ns, and the flow still closes.
     - Rows ``read_access_ss_hot``, ``function_ss_hot`` and ``read_access_neighbours_ss_hot``; project
       rows ``sae_margin``, ``precharge_level``, ``precharge_after_sae`` and ``clk_to_q``, each also at
       ss, 85 C; ``flow/sdc_check.py`` after every sign-off run; ``make crossing_matrix``.
   * - G2
     - Two reads of the pattern bench passed if Q held: the inverse pass's first read expected the
       word that the read before it returned, and the first read of the run could match Q's power-up
       state.
     - moderate
     - The inverse pass reads back in descending order, so every read returns the complement of the
       one before it, and a first read that is not checked sets Q. The deck generator refuses a
       checked first read and a checked read that expects the word of the read before it.
     - ``tests/test_sense_pick.py`` feeds the generator both schedules; ``pattern`` and ``address``.
   * - G3
     - The drawn latch had a systematic offset of about +3.5 mV, which sigma rows cannot see. The
       offset ramp stepped 3 mV, as coarse as the offset.
     - moderate
     - The asymmetry was all in the wiring: the di, out, RBL and VREF nodes and SAE's routing, each now
       mirrored in the layout (``failure_latch_asymmetry.rst``). A bisection bench resolves the nominal
       offset to 0.25 mV on the extracted latch; it read -0.08 to -0.23 mV at every corner (commit
       7006508), against +1.6 to +3.0 mV before.
     - Project rows ``sense_offset_nominal`` and ``sense_offset_nominal_ss_hot`` (at most 1 mV either
       side), with tests of the bisection's pick in ``tests/test_offset_pick.py``.
   * - G9
     - The write wordline fell late at ss, 85 C: 2.0 ns from WREN falling to 0.1 V, because the level
       shifter's 0.2 um PMOS lifted ls_x slowly. The written row's WWL was still at 0.33 to 0.39 V at
       the next clock edge in ``pattern``, and ``rowdec`` did not see it.
     - moderate
     - The turn-off no longer waits for the level shifter (``failure_wwl_late_off.rst``). The rowdec
       bench measures the written rows from the clock edge after each write and prints the write's
       hold margin.
     - Rows ``deselected_wwl`` and ``deselected_wwl_ss_hot``, and the rowdec rows on the written row's
       WWL at the next edge and on the hold margin, each also at ss, 85 C.
   * - G10
     - The model read every bit at ss, 85 C, where the macro lost its stored 1s, so a controller bench
       on the model would pass on a failing macro. The model never compared SAE's width with the
       latch.
     - moderate
     - The model takes SAE's width and the shortest SAE pulse that the drawn latch needs at its signal
       from its block runs, and reads X for a bit whose SAE is shorter (``failure_model_sae_pulse.rst``).
       With the control of commit 5c2a9e5 the model bench lost all 32 bits at ss, 85 C (commit
       e008422); with the self-timed SAE it loses none there and agrees with the transistors within
       1.0% (clean-clone CI run at 73b7328).
     - Rows ``model_agreement_ss_hot`` and ``model_lost_bits_ss_hot``; tests of the short pulse in
       ``tests/test_model_bench.py``; the planted fault ``sense_chain_cells.patch``, which draws the
       two SAE width stages as inverters and is caught by ``model_lost_bits`` (32 bits lost at ss_cold).
   * - H1
     - ``retention``, ``retention_ones``, ``column_hold`` and ``read_window`` drove RWL at the read time
       plus 0.3 ns and SAE at plus 1.1 ns from bench sources at every corner, while the macro's own
       control gives 0.58 ns from RWL to SAE at ff_hot and 1.07 ns at ss, 85 C. Their figures were
       labelled as the extracted column's, but their read timing was the bench's.
     - moderate
     - The access timing (clock buffers, command registers, read and write enables, sense chain, SAE
       flop and width, precharge gate) is its own block, ``semkeep_timing``, which the control
       instances. These benches instance it with the row driver ``semkeep_wordline`` and drive only
       CLK, RE, WE, the predecoded lines, DQ and VREF through kit buffers, and each prints RWL to SAE.
       No deck that prints a signal at SAE, a read window, a retention or an access has a bench source
       on SAE, PRE_N or a wordline.
     - The rows on ``retention``, ``retention_ones``, ``column_hold`` and ``read_window``, each with
       ``rwl_to_sae_ns`` in its log; ``column_cycles`` (below).
   * - H2
     - The sign-off took 262 CPU-minutes and 59 minutes on 8 cores (clean-clone CI run at 63e5982),
       over CI's aims of 200 and 30, and a 2-core machine would need over two hours. The 64-row bank
       has four times the array.
     - moderate
     - Every deck reports its timepoints and iterations, and CI prints them with each bench's
       transistors (``doc/bench_cost.rst``). The whole-macro runs cost what their schedules need and
       no tolerance setting passed the settings study. Both configurations now run at once, retention
       stops at a lower bound in CI, and the trimmed macro gives the bank a macro with the cells of
       only the rows it reads. Not fixed: the clean-clone CI run of 35f2279 took 342 CPU-minutes and
       56 minutes, since the column benches now read with the access timing block and the seven
       whole-macro pattern and address runs alone take 187 minutes of ngspice time.
     - ``benches/pick/run_profile.py`` after every sign-off run in CI; ``make trim_compare``.
   * - H3
     - The review also read the same word twice in consecutive cycles (Q held within 0.2 mV) and wrote
       one row four times in a row with opposite data. Both passed, but no bench held them.
     - minor
     - ``column_cycles`` reads one word twice and writes one row twice with opposite data before
       reading it, on the access timing block and one drawn column.
     - Project rows ``read_twice_q_held`` and ``rewrite_opposite``, at every corner and at ss, 85 C.
   * - H4
     - The datasheet outran two benches. WWLs rise above 0.15 mV while VWL ramps, and in the macro
       the latch's kickback makes a stored 0 need tens of millivolts.
     - minor
     - Both statements narrowed to what the benches measured.
     - None.

Review of the bank plan
-----------------------

The plan for Semkeep64 was worked by hand against the specification and the landed 16-row macro
before the bank was designed, and the plan was changed as each fix says. The bank's figures below come
from ``signoff sim`` runs on 2026-12-26 on the blocks of commit 66499ce, with the drawn latch extracted
and every other block a schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G4
     - With a 77 fF bitline the 16-row reservoir gives each latch 0.4 of its RBL's capacitance on
       VREF, so the kick of sixteen latches is not matched on a 1's RBL, and a 1 held near
       VREF - 100 mV by the replica reads 0. The offset bench had 25 fF on both inputs.
     - serious
     - The bank's VREF reservoir is 1.25 pF of MIM (28.5 um square), one RBL for each latch. The
       replica was set from reads of replica-level 1s on Q with VREF 100 mV low, with the whole VREF
       network and sixteen latches (``bank_window``): they read at the five corners and at ss, 85 C,
       and a search to the edges found 225 mV of window below and 250 mV above at ss, 85 C. The offset bench has the bank's
       78 fF on RBL and its share of the VREF network.
     - Project rows on ``bank_window`` at every corner and at ss, 85 C; ``bank_offset`` (4.66 mV
       at ff_hot, 4.44 mV at ss, 85 C).
   * - G5
     - A data RWL carries sixteen cells' current and sits 60 to 80 mV above ground, while a replica
       wordline with k cells would sit lower, so the replica would fire before a weakest 1 has built
       its signal. The data RWL also waits for one more loaded enable stage.
     - serious
     - RWLR's driver is 4/16 of a row's with four replica cells and 4/16 of a row's wire, fired
       through a copy of the third-group gate with its line's load (sixteen row-gate inputs, fifteen
       of them held off as deselected rows are). A word of replica-level 1s among 63 rows of 1s is
       read on Q on the whole bank.
     - ``bank_ones`` at every corner and at ss, 85 C (0 wrong bits at ff_hot with 186 mV on the 1s).
   * - G6
     - RWL about 1.45 ns after CLK, RWL to SAE up to 1.5 ns and SAE to Q near 0.95 ns put Q near
       3.9 ns at the slow corners, past what the refresh write-back was routed for, and left precharge
       about 1 ns.
     - serious
     - RDEN leaves one gate after two inverters of the clock, SAE is a pulse set by the replica's
       detector without a flop, and the replica level was raised from 0.8 to 0.85 VDD. Clock to Q is
       3.25 ns at ss, 85 C and 3.34 ns at ss_cold, RWL to SAE 0.86 and 0.97 ns. The precharge stays
       on from the end of SAE until the next read enable, and every RBL was within 4.3 mV of VDD as
       it ended. The 64-row refresh controller is not built, so its constraints are not yet set from
       the bank's clock to Q.
     - Project rows ``bank_clk_to_q``, ``bank_sae_margin`` and ``bank_rbl_precharge`` on
       ``bank_column_read``, at every corner and at ss, 85 C; ``doc/failure_replica_sae_pulse.rst``.
   * - G7
     - The bank pattern, retention to its crossing on a 77 fF bitline, the bank model and the
       controller's flow would take CI to 165 to 185 CPU-minutes, over its aims.
     - moderate
     - Bank retention stops at a fixed hold of 200 us and prints a lower bound, and each bank bench
       was timed at one corner before its deck grew. Not met: the whole-bank pattern alone costs
       about 18 CPU-minutes a corner at tt, and the bank's benches together are over their
       60 CPU-minutes (``doc/bench_cost.rst``).
     - ``benches/pick/run_profile.py`` in CI.
   * - G8
     - Each line of the first two predecode groups feeds both NAND3s of 16 rows, 32 inputs and about
       135 fF, not 16.
     - moderate
     - The first two groups are a NAND2 and an 8x inverter for 32 inputs and 40 fF of wire, and the
       enable lag behind the predecoded address is printed at every corner. The lag is met at ss,
       85 C (2.27 gate delays) but not at the five corners on a read after a read (1.40 to 1.98), where
       it competes with clock to Q; the row is pending.
     - Project rows ``bank_rowdec_enable_lag`` on ``bank_rowdec``, at every corner and at ss, 85 C.
