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
     | 22 kit flops,   |                           | predecode, 16 x (NAND3 -> RWL)      |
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

All figures below come from the schematic, with estimated wire loads as the kit's `cparasitic`. They were
made by one run of `signoff run signoff/semkeep.toml` through `.ci/run` on a clean clone (commit b688299,
2026-12-25, 36 minutes on 8 cores; report in `build/signoff/semkeep/report.json`), except the rows marked
tt under retention, which are from `signoff sim signoff/semkeep.toml retention --corner tt` at the same
commit. None is from an extracted layout, because the column has not been drawn. `signoff/pending` lists
every row that is not met or not built.

| Row | Limit | Figure | Bench, corner |
|---|---|---|---|
| Checkerboard and inverse at 200 MHz | 512 bits | 512 bits at each of the five corners | pattern |
| Sixteen different words, ascending then descending | 0 wrong | 0 wrong bits | address, tt |
| Read access, RWL to Q | at most 3.5 ns | 1.17 ns at tt; 0.95 to 1.73 ns over the corners (ss_cold slowest) | column_read |
| Read current, SN floating after a real write | at least 20 uA | 54.5 uA (sf_cold) to 160.6 uA | cell_read, five corners |
| Retention at 85 C, ff, 1.32 V | at least 20 us | at least 120 us (signal still 292.7 mV at the last hold); at least 120 us at tt | retention, ff_hot and tt |
| Signal at SAE after 20 us | at least 100 mV | 292.8 mV; 287.3 mV at tt | retention, ff_hot and tt |
| Retention at 85 C and 1.08 V | at least 20 us | at least 120 us at ff_hot, fs_hot and tt | retention, 1.08 V |
| Signal at SAE after 20 us at 1.08 V | at least 100 mV | 281.7 mV (fs_hot), 284.0 mV (ff_hot), 282.9 mV (tt) | retention, 1.08 V |
| Signal after 20 us, all-ones word among all-ones rows | at least 100 mV | 449.4 mV (ff_hot, 1.32 V); 373.9 mV (ff_hot) and 380.8 mV (fs_hot) at 1.08 V | retention_ones |
| Signal after 20 us, 3 sigma over 30 mismatch samples | at least 100 mV | 292.6 mV (mean less 3 sigma) | column_hold, ff_hot |
| Signal lost to 4,000 deselected-WWL glitches | at most 10 mV | 1.44 mV (ff_hot), 0.59 mV (fs_hot) | wwl_disturb |
| Sense-latch offset sigma, 30 samples | at most 10 mV | 7.33 mV at tt; 6.23 to 9.37 mV over the corners (ff_hot highest) | offset, five corners |
| Power, continuous reads at 200 MHz | at most 1.2 mW | 0.835 mW | power, tt |

The retention bench reads after holds of 0, 20, 50 and 120 us. No read fell below 100 mV at any corner
run (the signal moved by less than 0.2 mV over 120 us), so each retention figure is the last hold, a lower
bound; the true retention time is not measured yet.

## Use

| Command | What it does |
|---|---|
| `make` | runs the pattern bench on the whole macro at tt and prints its table |
| `make sim BENCH=column_read CORNER=ff_hot` | any bench at any corner |
| `make generate` | rewrites the generated files (sizing tables, macro netlist, macro decks) |
| `make test` | rebuilds the generated files under `build/`, runs pytest, then `signoff run` on every configuration |

`make test` is what CI runs, through `.ci/run`.

The project needs these tools, all present on the machine image: ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3.11 with numpy and pytest, and `signoff`. `signoff` is the project's sign-off command.
Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure is on the pending list.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one block a file in SPICE; `semkeep_macro.sp` is written by `make_macro.py` |
| `benches/` | ngspice decks; the macro decks are written by `make_decks.py` |
| `sizing/` | the gm/ID script and its tables, generated and rebuilt in CI |
| `signoff/` | the configuration, the locked limits copied unchanged, and the pending list |
| `tests/` | pytest for the sizing script; `cases/` holds our own test inputs |
| `doc/` | the design review table and notes on design failures (the datasheet is not built yet) |
