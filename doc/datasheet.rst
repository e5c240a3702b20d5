Semkeep datasheet
=================

Semkeep is a synchronous, single-port memory of 16 words of 16 bits on IHP SG13G2. Every bit is a
two-transistor gain cell. A thick-oxide write device (sg13_hv_nmos), driven from a 2.5 V write wordline,
charges a storage node that a MIM capacitor holds against VSS, and a thin-oxide read device
(sg13_lv_nmos) has that node as its gate. One row holds one word, so there is no column multiplexer,
and a read or a write takes one clock cycle. On a read the selected read wordline (RWL) is pulled to
ground, a stored 1 discharges the precharged read bitline (RBL) and a stored 0 leaves it high. A
StrongARM latch in every column compares RBL with a reference voltage (VREF) that the user supplies,
and the result is held on Q until the next read. A read does not restore the storage node.

::

              CLK RE WE A[3:0] D[15:0]                        VREF (1 kOhm source)
                 |                                               |
        +--------v--------+   AQ, AQ_N, RDEN, WREN    +----------v--------------------------+
        | semkeep_ctrl    |-------------------------->| semkeep_rowdec                      |
        | 23 kit flops,   |                           | predecode, 16 x (NAND3 -> RWL)      |
        | enables, SAE    |                           | 16 x (NAND3 -> level shifter -> WWL)|
        +--+-----+-----+--+                           +----+---------------------+----------+
     PRE_N |  SAE|  DQ | [15:0]                 RWL[15:0] (active low)    WWL[15:0] (0 / VWL)
           v     v     v                               v                     v
        +--------------------------------------------------------------------------------+
        | 16 x semkeep_column                                                            |
        |   16 x semkeep_cell: MW sg13_hv_nmos, MR sg13_lv_nmos, CS cap_cmim on SN       |
        |   semkeep_precharge (PMOS on RBL), semkeep_wdrv (inverters on WBL)             |
        |   semkeep_sense (StrongARM on RBL against VREF, NAND latch, output buffer)     |
        +--------------------------------------------------------------------+-----------+
        VREF reservoir: 18 um x 18 um MIM                                     Q[15:0]

Where the figures come from
---------------------------

Every figure in this datasheet comes from one run of the project's CI on a clean clone of commit
73b7328 (``signoff run`` on ``signoff/semkeep.toml`` and ``signoff/semkeep_column.toml``), unless the
text names another run. Later commits change no circuit, layout or deck. Each table and plot names its view:

- **Extracted column** means the drawn column (sixteen cells, precharge, write driver and sense latch)
  was extracted with its wiring capacitance and simulated in place of its schematic. The control, the
  row decoder and the kit's standard cells stay schematics in these benches.
- **Extracted latch** is the drawn sense latch alone, extracted in the same way.
- **Extracted three columns** is three abutting drawn columns, with the kit cells of the bench
  extracted as well. We read the middle column while its neighbours read the opposite data.
- **Schematic** means that no drawn block took part.
- **Model** means the timed real-number model with the parameters that the ``model`` bench took from
  block runs at the same corner.

The extraction adds wiring capacitance only. Wire resistance was not extracted.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - Clock. Inputs are sampled on the rising edge. A read's sense enable times itself and may end
       in the low phase, and the read bitlines are precharged from its end until the next read.
   * - RE, WE
     - input
     - Read and write enable, sampled on the rising edge. When both are high the cycle is a write, and
       Q holds its last value.
   * - A0 to A3
     - input
     - Row address.
   * - D0 to D15
     - input
     - Write data. The data register loads on write cycles only.
   * - Q0 to Q15
     - output
     - Read data. Q changes one access time after RWL falls and holds until the next read. Its level is
       unknown before the first read.
   * - VREF
     - analog input
     - Sense reference, nominally VDD - 250 mV, from a source of about 1 kOhm. The macro holds it on
       an 18 um by 18 um MIM reservoir.
   * - VDD
     - supply
     - Core supply.
   * - VWL
     - supply
     - Write-wordline supply, used only by the level shifters and the WWL drivers.
   * - VSS
     - ground
     - Ground, substrate and every NMOS body.

Every logic pin swings between VSS and VDD.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Minimum
     - Maximum
     - Unit
   * - Core supply, VDD
     - 1.08
     - 1.32
     - V
   * - Write-wordline supply, VWL
     - 2.4
     - 2.6
     - V
   * - Temperature
     - 0
     - 85
     - C
   * - Clock frequency, 50% duty
     - 100
     - 200
     - MHz

Every transistor bench ran the clock at 200 MHz, so the lower end of the clock range was not simulated on
the transistors. The refresh controller's record ran with the model at 100 MHz.

The ranges are covered by five corners and one more point, ss at 85 C. The kit's resistors, capacitors
and HBT are at their worst case with ss, their best case at ff_hot and typical at the other three. The
five corners pair the slow process with 0 C only, so the read rows are held at ss, 1.08 V and 85 C as
well, where the control and the latch are slowest. Every other pairing of process, supply and
temperature was run outside CI (``doc/crossings.rst``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - VWL (V)
     - Temperature (C)
   * - tt
     - tt
     - 1.20
     - 2.5
     - 27
   * - ss_cold
     - ss
     - 1.08
     - 2.4
     - 0
   * - ff_hot
     - ff
     - 1.32
     - 2.6
     - 85
   * - sf_cold
     - sf
     - 1.08
     - 2.6
     - 0
   * - fs_hot
     - fs
     - 1.08
     - 2.4
     - 85
   * - ss, 85 C
     - ss
     - 1.08
     - 2.4
     - 85

VDD and VWL may come up in either order. The row decoder's power-up bench (schematic) kept every WWL
below 0.15 mV from the moment both supplies were up until the first clock, in both orders at every
corner, against 0.3 V. That bench does not look at the ramps themselves. A run of the whole macro at
sf_cold, made outside the project's benches and not committed, saw the WWLs rise above 0.15 mV while
VWL ramped with VDD up, and also while the supplies came up with VWL first. No bench of the project
measures how far they rise during the ramps.

The whole macro wrote and read checkerboard and its inverse at 200 MHz with all 512 bits correct at
every corner and at ss, 85 C (``pattern``, extracted column). Every checked read returns the
complement of the read before it, and a first read that is not checked sets Q, so a Q that held its
last value would fail. It also wrote sixteen different words, read them in
ascending order, wrote new words and read them in descending order, with no wrong bit at tt
(``address``, extracted column).

Read window
-----------

Each latch compares RBL with VREF when the sense enable (SAE) rises, so VREF must sit between a stored
1, which pulls RBL well down, and a stored 0, which leaves it near VDD. The ``read_window`` bench steps
VREF (by 10 mV near the edges of the window) and reads a fresh and a 20 us old 1 and 0 at each step,
on one transient. Its reads are timed by the access timing block and the row drivers of the macro,
with no bench source on SAE, PRE_N or a wordline. The table gives the lowest and highest VREF at which
all four read correctly (``signoff sim`` at commit b28bc02, 2026-12-26, extracted column).

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal VREF (V)
     - Lowest VREF (V)
     - Highest VREF (V)
     - Below nominal (mV)
     - Above nominal (mV)
   * - tt
     - 0.95
     - 0.64
     - 1.14
     - 310
     - 190
   * - ss_cold
     - 0.83
     - 0.56
     - 1.03
     - 270
     - 200
   * - ff_hot
     - 1.07
     - 0.81
     - 1.25
     - 260
     - 180
   * - sf_cold
     - 0.83
     - 0.54
     - 1.03
     - 290
     - 200
   * - fs_hot
     - 0.83
     - 0.59
     - 1.02
     - 240
     - 190
   * - ss, 85 C
     - 0.83
     - 0.53
     - 1.03
     - 300
     - 200

A VREF from VDD - 490 mV to VDD - 70 mV reads correctly at every corner and at ss, 85 C. Above the
nominal level the window is 180 to 200 mV, because a stored 0 keeps RBL only about 270 mV above the
nominal VREF at SAE, and the latch in the macro needs part of that to read a 0 (see Sense-latch
offset). Below it the window runs from 240 mV (fs_hot) to 310 mV (tt). There the first read to fail
is a stored 1 whose signal at SAE is still about 200 mV. Its cause was not examined. A latch that
decides too slowly at a low common mode within the macro's own SAE pulse would explain it.
With SAE from bench sources 1.1 ns after the read edge, the same bench had given
150 mV (ss_cold) to 420 mV (ff_hot) below and 170 to 190 mV above. The specification asks for at
least 100 mV on either side of the nominal VREF.

Back-to-back cycles
-------------------

The ``column_cycles`` bench runs nine cycles at 200 MHz on two drawn columns with the access timing
block and the row drivers of the macro. It reads one word twice in consecutive cycles, and Q moved by
at most 0.04% of VDD through the second read (0.014% at ss_cold to 0.040% at tt, 0.018% at ss, 85 C),
against a limit of 10%. It then writes one row twice in consecutive cycles, first with the data the
row already holds and then with its inverse, and reads it in the next cycle: no bit was wrong at any
corner or at ss, 85 C, with at least 264.5 mV of signal at SAE (fs_hot). Figures from ``signoff sim``
at commit 245954a, 2026-12-26, extracted column.

Timing
------

Read access is measured from RWL crossing VDD/2 to Q crossing VDD/2, and clock to Q from CLK crossing
VDD/2. ``column_read`` times the slowest bit of a checkerboard word read after its inverse, so half
the bits are timed reading a 1 and half reading a 0, and ``neighbours`` times its middle column reading
a 1 and a 0. In these benches every input is driven by a kit buffer (sg13g2_buf_1, the clock
sg13g2_buf_2) and every Q is loaded by a kit inverter (sg13g2_inv_1) and 10 fF of wire. The
``column_read`` bench reads the whole macro with the extracted column, and ``neighbours`` reads the
middle of three extracted columns while its neighbours read the opposite data, with SAE and PRE_N
loaded by the wiring and gates of thirteen more columns.

.. list-table::
   :header-rows: 1

   * - Corner
     - RWL to Q, extracted column (ns)
     - RWL to Q, extracted three columns (ns)
     - CLK to Q, extracted column (ns)
     - CLK to Q, extracted three columns (ns)
   * - tt
     - 1.30
     - 1.31
     - 2.13
     - 2.12
   * - ss_cold
     - 1.96
     - 2.01
     - 3.26
     - 3.32
   * - ff_hot
     - 1.05
     - 1.06
     - 1.65
     - 1.65
   * - sf_cold
     - 1.59
     - 1.62
     - 2.65
     - 2.67
   * - fs_hot
     - 1.72
     - 1.73
     - 2.77
     - 2.76
   * - ss, 85 C
     - 2.07
     - 2.14
     - 3.37
     - 3.43

The specification limits read access to 3.5 ns at every corner, with 2.5 ns as a stretch goal. The
slowest clock to Q, 3.43 ns on the middle of three columns at ss, 85 C, leaves 1.57 ns of the 5 ns cycle
at 200 MHz before the next rising edge. The refresh controller's constraints take Q at 3.7 ns, and the
project rows ``clk_to_q`` and ``clk_to_q_neighbours`` hold the macro to 3.6 ns at every corner and at
ss, 85 C.

Read sequence
~~~~~~~~~~~~~

A read starts at the rising edge of CLK. The registered RE opens a read enable once the predecoded
address has settled, which turns the precharge off (PRE_N high) and pulls the selected RWL low. A
chain of two delay cells then closes the wordline and clocks a kit flop that raises SAE, so the latch
decides on the signal that the cell has built up on RBL. Two more delay cells from the flop's output
clear it, which sets SAE's width independently of CLK. At the slow corners SAE runs into the clock's
low phase. PRE_N stays high until SAE has fallen, and the precharge then runs until the next read
enable, through the next clock edge if need be. Q moves when the latch's NAND hold latch flips and holds
until the next read.

The table gives these edges for the timed read of ``column_read`` (extracted column), at VDD/2 on every
signal. SAE to last Q is the latch and hold latch's decision to the slowest bit's Q, and SAE falls
after it by the margin that the project row ``sae_margin`` holds to at least 0.2 ns. PRE_N turns the
precharge on after SAE has fallen at every corner (row ``precharge_after_sae``), and every bitline was
within 2.9 mV of VDD as the precharge ended for the read after a read (row ``precharge_level``, at most
10 mV).

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK to RWL (ns)
     - RWL to SAE (ns)
     - SAE width (ns)
     - SAE to last Q (ns)
     - SAE falls after last Q (ns)
     - PRE_N off before RWL (ns)
     - PRE_N on after SAE (ns)
   * - tt
     - 0.83
     - 0.68
     - 1.03
     - 0.63
     - 0.41
     - 0.30
     - 0.29
   * - ss_cold
     - 1.30
     - 0.92
     - 1.48
     - 1.04
     - 0.43
     - 0.48
     - 0.27
   * - ff_hot
     - 0.61
     - 0.58
     - 0.85
     - 0.47
     - 0.39
     - 0.22
     - 0.68
   * - sf_cold
     - 1.06
     - 0.77
     - 1.23
     - 0.82
     - 0.41
     - 0.39
     - 0.20
   * - fs_hot
     - 1.05
     - 0.89
     - 1.32
     - 0.83
     - 0.49
     - 0.38
     - 0.21
   * - ss, 85 C
     - 1.30
     - 1.02
     - 1.58
     - 1.05
     - 0.53
     - 0.47
     - 0.26

The same figures for the middle of three drawn columns (``neighbours``) differ by at most 0.12 ns, and its
SAE margin is 0.41 ns (ff_hot) to 0.64 ns (ss, 85 C). All of these edges also ran at the twenty
corners of the crossing matrix, outside CI (``doc/crossings.rst``).

In every macro bench the inputs change at the falling clock edge, half a cycle (2.5 ns at 200 MHz)
before and after the rising edge that samples them. The input registers were timed on their own with
``make input_timing`` (2026-12-26, schematic control block with the self-timed SAE and the access
timing as its own block, commit 11414e8, and the configuration as committed in 29a26c4). The
bench moves D0 and A0 towards the rising edge of CLK, rising and falling, until the register misses the
new value or its clock to output grows by 10%. Times are at the pins, from CLK at VDD/2, and a negative
setup means the input may arrive after CLK. Each figure is the worse of a rising and a falling input.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup, D0 (ns)
     - Setup, A0 (ns)
     - Hold, D0 (ns)
     - Hold, A0 (ns)
   * - tt
     - -0.17
     - 0.05
     - 0.24
     - 0.02
   * - ss_cold
     - -0.25
     - 0.09
     - 0.39
     - 0.05
   * - ff_hot
     - -0.12
     - 0.03
     - 0.17
     - 0.02
   * - sf_cold
     - -0.19
     - 0.07
     - 0.30
     - 0.04
   * - fs_hot
     - -0.21
     - 0.07
     - 0.28
     - 0.02

The data register is clocked through a clock gate, so D needs the longer hold. **Every input must be
stable from 0.3 ns before to 0.45 ns after the rising edge of CLK.** The model marks any input that
moves inside that window, and the controller's flow is timed against it. RE and WE were not measured
on their own, and the other D and A inputs share their drivers with D0 and A0 in the bench. Against
the run before the self-timed SAE (commit 190a42a), setup of A0 grew by up to 0.03 ns and hold of D0
fell by up to 0.03 ns, and every figure stays inside that window.

Model
-----

``model/semkeep.sv`` is a timed, real-number SystemVerilog model of the macro with the macro's ports
(VREF, VDD, VWL and VSS are reals). Each storage node follows the hold curve of the level last written
to it. A read moves RBL by the fall that a cell at that storage node gives the drawn column's bitline
capacitance in the time from RWL to SAE, a bit whose signal at SAE lies within 100 mV of VREF reads as
X, and Q moves after the latch's decision time at that signal. SAE ends at its own width from its
rise or, where the control ends it on CLK, a fixed time after CLK falls, whichever comes first. A bit
whose SAE pulse is shorter than the latch needs at its signal reads as X, and so does every bit of a
read whose SAE would come after its end. An input that moves inside its window, from 0.3 ns before to
0.45 ns after the rising edge, stores or reads X. The model counts every X in ``lost_bits`` and every
input-timing miss in ``timing_errors``.

The pulse the latch needs is shorter than its decision time, because the latch's outputs recover only
slowly through the small precharge devices after SAE falls and the hold latch finishes from them. With
the self-timed SAE, the model bench's control run gives SAE 1.01 ns wide at tt and 1.57 ns at ss,
85 C, and the pulse search finds that the extracted latch needs at most 0.44 ns and 0.71 ns there. At
the first control's SAE of 0.60 ns at ss, 85 C the model lost all 32 bits of its two reads, where the
transistors lost the stored 1s of theirs (``doc/failure_model_sae_pulse.rst``).

The parameters of one corner come in as a file. The ``model`` bench makes them at each corner from six
short block runs: the control and row decoder (CLK to RWL, RWL to SAE, SAE's width with CLK held high
for 10 ns, and a second read with CLK high for 4 ns that shows whether CLK falling ends SAE), one row of
cells on a row-decoder wordline driver (the bitline fall against storage node and time), the drawn
latch twice (decision time against signal, and the shortest SAE pulse that still reads at six signals,
found by halving the interval seven times), and two drawn columns (the bitline capacitance, and the
hold curves of a 1 and a 0 with WBL at the opposite level over 2 ms). It then reads the case of
``column_read`` in the model (in Icarus) and on the transistors at the same corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - RWL to Q, model (ns)
     - RWL to Q, transistors (ns)
     - Error (%)
     - CLK to Q, model (ns)
     - CLK to Q, transistors (ns)
   * - tt
     - 1.32
     - 1.30
     - 1.3
     - 2.17
     - 2.13
   * - ss_cold
     - 1.96
     - 1.96
     - 0.1
     - 3.34
     - 3.26
   * - ff_hot
     - 1.07
     - 1.05
     - 2.2
     - 1.69
     - 1.65
   * - sf_cold
     - 1.60
     - 1.59
     - 0.5
     - 2.70
     - 2.65
   * - fs_hot
     - 1.73
     - 1.72
     - 1.0
     - 2.82
     - 2.77
   * - ss, 85 C
     - 2.09
     - 2.07
     - 1.0
     - 3.44
     - 3.37

The model lost no bit at any corner or at ss, 85 C.

The specification asks for the model's read access within 15% of the transistors at every corner. The
transistor read is the extracted column in the whole macro. The files ``model/params/tt.txt`` and
``model/params/ff_hot.txt`` are the model bench's parameter files of those corners, written by ``make
model-params``, and the refresh controller's benches run with them.

.. figure:: read_access_corners.png
   :alt: Read access against corner for the extracted column, the middle of three extracted columns and the model

   Read access, RWL to Q, at each corner, from ``column_read`` (extracted column), ``neighbours``
   (extracted three columns) and the ``model`` bench (model), clean-clone CI run at 73b7328. The red
   line is the 3.5 ns limit and the dotted line the 2.5 ns stretch goal.

Retention
---------

The stored charge leaks away between writes. A stored 1 loses charge through the write device towards
a low write bitline (WBL), and a stored 0 gains charge through the read device's gate and, just after
the write, through the write device. The ``retention`` bench writes a 1 in one column and a 0 in
another, holds WBL of each at the opposite level, and reads row 0 every 20 us on one transient. Its
reads are timed by the access timing block and the row drivers of the macro, with no bench source on
SAE, PRE_N or a wordline. In CI it stops after seven reads (120 us) and prints that as a lower bound.
``make retention_long`` reads 90 times, to 1.78 ms, at ff_hot and 1.32 V. Retention is the hold time
at which the worse signal at SAE, RBL against VREF, falls to 100 mV. Every figure in the table is from
the extracted column at 85 C, the hot end of the range, where leakage is highest. Retention was not
simulated at lower temperatures.

.. list-table::
   :header-rows: 1

   * - Corner, VDD
     - Retention (us)
     - Signal after 20 us, stored 1 (mV)
     - Signal after 20 us, stored 0 (mV)
     - Run
   * - ff_hot, 1.32 V
     - 1609 (stored 0)
     - 492.9
     - 269.9
     - ``make retention_long``, commit 18fc339
   * - ff_hot, 1.08 V
     - at least 120
     - 419.0
     - 267.0
     - ``signoff sim``, commit 19f355b
   * - fs_hot, 1.08 V
     - at least 180
     - 416.4
     - 266.1
     - ``signoff sim`` with 10 reads, commit 104b6a5

At 1.08 V no read fell under 100 mV within the reads that were run, so those figures are lower bounds.
An earlier clean-clone CI run (0fcd6b0, with the first drawn latch and the read timed by bench
sources) read on to 1.48 ms at 1.08 V without a failure. At ff_hot and 1.32 V the stored 0 sets
retention. It starts about 0.2 V below ground after the write and rises through the read device's gate
current until the read device begins to conduct. With SAE and RWL from bench sources (SAE 0.8 ns after
RWL) the stored 0 crossed at 1313 us. The macro's own timing fires SAE 0.58 ns after RWL at ff_hot, so
a stored 0 whose read device has begun to conduct pulls RBL down for less time before the latch
decides, which is the likely reason for the later crossing. It was not examined further.

Two more benches read after 20 us. An all-ones word, read with fifteen fresh all-ones rows on RBL,
kept 481.0 mV of signal at ff_hot and 1.32 V, and 411.4 mV (ff_hot) and 408.1 mV (fs_hot) at 1.08 V
(``retention_ones``, ``signoff sim`` at 6d3ea2d, extracted column). Over 30 mismatch samples at
ff_hot, each drawing new cells, latch, drivers and access timing, the worse signal after 20 us had a
mean less 3 sigma of 268.0 mV (``column_hold``, ``signoff sim`` at 19f355b, extracted column). All
three read through the access timing block and row drivers, like ``retention``. Retention itself over 30 mismatch samples at ff_hot and 1.32 V was measured in a
separate run (``make retention_mismatch``, 2026-12-25, on the extracted column of commit 4cfee0f,
which later commits leave unchanged), with the read then timed by bench sources. It ran from 1190 us
to past 1480 us, with a mean less 3 sigma of 1105 us. It was not run again with the access timing
block, which would take about 13 CPU-hours. Samples that did not cross within 1.48 ms count as 1480 us, so the spread is understated on
the high side only.

The specification asks for at least 20 us of retention at 85 C, ff and 1.32 V, with WBL at the
opposite level, and at least 100 mV of signal after it (100 us as a stretch goal).

.. figure:: retention_ff_hot.png
   :alt: Signal at SAE against hold time at ff_hot, stored 1 and stored 0, at 1.32 V and 1.08 V

   Signal at SAE against hold time at ff_hot (85 C), a stored 1 and a stored 0 with WBL at the
   opposite level, at 1.32 V and 1.08 V, ``retention`` bench, extracted column, clean-clone CI run at
   73b7328, with the read then timed by bench sources. At 1.32 V the stored 0 crosses 100 mV at
   1313 us there, and at 1609 us with the access timing block. At 1.08 V no read fell under 100 mV by
   480 us, the last read there.

Refresh
-------

A read does not restore the storage node, so every row must be written again within the retention
time. The specification asks for 20 us at 85 C, and the refresh is planned against that figure, not
against the longer retention measured above. The macro has no refresh of its own. The controller
``rtl/semkeep_refresh.sv`` sits between the processor and the macro and refreshes one row every 80
clock cycles, a read followed by a write-back of the same word in the next cycle.

.. list-table::
   :header-rows: 1

   * - Clock
     - Every row refreshed within
   * - 100 MHz, the slowest allowed
     - 13.1 us (16 rows of 80 cycles, plus at most 34 cycles of postponement)
   * - 200 MHz
     - 6.6 us

A due refresh takes the first cycle in which the processor makes no request. If the processor keeps
the port busy for 32 cycles, ``ready`` goes low for the two refresh cycles. The interval counts clock
cycles, so a stopped clock stops the refresh. Before the clock stops, assert ``refresh_all`` and wait
until ``refresh_busy`` falls, and assert it again when the clock restarts. Each burst refreshes all
16 rows in 32 cycles. With a burst on each side, **the clock may stop (low) for at most 16 us**. At
100 MHz each burst takes 0.32 us, so a row is then at most 16.7 us old when it is refreshed again,
within the 20 us that it must hold. A reset aborts a burst, so request ``refresh_all`` again after a reset
if the data must be kept.

The controller's self-checking bench (``refresh_bench``) runs it around the model in Icarus with the tt
parameters. It covers refresh colliding with reads and writes, back-to-back refresh and access, 32
busy cycles forcing a stall, a 16 us clock stop between two bursts, and a reset in the middle of a
burst, and it checks every read against a reference memory and every row's refresh interval.
In the clean-clone CI run at 73b7328 it ran 6,231 cycles with 159 refreshes (5 of them forced) and
reported no failure, with the model parameters of the self-timed SAE. With the planted fault ``refresh_skip_row.patch``, a row counter that wraps after
row 14, it reports 7 failures.

A longer record runs outside CI (``make refresh_record``): 10 ms of random traffic at 100 MHz through
the controller, with the model at ff_hot's parameters (the leakiest corner) and a 16 us clock stop
between two bursts every millisecond. It made 12,904 refreshes (87 of them forced by a busy port) over
993,671 cycles, the longest gap between two refreshes of a row was 1,312 cycles (13.1 us), and the
model lost no bit. The run was made on commit 0fcd6b0, before the self-timed SAE and the model's
check of SAE's width, and it was not repeated since.

Power
-----

The ``power`` bench writes all sixteen rows with a pattern, reads four of them back to back at
200 MHz at tt (1.2 V, 2.5 V, 27 C), and averages the current of the macro's VDD and VWL over the reads. The input buffers and the Q loads have their own supply and
are not counted (extracted column).

.. list-table::
   :header-rows: 1

   * - Data read
     - Power (mW)
     - Energy per read (pJ)
   * - All-ones words
     - 1.032
     - 5.16
   * - Checkerboard
     - 0.921
     - 4.60

The specification allows 1.2 mW for continuous reads at 200 MHz. The power of writes, of idle cycles
and of a stopped clock was not measured.

Sense-latch offset
------------------

The ``offset`` bench loads the extracted latch with 25 fF on RBL and its share of the VREF network,
lowers RBL past VREF by 3 mV a cycle, and takes the offset as RBL less VREF at the cycle where the
decision changes. A positive offset means that the latch reads a 1 while RBL is still above VREF.
Every corner ran the same 30 fixed mismatch seeds (extracted latch). The latch has no trim. The
``offset_nominal`` bench takes the latch with no mismatch, sets RBL a fixed difference from VREF and
halves the interval between a difference that reads 1 and one that reads 0 until it is 0.16 mV wide,
one read a trial, and gives the middle of the last interval.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma (mV)
     - Mean (mV)
     - Least (mV)
     - Greatest (mV)
     - Nominal latch (mV)
   * - tt
     - 4.13
     - -0.74
     - -11.36
     - 6.90
     - -0.23
   * - ss_cold
     - 3.96
     - -0.23
     - -11.09
     - 7.25
     - -0.23
   * - ff_hot
     - 3.96
     - -0.80
     - -8.47
     - 6.77
     - -0.23
   * - sf_cold
     - 3.76
     - -0.38
     - -8.35
     - 6.81
     - -0.08
   * - fs_hot
     - 4.07
     - -0.79
     - -11.26
     - 6.85
     - -0.23
   * - ss, 85 C
     - 4.17
     - -0.45
     - -11.33
     - 7.22
     - -0.08

The specification allows a sigma of 10 mV, and the project holds the latch to 7.5 mV so that the upper
95% bound of a 30-sample sigma stays under 10 mV. Thirty samples give a rough sigma only. A 300-sample
run at ff_hot on the extracted latch (``make offset300``, 2026-12-25, with the deck's earlier 1 mV ramp
step and the latch drawn before the change below) gave 5.41 mV, with samples from -10.1 to 21.2 mV, so
the 30-sample figures above are on the low side of their spread.

The nominal latch trips within 0.25 mV of zero at every corner, against a project row of 1 mV either
side. The first drawn latch tripped at +1.6 to +3.0 mV, from wiring that loaded its two sides
differently. Its layout now mirrors each matched node's wiring (``doc/failure_latch_asymmetry.rst``).

These figures come from benches that load RBL and VREF alike, each behind about 16 kOhm and its own
25 fF MIM. In the macro RBL floats on its column while VREF sits on the shared reservoir, so the input
pair's kickback pulls RBL further than VREF as SAE rises, and a stored 0 needs part of its signal at
SAE to read. In the read window bench a 0 about 270 mV above the nominal VREF at SAE read only while
VREF stayed within 180 to 200 mV above nominal (``read_window`` at b28bc02, extracted column), so the
latch in the macro needed some tens of millivolts. The read window gives the usable VREF range.

.. figure:: offset_histogram.png
   :alt: Histogram of the sense-latch offset of 30 samples at each of the five corners

   Sense-latch input offset of 30 mismatch samples at each of the five corners, stacked, ``offset``
   bench, extracted latch, clean-clone CI run at 73b7328. Sigma is 3.76 mV (sf_cold) to 4.13 mV (tt).

Refresh controller
------------------

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - input
     - Clock of controller and macro, and a synchronous reset, active low.
   * - req, we, addr[3:0], wdata[15:0]
     - input
     - Processor request, taken at a rising edge while ``ready`` is high.
   * - ready
     - output
     - Low while a refresh or a burst holds the port.
   * - rdata[15:0], rvalid
     - output
     - Read data, two edges after the request was taken. ``rdata`` is cleared by reset and loads only
       after a completed read, because the macro's Q is unknown until its first read.
   * - refresh_all, refresh_busy
     - input, output
     - Burst request, and high until the burst's last write-back has been taken.
   * - mem_re, mem_we, mem_a[3:0], mem_d[15:0], mem_q[15:0]
     - output, input
     - The macro's RE, WE, A, D and Q. ``mem_d`` passes ``mem_q`` through a multiplexer during a
       write-back.

The controller went through the stock OpenROAD flow on the ihp-sg13g2 platform (``flow/run_flow.sh``),
timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with a 5% derate, a 5 ns clock,
Q arriving 3.7 ns after the edge and the macro's inputs needed from 0.3 ns before to 0.45 ns after it.
The Q delay is the slowest clock to Q that ``column_read`` and ``neighbours`` measure (3.43 ns, at ss,
85 C) with 0.27 ns to spare, and ``flow/sdc_check.py`` checks after every sign-off run that at least
0.1 ns is left. One column over 30 mismatch samples reached 3.46 ns there (``make
read_access_mismatch``), inside the same delay. In the clean-clone CI run at 73b7328 the routed
controller had 559 cells (68 flip-flops and 148 timing-repair buffers, 8,384 um2) on a core of
16,780 um2, no routing violation, and these worst slacks:

.. list-table::
   :header-rows: 1

   * - Library corner
     - Setup slack (ns)
     - Hold slack (ns)
   * - slow
     - 0.527
     - 0.238
   * - fast
     - 0.809
     - 0.093

The tightest setup path runs from ``mem_q`` through the write-back multiplexer to ``mem_d``.

Area and layout
---------------

The column is drawn from the kit's devices by a klayout.db script. Its sizes below are measured on the
layout of the CI run at 73b7328, where three abutting columns passed DRC with no violation and LVS
with 246 devices and 43 ports matched.

.. list-table::
   :header-rows: 1

   * - Item
     - Width (um)
     - Height (um)
     - Area (um2)
   * - Cell
     - 4.00
     - 3.04
     - 12.16
   * - Sense latch
     - 4.00
     - 47.11
     - 188.4
   * - Column (16 cells, precharge, write driver, latch)
     - 4.00
     - 104.85
     - 419.4
   * - Three abutting columns
     - 12.00
     - 104.85
     - 1258.2

The latch sets the 4 um column pitch, and the 1.6 um MIM's Metal5 plate sets the 3.04 um row pitch.
The control, the row decoder and the VREF reservoir are not drawn yet, so the macro's area is not
known. At the drawn pitch, sixteen columns alone take 64.0 um by 104.85 um (6710 um2).

.. figure:: layout_column_x3.png
   :alt: Three abutting drawn columns turned on their side

   Three abutting drawn columns, latch at the left and write driver at the right. The picture was
   drawn from the layout of commit 02d6569, the last change to the layout scripts before 73b7328.
