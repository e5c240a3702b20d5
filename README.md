# Semkeep

Semkeep is a 256-bit eDRAM macro (16 words of 16 bits) built from two-transistor gain cells on IHP SG13G2.
It is meant for the scratchpad of a small processor or accelerator. A word is read in one clock cycle at
200 MHz, and a cell holds its data for at least 20 us between refreshes at 85 C.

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
```

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit 4645754 (2026-12-26, 20 min 52 s on
8 cores, 102.1 CPU-minutes; reports in `build/signoff/semkeep/` and `build/signoff/semkeep_column/`), unless
a row names another run. Both configurations end `SIGNOFF PASS`, and no row of the specification is unmet.
One project item stays on `signoff/pending`: read access over 30 mismatch samples at ss_cold, which
costs about 30 CPU-minutes and does not fit in CI. **Extracted** means the drawn column (sixteen cells, precharge, write driver
and sense latch) and the drawn latch were extracted with their wiring capacitance and simulated in place of
their schematics; the control, the row decoder and the kit cells stay schematics in every bench, which is
why signoff's own tables say "on the schematic". **Schematic** rows have no drawn block in them.
`signoff/pending` lists every row that is not met or not built.

| Row | Limit | Figure | Bench, corners | View |
|---|---|---|---|---|
| Checkerboard and inverse at 200 MHz | 512 bits | 512 bits at each of the five corners | pattern | extracted column |
| Sixteen different words, ascending then descending | 0 wrong | 0 wrong bits | address, tt | extracted column |
| Read access, RWL to Q | at most 3.5 ns | 1.27 ns at tt; 1.01 ns (ff_hot) to 1.97 ns (ss_cold) | column_read | extracted column |
| Read access, middle of three drawn columns, neighbours reading opposite data | at most 3.5 ns | 1.23 ns at tt; 1.02 ns (ff_hot) to 2.07 ns (ss_cold) | neighbours (semkeep_column.toml) | extracted three columns |
| Clock to Q | not a row | 2.12 ns at tt; 1.63 ns (ff_hot) to 3.31 ns (ss_cold); 3.38 ns on the middle of three columns at ss_cold | column_read, neighbours | extracted column |
| Retention at 85 C, ff, 1.32 V, WBL opposite | at least 20 us | 1302 us, the stored 0 crossing 100 mV | retention, ff_hot | extracted column |
| Signal at SAE after 20 us | at least 100 mV | 271.5 mV (the 0 side; the 1 side 498.8 mV) | retention, ff_hot | extracted column |
| Retention at 85 C and 1.08 V | at least 20 us | at least 480 us at ff_hot and fs_hot (no read up to the last fell under 100 mV; the run at 0fcd6b0 read on to 1480 us) | retention, 1.08 V | extracted column |
| Signal at SAE after 20 us at 1.08 V | at least 100 mV | 267.9 mV (fs_hot), 268.5 mV (ff_hot) | retention, 1.08 V | extracted column |
| Signal after 20 us, all-ones word among all-ones rows | at least 100 mV | 485.7 mV (ff_hot, 1.32 V); 416.3 mV (ff_hot) and 409.9 mV (fs_hot) at 1.08 V | retention_ones | extracted column |
| Signal after 20 us, 3 sigma over 30 mismatch samples | at least 100 mV | 269.3 mV (mean less 3 sigma) | column_hold, ff_hot | extracted column |
| Read window, VREF below nominal that still reads | at least 100 mV | 150 mV (ss_cold) to 420 mV (ff_hot) | read_window | extracted column |
| Read window, VREF above nominal that still reads | at least 100 mV | 160 mV (ff_hot) to 180 mV (tt, sf_cold) | read_window | extracted column |
| Sense-latch offset sigma, 30 samples | at most 10 mV, and 7.5 mV as a project row | 4.05 to 4.36 mV over the corners (ss_cold highest) | offset | extracted latch |
| Power, continuous reads at 200 MHz, worse of checkerboard and all-ones | at most 1.2 mW | 1.035 mW on all-ones words (0.922 mW on checkerboard), 5.18 pJ a read | power, tt | extracted column |
| Read current, SN floating after a real write | at least 20 uA | 54.5 uA (sf_cold) to 160.5 uA (ff_hot) | cell_read | schematic |
| Deselected WWL, highest | at most 0.1 V | 0.022 V (ff_hot) | pattern | extracted column |
| Deselected RWL, largest dip | at most 100 mV | 44.4 mV (ff_hot) | pattern | extracted column |
| Signal lost to 4,000 deselected-WWL glitches | at most 10 mV | 1.44 mV (ff_hot), 0.59 mV (fs_hot) | wwl_disturb | schematic |
| Model read access against the transistors | at most 15% | 0.7% (fs_hot) to 3.9% (ff_hot) | model | model against extracted column |
| The model's own read access, RWL to Q | at most 3.5 ns | 1.30 ns at tt; 1.05 ns (ff_hot) to 1.91 ns (ss_cold) | model | model |
| Bits the model loses in the same reads | none | 0 at ss_cold and sf_cold (and every read timed at every corner) | model | model |
| Refresh controller self-checking bench and reset test | 0 failures | 0 failures (6,231 cycles, 159 refreshes) | refresh_bench | RTL around the model |
| Refresh controller setup and hold slack, slow and fast, 5% derate | at least 0 ns | setup 0.108 ns (slow), hold 0.094 ns (fast); 0.750 and 0.238 ns at the other corner | refresh_flow | routed with the stock OpenROAD flow |
| Refresh controller routing violations | 0 | 0 | refresh_flow | routed |

The retention bench reads row 0 of two columns every 20 us on one transient, up to 1.48 ms at 1.32 V, and
`benches/retention_pick.py` interpolates the hold at which the worse side falls to 100 mV. At ff_hot and
1.32 V the stored 0 sets it: it starts about 0.1 V below ground after the write and rises through MR's gate
current (see `doc/stored_zero_budget.rst`). On the schematic the same bench crossed at 715 us; the drawn
storage node carries about 2.4 fF of wiring more, which roughly doubles the time. At 1.08 V no read fell
under 100 mV by 1.48 ms in the clean-clone run at 0fcd6b0, so the low-supply runs now stop after 25 reads
(480 us) to save CPU, and that figure is a lower bound, which the bench says (`retention_lower_bound = 1`).

The sense-latch offset fell from 9.38 mV (schematic, ff_hot, 30 samples) to 4.09 mV on the extracted latch
with the same sample seeds. Two differences may explain it, and we have tested neither: the extraction
splits each 2-finger device into two devices with their own mismatch draws, and it adds 5 to 8 fF on the
latch's inner nodes, which slows the regeneration and may give the input pair more gain over the cross-
coupled devices. A 300-sample run of the schematic at ff_hot (`make offset300` before the layout key,
2026-12-25) gave 7.78 mV, and the same run on the extracted latch gave 5.41 mV (samples from -10.1 to 21.2
mV; the deck then stepped 1 mV a cycle, now 3 mV), so the 30-sample CI figure of the extracted latch is on
the low side of its spread. The extracted figure stays under the 7.5 mV project row; the schematic's
300-sample figure did not.

Over 30 mismatch samples at ff_hot and 1.32 V (`make retention_mismatch`, 2026-12-25, on the extracted
column of commit 4cfee0f, which later commits leave unchanged), the retention ran from 1190 us to past
1480 us, with a sigma of 81 us; the mean less 3 sigma is 1105 us. Some samples never crossed within the
bench's 1.48 ms, so their figure is the last hold and the spread is understated on the high side only.

The model (`model/semkeep.sv`) takes its parameters at each corner from six block runs that the `model`
bench makes itself, and reads the same two words as `column_read` in Icarus. Its read access is within
3.9% of the transistors at every corner. The model also reads X for a bit whose SAE pulse is shorter
than the drawn latch needs at its signal. At ss, 1.08 V, 85 C, SAE is 0.60 ns wide in the model
against 0.62 to 0.71 ns needed, so the model bench on commit e008422 lost all 32 bits there. The
transistors lost the 8 stored 1s of their 16-bit timed read, because the precharge pulls their
bitlines back above VREF while SAE is still high (`doc/failure_model_sae_pulse.rst`). The project row
`model_lost_bits_ss_hot` fails until the control sets SAE's width itself and keeps PRE_N off under SAE. The refresh controller (`rtl/semkeep_refresh.sv`)
refreshes a row every 80 cycles, which keeps every row within 13.1 us at the slowest clock the datasheet
allows (100 MHz), and its `refresh_all` burst lets the clock stop for up to 16 us. A 10 ms record of
traffic through the controller with the model at ff_hot (`make refresh_record`) lost no bit. The
datasheet, `doc/datasheet.rst`, gives every figure with its run and view.

Less common cases are in `doc/`: the crossings of the supply and temperature ranges (`crossings.rst`),
the stored-0 budget, the cell area, and a note for each design failure.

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
| `make test` | rebuilds the generated files and the layout under `build/`, runs pytest and our rule checks, then `signoff run` on every configuration in `signoff/` |
| `make crossings` | each block's shortest bench at four crossings of the ranges, outside CI (`doc/crossings.rst`) |
| `make offset300`, `make retention_mismatch` | 300 offset samples, and the 3-sigma cell's retention over 30 samples, at ff_hot, outside CI |
| `make refresh_record` | 10 ms of traffic through the refresh controller with the model at ff_hot, outside CI |
| `make refresh_flow` | the stock OpenROAD flow on the refresh controller, and its slack and violation figures |
| `make model-params` | rewrites `model/params/tt.txt` and `ff_hot.txt` from the model bench's block runs |
| `make datasheet-plots` | redraws the datasheet's plots from the run folders of a whole sign-off run |
| `make input_timing` | setup and hold of the input registers at the five corners, outside CI |

`make test` is what CI runs, through `.ci/run`, which also prints the wall time, the CPU time and each
bench's ngspice time.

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
| `cells/` | one block a file in SPICE; `semkeep_macro.sp` is written by `make_macro.py` |
| `layout/` | the klayout.db script that draws the column from the kit's PCells, the latch's layout, our rule checks and the picture script |
| `benches/` | ngspice decks and the scripts that pick their figures; the macro decks and `neighbours.sp` are written by `make_decks.py`; the model bench with its block decks and Icarus testbench; the refresh controller's testbench |
| `sizing/` | the gm/ID script and its tables, generated and rebuilt in CI |
| `signoff/` | the configurations, the locked limits copied unchanged, and the pending list |
| `model/` | the timed real-number SystemVerilog model and its parameter files of tt and ff_hot |
| `rtl/` | the refresh controller in SystemVerilog |
| `flow/` | the OpenROAD flow script, its configuration and constraints |
| `tests/` | pytest for the sizing script, the pick scripts, the model bench, the flow reader, the controller's bench reader, the plot readers and the rule checks; `cases/` holds our own test inputs, `faults/` the planted faults |
| `doc/` | the datasheet, the design review table, the crossings, budgets and notes on design failures |
