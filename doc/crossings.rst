Crossings
=========

The locked corners pair slow process with low supply and cold, and fast process with high supply and
hot. The specification's ranges also allow the other pairings, so each block's shortest bench was run
once at four crossings with ``make crossings`` (``benches/crossings/crossings.toml``), outside CI. Every
figure below is from the schematic, with nominal devices, from that run on 2026-12-25 at commit 6b9129a
(the decks of that commit, before the column was drawn). The rowdec rows come from a later run of
``rowdec`` alone at 2bafb5d, after the write wordline gained its own turn-off path and the bench the
macro's WWL load (see "Write wordline turning off late").

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, VDD, VWL, temperature, passives
   * - ss_cold_high
     - ss, 1.32 V, 2.6 V, 0 C, wcs
   * - ff_hot_low
     - ff, 1.08 V, 2.4 V, 85 C, bcs
   * - ss_cold_bcs
     - ss, 1.08 V, 2.4 V, 0 C, bcs
   * - ff_hot_wcs
     - ff, 1.32 V, 2.6 V, 85 C, wcs

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Limit
     - ss_cold_high
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - cell_read, read current (uA)
     - at least 20
     - 123.8
     - 83.5
     - 49.6
     - 170.9
   * - cell_read, stored 1 below VDD after the write (mV)
     - at most 200
     - 68.4
     - 101.5
     - 83.4
     - 84.0
   * - rowdec, WWL delay through the level shifter (ns)
     - at most 1
     - 0.49
     - 0.52
     - 0.77
     - 0.39
   * - rowdec, selected RWL while 16 cells conduct (mV)
     - at most 100
     - 43.7
     - 44.1
     - 25.2
     - 71.3
   * - rowdec, written WWL at the next clock edge (mV)
     - at most 100
     - -0.1
     - -0.1
     - -0.2
     - 0.0
   * - rowdec, write hold margin (ns)
     - at least 0
     - 1.99
     - 1.93
     - 1.92
     - 1.98
   * - offset, nominal latch (mV)
     -
     - 0.23
     - 0.11
     - 0.20
     - 0.16
   * - offset, decision time at 100 mV (ns)
     -
     - 0.55
     - 0.60
     - 0.89
     - 0.45
   * - column_hold, worse signal after 20 us (mV)
     - at least 100
     - 292.0
     - 287.0
     - 286.0
     - 293.2
   * - wwl_disturb, loss over 4,000 glitches (mV)
     - at most 10
     - 0
     - 1.30
     - 0
     - 1.24
   * - column_read, read access (ns)
     - at most 3.5
     - 1.09
     - 1.29
     - 1.74
     - 0.96
   * - column_read, clock to Q (ns)
     -
     - 1.88
     - 2.16
     - 3.06
     - 1.58

Every block worked at every crossing. One bench did not: at ss_cold_bcs, ``column_hold`` printed
``read_ok = 0`` with 286 mV of signal, because it sampled Q 0.8 ns after SAE, before the slow latch and
its NAND latch had moved Q. A copy of the deck that sampled Q 1.5 ns after SAE read both cells right
(``read_ok = 1``, same signal), and ``column_hold`` now samples there. The macro's own read at that
crossing (``column_read``) was correct, with 1.74 ns of access.

The slowest clock to Q at these crossings was 3.06 ns at ss_cold_bcs, on the schematic. The datasheet
quotes the extracted column at the five corners instead, where ss_cold is slower (3.31 ns).
