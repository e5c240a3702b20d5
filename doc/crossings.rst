Crossings
=========

The locked corners pair the slow process with low supply and cold, and the fast process with high supply
and hot. The specification's ranges allow every other pairing too, and the first macro failed at one of
them: the slow process at 85 C, where the control is slowest and SAE ended with the clock (see
``failure_sae_clock_phase.rst``). So the read runs once at every combination of process corner, end of
each range and temperature, and each block's shortest bench runs at eight crossings. Both are outside
CI. Every figure below is from nominal devices, with the extracted column and latch wherever the bench
holds them, and from the schematic otherwise.

Crossing matrix of the read
---------------------------

``make crossing_matrix`` runs ``column_read`` on the whole macro at the twenty corners of
``benches/crossings/matrix.toml``: each process corner (tt, ss, ff, sf, fs) at 0 and 85 C and at 1.08
and 1.32 V, with VWL at 2.4 V for the low supply and 2.6 V for the high one. The passives are worst case
with ss, best case with ff and typical otherwise, as in the locked corners. The run was made on
2026-12-26 with the circuits and decks of commit 3b40ed5, which later commits up to 73b7328 leave
unchanged (extracted column, schematic control and row decoder).

.. list-table::
   :header-rows: 1

   * - Process
     - Temperature (C)
     - VDD (V)
     - Read access (ns)
     - Clock to Q (ns)
     - SAE margin (ns)
     - Signal at SAE (mV)
     - Bitlines from VDD (mV)
     - PRE_N after SAE (ns)
   * - tt
     - 0
     - 1.08
     - 1.59
     - 2.64
     - 0.42
     - 268
     - 2.6
     - 0.21
   * - tt
     - 0
     - 1.32
     - 1.06
     - 1.73
     - 0.35
     - 272
     - 3.0
     - 0.69
   * - tt
     - 85
     - 1.08
     - 1.71
     - 2.76
     - 0.48
     - 269
     - 2.5
     - 0.20
   * - tt
     - 85
     - 1.32
     - 1.22
     - 1.92
     - 0.41
     - 273
     - 2.9
     - 0.45
   * - ss
     - 0
     - 1.08
     - 1.96
     - 3.26
     - 0.43
     - 265
     - 2.6
     - 0.27
   * - ss
     - 0
     - 1.32
     - 1.24
     - 2.02
     - 0.37
     - 271
     - 3.0
     - 0.43
   * - ss
     - 85
     - 1.08
     - 2.07
     - 3.37
     - 0.53
     - 265
     - 2.6
     - 0.26
   * - ss
     - 85
     - 1.32
     - 1.41
     - 2.24
     - 0.43
     - 272
     - 2.9
     - 0.18
   * - ff
     - 0
     - 1.08
     - 1.30
     - 2.16
     - 0.38
     - 268
     - 2.3
     - 0.29
   * - ff
     - 0
     - 1.32
     - 0.93
     - 1.50
     - 0.32
     - 272
     - 3.0
     - 0.90
   * - ff
     - 85
     - 1.08
     - 1.41
     - 2.27
     - 0.45
     - 270
     - 2.4
     - 0.16
   * - ff
     - 85
     - 1.32
     - 1.05
     - 1.65
     - 0.39
     - 274
     - 2.9
     - 0.68
   * - sf
     - 0
     - 1.08
     - 1.59
     - 2.65
     - 0.42
     - 268
     - 2.2
     - 0.20
   * - sf
     - 0
     - 1.32
     - 1.06
     - 1.74
     - 0.35
     - 272
     - 2.8
     - 0.67
   * - sf
     - 85
     - 1.08
     - 1.71
     - 2.77
     - 0.47
     - 269
     - 2.4
     - 0.20
   * - sf
     - 85
     - 1.32
     - 1.22
     - 1.92
     - 0.41
     - 273
     - 2.9
     - 0.44
   * - fs
     - 0
     - 1.08
     - 1.60
     - 2.64
     - 0.43
     - 267
     - 2.4
     - 0.22
   * - fs
     - 0
     - 1.32
     - 1.08
     - 1.75
     - 0.33
     - 271
     - 3.0
     - 0.70
   * - fs
     - 85
     - 1.08
     - 1.72
     - 2.77
     - 0.49
     - 268
     - 2.4
     - 0.21
   * - fs
     - 85
     - 1.32
     - 1.21
     - 1.92
     - 0.40
     - 273
     - 3.0
     - 0.46

Every read was correct at all twenty corners. The slowest is ss at 85 C and 1.08 V, with 2.07 ns of
read access and 3.37 ns from CLK to Q, against 3.5 ns and the 3.6 ns of the project row that keeps the
macro inside the refresh controller's constraints. SAE falls at least 0.32 ns after the last Q edge
of the read (ff, 0 C, 1.32 V), every bitline is
within 3.0 mV of VDD as the precharge ends, and PRE_N turns the precharge on 0.16 ns or more
after SAE has fallen. Signal is the worse side of the timed read at SAE, in mV from VREF.

Block benches at eight crossings
--------------------------------

``make crossings`` runs each block's shortest bench at eight crossings of ``benches/crossings/crossings.toml``,
one at a time at each crossing's own temperature. The first four pair the slow process with high supply or
best-case passives and the fast process with low supply or worst-case passives; the last four are the
pairings of process and temperature that the locked corners leave out. The run was made on 2026-12-26 at
commit 73b7328. The offset bench gives the decision time at 100 mV here, and ``offset_nominal`` the
nominal offset, both with no mismatch.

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
   * - ss_hot
     - ss, 1.08 V, 2.4 V, 85 C, wcs
   * - ff_cold
     - ff, 1.32 V, 2.6 V, 0 C, bcs
   * - sf_hot
     - sf, 1.08 V, 2.6 V, 85 C, typical
   * - fs_cold
     - fs, 1.08 V, 2.4 V, 0 C, typical

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Limit
     - ss_cold_high
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
     - ss_hot
     - ff_cold
     - sf_hot
     - fs_cold
   * - cell_read, read current (uA)
     - at least 20
     - 123.8
     - 83.5
     - 49.6
     - 170.9
     - 55.9
     - 170.6
     - 57.4
     - 76.7
   * - cell_read, stored 1 below VDD after the write (mV)
     - at most 200
     - 68.4
     - 101.5
     - 83.4
     - 84.0
     - 77.3
     - 96.6
     - 103.3
     - 88.2
   * - rowdec, WWL delay through the level shifter (ns)
     - at most 1
     - 0.49
     - 0.51
     - 0.77
     - 0.39
     - 0.84
     - 0.33
     - 0.67
     - 0.60
   * - rowdec, selected RWL while 16 cells conduct (mV)
     - at most 100
     - 43.7
     - 44.1
     - 25.2
     - 71.3
     - 32.8
     - 60.1
     - 33.1
     - 35.7
   * - rowdec, written WWL at the next clock edge (mV)
     - at most 100
     - -0.1
     - -0.1
     - -0.2
     - -0.0
     - 0.4
     - 0.0
     - -0.2
     - -0.1
   * - rowdec, write hold margin (ns)
     - at least 0
     - 2.00
     - 1.94
     - 1.91
     - 1.98
     - 1.72
     - 2.12
     - 1.83
     - 2.00
   * - rowdec, RWL to SAE (ns)
     - 0.5 to 1.3
     - 0.66
     - 0.78
     - 0.98
     - 0.60
     - 1.07
     - 0.51
     - 0.88
     - 0.83
   * - offset_nominal, nominal latch (mV)
     - -1 to 1
     - -0.23
     - -0.23
     - -0.23
     - -0.23
     - -0.08
     - -0.23
     - -0.08
     - -0.08
   * - offset, decision time at 100 mV (ns)
     - 
     - 0.64
     - 0.71
     - 1.06
     - 0.52
     - 1.10
     - 0.45
     - 0.89
     - 0.82
   * - column_hold, worse signal after 20 us (mV)
     - at least 100
     - 271.6
     - 268.1
     - 268.5
     - 271.5
     - 268.0
     - 271.9
     - 268.7
     - 268.2
   * - wwl_disturb, loss over 4,000 glitches (mV)
     - at most 10
     - 0.00
     - 1.30
     - 0.00
     - 1.24
     - 0.08
     - 0.00
     - 0.15
     - 0.00
   * - column_read, read access (ns)
     - at most 3.5
     - 1.24
     - 1.41
     - 1.97
     - 1.04
     - 2.07
     - 0.93
     - 1.71
     - 1.60
   * - column_read, clock to Q (ns)
     - at most 3.6
     - 2.02
     - 2.27
     - 3.27
     - 1.65
     - 3.37
     - 1.50
     - 2.77
     - 2.64
   * - column_read, SAE margin over the decision (ns)
     - at least 0.2
     - 0.37
     - 0.45
     - 0.43
     - 0.38
     - 0.53
     - 0.32
     - 0.47
     - 0.43
   * - column_read, bitlines from VDD as precharge ends (mV)
     - at most 10
     - 3.0
     - 2.4
     - 2.5
     - 2.8
     - 2.6
     - 3.0
     - 2.3
     - 2.4

Every block worked at every crossing. The written WWL rows read a few tenths of a millivolt either side
of ground. ``cell_read`` also ran each crossing at 1.32 V, for its stored-1 row at the write crossing,
and lost at most 96.6 mV there (ff_cold). The slowest read of the eight crossings is again ss at 85 C.

The first run of the first four crossings (commit 6b9129a, before the column was drawn) found one bench
at fault rather than a block. At ss_cold_bcs ``column_hold`` sampled Q 0.8 ns after SAE, before the
slow latch and its NAND latch had moved Q, and printed ``read_ok = 0`` with 286 mV of signal. It now
samples 1.5 ns after SAE, and reads both cells at every crossing above.
