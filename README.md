# Semkeep

Semkeep is a 256-bit eDRAM macro (16 words of 16 bits) built from two-transistor gain cells on IHP SG13G2.
It is meant for the scratchpad of a small processor or accelerator. A word is read in one clock cycle at
200 MHz, and a cell holds its data for at least 20 us between refreshes at 85 C. Semkeep64 is its
64-row bank: 64 words of 16 bits (1 kbit) in the same cell, also read and written in one cycle at
200 MHz, whose sense latches are fired by a replica bitline instead of a chain of gates from the clock.

Each cell stores its bit on a small MIM capacitor at the gate of a low-voltage read transistor. A
thick-oxide write transistor, driven from a 2.5 V write wordline, charges that node to the full core
supply. A read pulls the selected read wordline to ground, and a stored 1 then discharges the precharged
read bitline, which a StrongARM latch compares against a reference from the bench.

Every read-path device was sized from gm/ID tables that `sizing/gmid.py` sweeps from the kit's models at
each corner. Square-law estimates are tens of percent wrong at 130 nm, so the tables, not the square law,
set the read current, the retention and the latch offset.

```
           CLK RE WE A[3:0] D[15:0]                        VREF (bench, 1 kOhm)
              |                                               |
     +--------v--------+   AQ, AQ_N, RDEN, WREN    +----------v--------------------------+
     | semkeep_ctrl    |-------------------------->| semkeep_rowdec                      |
     | 23 kit flops,   |                           | predecode, 16 x (NAND3 -> RWL)      |
     | semkeep_timing  |                           | 16 x (NAND3 -> level shifter -> WWL)|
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
```

Semkeep64 keeps the cell, the drawn latch and the row driver, and adds a three-group decoder and the
replica:

```
         CLK RE WE A[5:0] D[15:0]                            VREF (bench, 1 kOhm)
            |                                                   |
   +--------v--------+  AQ, AQ_N, RDEN, WREN     +--------------v-------------------------+
   | semkeep64_ctrl  |-------------------------->| semkeep64_rowdec                       |
   | 24 kit flops,   |                           | 2 x 2-to-4 predecode, 135 fF lines     |
   | semkeep64_timing|<-- DET --+                | A5:A4 gated by RDEN and WREN           |
   +--+-----+-----+--+          |                | 64 x semkeep_wordline                  |
PRE_N |  SAE|  DQ | RDENR       |                +----+-----------------------+-----------+
      |     |     |  |          |            RWL[63:0] (active low)    WWL[63:0] (0 / VWL)
      |     |     |  v          |                     v                       v
      |     |     | +-----------+-----------+  +----------------------------------------------+
      |     |     | | semkeep64_replica     |  | 16 x semkeep64_column: 64 cells on RBL, WBL, |
      |     |     | | copy of the A5:A4 gate|  |   3 um precharge, write driver for 80 fF     |
      |     |     | | RWLR at 4/16 of a row |  | 16 x semkeep_sense beside them (drawn)       |
      |     |     | | 4 cells at 0.85 VDD   |  +-----------------------------------+----------+
      |     |     | | RBLR, detector -> DET |  VREF reservoir: 28.5 um x 28.5 um MIM   Q[15:0]
      +-----+-----+-+-----------------------+
```

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit 73b7328 (2026-12-26; reports
in `build/signoff/semkeep/` and `build/signoff/semkeep_column/`), unless a row names another run. Later
commits change no circuit or layout; the benches of one or two drawn columns now read through the access
timing block, and their rows name their own runs. In that run `signoff/semkeep_column.toml` ended `SIGNOFF
PASS`, and `signoff/semkeep.toml` met every row of the 16-row macro, at the five corners and at ss,
1.08 V, 85 C; it failed only because the pending list named the 64-row bank's two stretch rows, which
gate nothing and may not stand there, and they were taken off. A clean-clone run of 153243f, which
has that fix, ended `SIGNOFF OPEN` on `signoff/semkeep.toml` with only the bank's rows open and
`SIGNOFF PASS` on `signoff/semkeep_column.toml`, in 54 min 49 s and 293.8 CPU-minutes. **Extracted** means the drawn column
(sixteen cells, precharge, write driver and sense latch) and the drawn latch were extracted with their
wiring capacitance and simulated in place of their schematics; the control, the row decoder and the kit
cells stay schematics in every bench, which is why signoff's own tables say "on the schematic".
**Schematic** rows have no drawn block in them. "ss, 85 C" is the slow process at 1.08 V, 2.4 V and
85 C, a point inside the specified ranges that the locked corners do not reach. `signoff/pending`
lists every row that is not met or not built: the 64-row bank, and read access over mismatch, which
runs outside CI.

The latest clean-clone run, of 35f2279 (2026-12-26, empty HOME, nothing else on the machine), ended
`SIGNOFF OPEN` on `signoff/semkeep.toml` with only the bank's rows open and `SIGNOFF PASS` on
`signoff/semkeep_column.toml`, in 56 min 10 s on 8 cores and 341.6 CPU-minutes, over CI's aims of 30
minutes and 200 CPU-minutes. It met every row of the 16-row macro, and its figures for the changed
benches are the ones their rows name. The pattern bench's six runs are about half of the CPU (161 minutes of ngspice time), and
`doc/bench_cost.rst` gives each bench's transistors, timepoints and iterations and why the whole-macro
runs cost what they do.

| Row | Limit | Figure | Bench, corners | View |
|---|---|---|---|---|
| Checkerboard and inverse at 200 MHz | 512 bits | 512 bits at each of the five corners and at ss, 85 C | pattern | extracted column |
| Sixteen different words, ascending then descending | 0 wrong | 0 wrong bits | address, tt | extracted column |
| Read access, RWL to Q | at most 3.5 ns | 1.30 ns at tt; 1.05 ns (ff_hot) to 1.96 ns (ss_cold); 2.07 ns at ss, 85 C | column_read | extracted column |
| Read access, middle of three drawn columns, neighbours reading opposite data | at most 3.5 ns | 1.31 ns at tt; 1.06 ns (ff_hot) to 2.01 ns (ss_cold); 2.14 ns at ss, 85 C | neighbours (semkeep_column.toml) | extracted three columns |
| Clock to Q | at most 3.6 ns, 0.1 ns inside the refresh controller's constraints | 2.13 ns at tt; 1.65 ns (ff_hot) to 3.26 ns (ss_cold); 3.37 ns at ss, 85 C; 3.43 ns on the middle of three columns at ss, 85 C | column_read, neighbours | extracted column |
| SAE falling after the last Q edge (SAE width less the decision) | at least 0.2 ns | 0.39 ns (ff_hot) to 0.49 ns (fs_hot); 0.53 ns at ss, 85 C | column_read | extracted column |
| Read bitlines from VDD as precharge ends, read after a read | at most 10 mV | 2.2 to 2.9 mV; 2.6 mV at ss, 85 C | column_read | extracted column |
| PRE_N turning the precharge on after SAE falls | at least 0 ns | 0.20 ns (sf_cold) to 0.68 ns (ff_hot); 0.26 ns at ss, 85 C | column_read | extracted column |
| Retention at 85 C, ff, 1.32 V, WBL opposite | at least 20 us | at least 120 us in CI, where the bench stops after seven reads; 1609 us, the stored 0 crossing 100 mV, in 90 reads (`make retention_long` at 18fc339) | retention, ff_hot | extracted column |
| Signal at SAE after 20 us | at least 100 mV | 269.9 mV (the 0 side; the 1 side 492.9 mV), `signoff sim` at 19f355b | retention, ff_hot | extracted column |
| Retention at 85 C and 1.08 V | at least 20 us | at least 120 us at ff_hot and fs_hot, the bench's last read (the bench-timed run at 0fcd6b0 read on to 1480 us without a failure) | retention, 1.08 V | extracted column |
| Signal at SAE after 20 us at 1.08 V | at least 100 mV | 267.0 mV (ff_hot, `signoff sim` at 19f355b), 266.1 mV (fs_hot, at 104b6a5) | retention, 1.08 V | extracted column |
| Signal after 20 us, all-ones word among all-ones rows | at least 100 mV | 481.0 mV (ff_hot, 1.32 V); 411.4 mV (ff_hot) and 408.1 mV (fs_hot) at 1.08 V, `signoff sim` at 6d3ea2d | retention_ones | extracted column |
| Signal after 20 us, 3 sigma over 30 mismatch samples | at least 100 mV | 268.0 mV (mean less 3 sigma), `signoff sim` at 19f355b | column_hold, ff_hot | extracted column |
| Read window, VREF below nominal that still reads | at least 100 mV | 240 mV (fs_hot) to 310 mV (tt); 300 mV at ss, 85 C; `signoff sim` at b28bc02 | read_window | extracted column |
| Read window, VREF above nominal that still reads | at least 100 mV | 180 mV (ff_hot) to 200 mV (ss_cold, sf_cold); 200 mV at ss, 85 C; `signoff sim` at b28bc02 | read_window | extracted column |
| Q held through a second read of the same word, largest move | at most 10% of VDD | 0.014% (ss_cold) to 0.040% (tt); 0.018% at ss, 85 C; `signoff sim` at 245954a | column_cycles | extracted column |
| Row written twice in a row with opposite data, then read | 0 wrong bits | 0 at every corner and at ss, 85 C, at least 264.5 mV of signal (fs_hot); `signoff sim` at 245954a | column_cycles | extracted column |
| Sense-latch offset sigma, 30 samples | at most 10 mV, and 7.5 mV as a project row | 3.76 to 4.13 mV over the corners (tt highest); 4.17 mV at ss, 85 C | offset | extracted latch |
| Sense-latch offset with no mismatch, resolved to 0.16 mV | within 1 mV of zero | -0.23 to -0.08 mV at every corner and at ss, 85 C (bench with equal networks on RBL and VREF) | offset_nominal | extracted latch |
| Power, continuous reads at 200 MHz, worse of checkerboard and all-ones | at most 1.2 mW | 1.032 mW on all-ones words (0.921 mW on checkerboard), 5.16 pJ a read | power, tt | extracted column |
| Read current, SN floating after a real write | at least 20 uA | 54.5 uA (sf_cold) to 160.5 uA (ff_hot) | cell_read | schematic |
| Deselected WWL, highest | at most 0.1 V | 0.019 V (ff_hot); 0.012 V at ss, 85 C | pattern | extracted column |
| Deselected RWL, largest dip | at most 100 mV | 44.6 mV (ff_hot); 23.9 mV at ss, 85 C | pattern | extracted column |
| Written row's WWL at the next clock edge | within 0.1 V of ground | under 0.4 mV either side, every corner and ss, 85 C | rowdec | schematic |
| Write hold, WWL under the write device's threshold before WBL moves | at least 0 ns | 1.86 ns (fs_hot) to 2.02 ns (ff_hot); 1.72 ns at ss, 85 C | rowdec | schematic |
| Signal lost to 4,000 deselected-WWL glitches | at most 10 mV | 1.44 mV (ff_hot), 0.59 mV (fs_hot) | wwl_disturb | schematic |
| Model read access against the transistors | at most 15% | 0.1% (ss_cold) to 2.2% (ff_hot); 1.0% at ss, 85 C | model | model against extracted column |
| The model's own read access, RWL to Q | at most 3.5 ns | 1.32 ns at tt; 1.07 ns (ff_hot) to 1.96 ns (ss_cold) | model | model |
| Bits the model loses in the same reads | none | 0 at ss_cold and at ss, 85 C (and every read timed at every corner) | model | model |
| Refresh controller self-checking bench and reset test | 0 failures | 0 failures (6,231 cycles, 159 refreshes) | refresh_bench | RTL around the model |
| Refresh controller setup and hold slack, slow and fast, 5% derate, Q taken at 3.7 ns | at least 0 ns | setup 0.527 ns (slow), hold 0.093 ns (fast); 0.809 and 0.238 ns at the other corner | refresh_flow | routed with the stock OpenROAD flow |
| Refresh controller routing violations | 0 | 0 | refresh_flow | routed |

A read times itself. The control's sense chain closes the read wordline and clocks a kit flop that
raises SAE, and two delay cells from the flop clear it, so SAE's width no longer depends on when CLK
falls, and at the slow corners it runs into the clock's low phase. The precharge stays off until SAE
has fallen and then runs until the next read. The first control ended SAE when CLK fell, and at ss,
85 C it lost its reads (`doc/failure_sae_clock_phase.rst`). `column_read` was run outside CI at all
twenty combinations of process corner, 0 and 85 C, and 1.08 and 1.32 V, and read correctly at all of
them, slowest at ss, 85 C (`doc/crossings.rst`, `make crossing_matrix`).

The benches of one or two drawn columns (`retention`, `retention_ones`, `column_hold`, `read_window` and
`column_cycles`) read with the macro's own access timing. The clock buffers, command registers, read and
write enables, sense chain, SAE flop and precharge gate are one block, `cells/semkeep_timing.sp`, which
the control instances and these benches instance with the row driver of each row they use. The bench
drives only CLK, RE, WE, the predecoded lines, the data and VREF, each through a kit buffer, so no deck
that prints a signal at SAE, a read window, a retention or an access has a bench source on SAE, PRE_N
or a wordline. Each prints RWL to SAE: 0.58 ns at ff_hot and 1.32 V, 0.74 ns at 1.08 V, 0.88 ns at
fs_hot and 1.08 V, and about 1.0 ns at ss, 85 C, against the 0.8 ns that bench sources used to give at
every corner. The figures of these rows above come from `signoff sim` runs of those decks, named in
each row. What each bench costs, and why the whole-macro benches cost what they do, is in
`doc/bench_cost.rst`.

Over 30 mismatch samples of cells, latch, precharge, control and decoder, read access ran from 1.94 to
2.06 ns at ss_cold and from 2.09 to 2.18 ns at ss, 85 C, and clock to Q reached 3.35 and 3.46 ns.
These come from `column_access`, one extracted drawn column behind the schematic control and row
decoder, at commit 301c67c (`make read_access_mismatch`, 2026-12-26), which costs 75 CPU-minutes and
so runs outside CI.

The retention bench reads row 0 of two columns every 20 us on one transient, through the access timing
block and the row drivers, and `benches/pick/retention_pick.py` interpolates the hold at which the worse side
falls to 100 mV. Each read now costs about 20 s of a loaded machine, so in CI the bench stops after
seven reads (120 us) at every supply and prints that as a lower bound (`retention_lower_bound = 1`),
six times the specification's 20 us. `make retention_long` reads 90 times, to 1.78 ms, at ff_hot and
1.32 V. There the stored 0 crossed 100 mV at 1609 us (commit 18fc339, 2026-12-26): it starts about
0.2 V below ground after the write and rises through MR's gate current (see
`doc/stored_zero_budget.rst`). With SAE and RWL from bench sources the same bench crossed at 1313 us.
SAE now fires 0.58 ns after RWL instead of 0.8 ns and the row driver leaves RWL a little higher, so a
stored 0 whose read device has begun to conduct pulls RBL down less before the latch decides, which
is the likely reason; it was not examined further. On the schematic the bench-timed read crossed at
715 us; the drawn storage node carries about 2.4 fF of wiring more, which roughly doubles the time.
At 1.08 V no read fell under 100 mV by 1.48 ms in the bench-timed clean-clone run at 0fcd6b0.

The sense-latch offset fell from 9.38 mV (schematic, ff_hot, 30 samples) to about 4 mV on the extracted
latch with the same sample seeds. Two differences may explain it, and we have tested neither: the
extraction splits each 2-finger device into two devices with their own mismatch draws, and it adds 5 to
8 fF on the latch's inner nodes, which slows the regeneration and may give the input pair more gain over
the cross-coupled devices. A 300-sample run of the schematic at ff_hot (`make offset300` before the
layout key, 2026-12-25) gave 7.78 mV, and the same run on the first drawn latch gave 5.41 mV (samples
from -10.1 to 21.2 mV; the deck then stepped 1 mV a cycle, now 3 mV), so the 30-sample CI figure of the
extracted latch is on the low side of its spread. That first drawn latch also tripped 1.6 to 3.0 mV
above zero with no mismatch, from wiring that loaded its two sides differently; its layout now mirrors
them (`doc/failure_latch_asymmetry.rst`).

Over 30 mismatch samples at ff_hot and 1.32 V (`make retention_mismatch`, 2026-12-25, on the extracted
column of commit 4cfee0f, before the latch was redrawn), the retention ran from 1190 us to past
1480 us, with a sigma of 81 us; the mean less 3 sigma is 1105 us. Some samples never crossed within the
bench's 1.48 ms, so their figure is the last hold and the spread is understated on the high side only.
That run read with SAE and the wordlines from bench sources, and it was not run again with the access
timing block, which would take about 13 CPU-hours.

The model (`model/semkeep.sv`) takes its parameters at each corner from six block runs that the `model`
bench makes itself, and reads the same two words as `column_read` in Icarus. Its read access is within
2.2% of the transistors at every corner and at ss, 85 C. The model reads X for a bit whose SAE pulse is
shorter than the drawn latch needs at its signal, which its block runs measure
(`doc/failure_model_sae_pulse.rst`), so the first control's short SAE at ss, 85 C lost every bit in the
model as it lost reads on the transistors. The refresh controller (`rtl/semkeep_refresh.sv`)
refreshes a row every 80 cycles, which keeps every row within 13.1 us at the slowest clock the datasheet
allows (100 MHz), and its `refresh_all` burst lets the clock stop for up to 16 us. Its constraints take
the macro's Q 3.7 ns after the clock, and `flow/sdc_check.py` checks after each sign-off run that this
is at least 0.1 ns past the slowest clock to Q measured. A 10 ms record of traffic through the
controller with the model at ff_hot (`make refresh_record`, commit 0fcd6b0, before the SAE timing
changed) lost no bit. The datasheet, `doc/datasheet.rst`, gives every figure with its run and view.

Less common cases are in `doc/`: the crossings of the supply and temperature ranges (`crossings.rst`),
the stored-0 budget, the cell area, and a note for each design failure.

### Semkeep64

The bank's figures come from `signoff sim` runs of its benches on 2026-12-26, on the blocks of commit
66499ce (later commits change only comments in them), unless a row names another run.
Every bank bench simulates the bank's blocks as schematics with the drawn latch, `semkeep_sense`,
extracted in place of its schematic; the bank's column is not drawn yet, so its rows that name the
extracted column (read access, retention) are met on the schematic, and the drawn column stays pending.
"ss, 85 C" is again the slow process at 1.08 V and 85 C.

| Row | Limit | Figure | Bench, corners | View |
|---|---|---|---|---|
| Checkerboard and inverse on rows 0, 21, 42 and 63 at 200 MHz, the other 60 rows holding checkerboard | 128 bits | 128 bits at each of the five corners and at ss, 85 C | bank_pattern | schematic, extracted latch |
| Checkerboard and inverse on all 64 rows at tt, outside CI | no wrong bit | 2048 bits correct, 0 wrong, in four runs of 16 rows (`make bank_checkerboard` at f6bf4f1, about an hour of one core each) | bank_checkerboard_0 to 3, tt | schematic, extracted latch |
| Read access, RWL to Q | at most 3.5 ns, 2.5 ns stretch | 1.17 ns at tt; 0.81 ns (ff_hot) to 1.98 ns (ss_cold); 1.91 ns at ss, 85 C | bank_column_read (trimmed bank) | schematic, extracted latch |
| Clock to Q | at most 3.4 ns | 2.01 ns at tt; 1.42 ns (ff_hot) to 3.34 ns (ss_cold); 3.25 ns at ss, 85 C | bank_column_read | schematic, extracted latch |
| RWL to SAE, set by the replica (16-row macro's sense chain beside it) | printed | 0.55 (0.68) ns at tt, 0.97 (0.92) ns at ss_cold, 0.33 (0.58) ns at ff_hot, 0.75 (0.77) ns at sf_cold, 0.62 (0.89) ns at fs_hot, 0.86 (1.02) ns at ss, 85 C | bank_column_read, column_read | schematic, extracted latch |
| Signal at SAE, stored 1 and stored 0 | at least 100 mV each side | 1s 240 mV (sf_cold) to 344 mV (tt), 256 mV at ss, 85 C; 0s 266 mV (ss, 85 C) to 285 mV (ff_hot) | bank_column_read | schematic, extracted latch |
| SAE width less the latch and hold latch's decision | at least 0.2 ns | 0.225 ns (ss_cold) to 0.323 ns (fs_hot); 0.316 ns at ss, 85 C | bank_column_read | schematic, extracted latch |
| RBL from VDD as the next read enable ends the precharge | at most 10 mV | 3.2 to 4.3 mV | bank_column_read | schematic, extracted latch |
| A word of 1s at the replica's level, and a word of 0s, among 63 rows of 1s at VDD | 0 wrong bits | 0 wrong at ff_hot, with 186 mV on the 1s and 283 mV on the 0s at SAE; the other corners run in CI | bank_ones (whole bank) | schematic, extracted latch |
| Deselected RWL dip, deselected WWL | at most 100 mV, 0.1 V | 3.7 to 8.1 mV, 4.9 to 12.1 mV over the corners run | bank_pattern | schematic, extracted latch |
| Retention at ff_hot, 1.32 V, WBL opposite | at least 20 us, 100 us stretch | at least 200 us, the bench's fixed hold (no read failed) | bank_retention | schematic column, extracted latch |
| Signal at SAE after 20 us | at least 100 mV | 288.5 mV (the 0 side; the 1 side 306.5 mV), RWL to SAE 0.32 ns | bank_retention, ff_hot | schematic column, extracted latch |
| Read window on Q, a 1 at the replica's level and a 0, VREF moved from nominal | at least 100 mV each side | both read at 100 mV below and above at the five corners and at ss, 85 C; searched to the edges, 225 mV below and 275 mV above at ff_hot, 225 and 250 mV at ss, 85 C | bank_window (trimmed bank, whole VREF network and sixteen latches) | schematic, extracted latch |
| A word of 1s at the replica's level among 63 rows of 1s, at the slow corners | 0 wrong bits | 0 wrong at ss_cold, sf_cold and ss, 85 C; the 1s had 71 to 98 mV at SAE and finished while the latch decided | bank_ones (whole bank) | schematic, extracted latch |
| Enables behind the predecoded address | at least two gate delays | missed on a read after a read: 1.40 (fs_hot) to 1.98 (ss_cold) gate delays, 2.27 at ss, 85 C; over 2 for every write and every read after a write (pending) | bank_rowdec | schematic |
| Deselected RWL and WWL in the decoder bench | at most 100 mV, 0.1 V | under 1 mV and under 3 mV at every corner | bank_rowdec | schematic |
| Power, continuous reads at 200 MHz, worse of all-ones and checkerboard | at most 1.2 mW | 1.322 mW in the clean-clone CI run of 1114385 (8x predecode inverters); before them 1.309 mW on checkerboard, 1.294 mW on all-ones (6.55 pJ a read: latches 2.55, control 1.69, decoder and wordlines 1.03, replica 0.97, bitlines 0.30), on the blocks of e6b44be; not met (pending). The first cut, whose replica wordline ended with RDEN, drew 1.247 mW with 0.47 pJ in the replica | bank_power, tt | schematic, extracted latch |
| Sense-latch offset sigma with the bank's 78 fF bitline, 30 samples | at most 10 mV | 4.66 mV at ff_hot, 4.44 mV at ss, 85 C (at 9239791); the other corners run in CI | bank_offset | extracted latch |

The bank's model, its 64-row refresh controller and its drawn column are not built, so their rows stay
in `signoff/pending`.

### Replica timing

In the 16-row macro a chain of gates from the clock decides when the latch fires. That chain follows
logic delay, while the signal on the bitline follows the cell's read current, and with a bitline three
times longer the two part ways across the corners. The bank times the latch with a copy of a cell
instead.

The replica bitline RBLR is drawn like a data bitline: 64 cell positions, the same wire, the same
precharge device and the same latch input. Four of its positions are replica cells whose storage node
is held by a divider at 0.85 VDD, which stands for the weakest stored 1. Their source is a replica read
wordline, RWLR, driven by a row driver scaled to 4/16 of a data row's through a copy of the data rows'
third-group enable gate with the same line load, so RWLR falls when a data RWL does and is lifted by
four cells as a data RWL is by sixteen. When a read starts, RBLR falls four times faster than a data
bitline with a cell of the same strength. A detector, an inverter with a wide PMOS and a narrow, long
NMOS, raises DET once RBLR has fallen by about half of VDD. By then a data bitline with a 1 at the
replica's level has fallen by about an eighth of VDD, and it goes on falling while DET ends the data
rows' read enable and raises SAE, which a gate chain started from DET ends
about 1.3 ns later at ss, 85 C, whatever CLK does. RBLR is precharged with the data bitlines once SAE
has fallen and CLK is low, which drops DET and clears the chain.

Because the replica cells are the data cells' devices at the same process, supply and temperature,
RWL to SAE follows the read current: 0.33 ns at ff_hot and 0.97 ns at ss_cold, against the 16-row
chain's 0.58 and 0.92 ns. The picture below shows one read of a word whose 1s sit at the replica's level
(`make bank_replica_plot`, trimmed bank, 2026-12-26 on the blocks of 66499ce): RBLR, the bitline of such a
1, the bitline of a 0, VREF and SAE, at the slowest and the fastest corner.

![RBLR, a replica-level 1's RBL, a 0's RBL, VREF and SAE at ss_cold and ff_hot](doc/bank_replica_timing.png)

### Area

| Item | Width | Height | Area |
|---|---|---|---|
| Cell | 4.00 um | 3.04 um | 12.16 um2 |
| Column (16 cells, precharge, write driver, latch) | 4.00 um | 104.85 um | 419.4 um2 |
| Three abutting columns | 12.00 um | 104.85 um | 1258.2 um2 |
| Kit 6T SRAM bitcell, for comparison | 1.76 um | 1.99 um | 3.50 um2 |

The cell is 3.5 times the kit's 6T bitcell. The latch sets the 4 um column pitch and the MIM's Metal5
plate the 3.04 um row pitch; `doc/cell_area.rst` weighs a smaller MIM.

![Three drawn columns, latch at the left, write driver at the right](doc/layout_column_x3.png)

![Two cells: WWL, the VSS shield and RWL on Metal3, WBL and RBL on Metal2](doc/layout_cells.png)

## Use

| Command | What it does |
|---|---|
| `make` | runs the pattern bench on the whole macro at tt and prints its table |
| `make sim BENCH=column_read CORNER=ff_hot` | any bench at any corner |
| `make layout` | draws the column, its latch and three abutting columns into `build/layout/` |
| `make rules` | our own LU.b and wide-line spacing checks on the drawn GDS |
| `make generate` | rewrites the generated files (sizing tables, macro netlist, decks) |
| `make plots` | redraws the layout pictures in `doc/` |
| `make test` | rebuilds the generated files and the layout under `build/`, runs pytest and our rule checks, then `signoff run` on every configuration in `signoff/` at once, then checks the refresh controller's Q delay against the slowest clock to Q of that run |
| `make crossings` | each block's shortest bench at eight crossings of the ranges, outside CI (`doc/crossings.rst`) |
| `make crossing_matrix` | `column_read` at the twenty corners of process, temperature and supply, outside CI (`doc/crossings.rst`) |
| `make read_access_mismatch` | read access of one drawn column over 30 mismatch samples at ss_cold and at ss, 85 C, outside CI |
| `make offset300`, `make retention_mismatch` | 300 offset samples, and the 3-sigma cell's retention over 30 samples, at ff_hot, outside CI |
| `make refresh_record` | 10 ms of traffic through the refresh controller with the model at ff_hot, outside CI |
| `make refresh_flow` | the stock OpenROAD flow on the refresh controller, and its slack and violation figures |
| `make model-params` | rewrites `model/params/tt.txt` and `ff_hot.txt` from the model bench's block runs |
| `make datasheet-plots` | redraws the datasheet's plots from the run folders of a whole sign-off run |
| `make input_timing` | setup and hold of the input registers at the five corners, outside CI |
| `make retention_long` | the retention bench at ff_hot and 1.32 V with 75 reads, past the crossing, outside CI |
| `make trim_compare` | `column_read` on the whole and on the trimmed macro at tt and at ss, 85 C, compared |

`make test` is what CI runs, through `.ci/run`, which also prints the wall time, the CPU time and, for
each bench, its transistors, timepoints, iterations and ngspice time (`benches/pick/run_profile.py`,
`doc/bench_cost.rst`).

The project needs these tools, all present on the machine image: ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT`, Icarus Verilog 13 (the model and the controller's bench), Yosys and OpenROAD with the
OpenROAD flow scripts in `$FLOW_HOME` (the controller's flow), Python 3.11 with numpy, pytest and the
klayout module (installed from PyPI by `.ci/run`), and `signoff`. The datasheet's plots also need
matplotlib from PyPI; CI does not draw them. `signoff` is the project's sign-off command. Its last line is its verdict, and only `SIGNOFF
PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list. There are two
configurations: `signoff/semkeep.toml` (kind models) holds every row of the macro, and
`signoff/semkeep_column.toml` (kind analog) brings DRC, LVS and extraction of three abutting drawn columns
and holds the read access of the middle one.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one block a file in SPICE; `semkeep_macro.sp` and the trimmed `semkeep_macro_trim.sp` are written by `make_macro.py` |
| `layout/` | the klayout.db script that draws the column from the kit's PCells, the latch's layout, our rule checks and the picture script |
| `benches/` | ngspice decks of the macro and the column; the macro decks and `neighbours.sp` are written by `make_decks.py`, and `crossings/`, `mismatch/`, `input_timing/` and `trim_compare/` hold the configurations of runs outside CI |
| `benches/pick/` | the scripts that pick each bench's figures from its log, and the run profile |
| `sizing/` | the gm/ID script and its tables, generated and rebuilt in CI |
| `signoff/` | the configurations, the locked limits copied unchanged, and the pending list |
| `model/` | the timed real-number SystemVerilog model, its parameter files of tt and ff_hot, and the model bench with its block decks and Icarus testbench |
| `rtl/` | the refresh controller in SystemVerilog, its self-checking testbench and the script that runs it |
| `flow/` | the OpenROAD flow script, its configuration and constraints |
| `tests/` | pytest for the sizing script, the pick scripts (access, SAE margin, precharge, offset bisection, power, retention, window), the deck generator's schedule check, the model bench, the flow reader, the SDC check, the controller's bench reader, the plot readers and the rule checks; `cases/` holds our own test inputs, `faults/` the planted faults |
| `doc/` | the datasheet, the design review table, the crossings, budgets and notes on design failures |
