#!/usr/bin/env python3
"""Write the Semkeep64 bank benches (bank_column_read, bank_pattern, bank_ones, bank_window,
bank_power and the runs outside CI) as plain ngspice decks, on the schedules and checks of
benches/make_decks.py."""

import argparse
from pathlib import Path

from make_decks import (
    BITS, CHECKER, MAX_STEP, PERIOD, SAMPLE_AFTER, WANT, WORD_BITS, Schedule, bit_checks, control, edge_log,
    inverse, ns, pwl_points, pwl_source, values,
)

HERE = Path(__file__).resolve().parent
ROWS = 64
ADDRESS_BITS = 6
ALL_ONES = 0xFFFF

# the rows that the pattern writes and reads: every predecode line of the three groups once, and
# both ends of the bitlines
PATTERN_ROWS = (0, 21, 42, 63)

BANK_CELLS = (
    "semkeep_cell", "semkeep_rowdec", "semkeep_sense", "semkeep64_column", "semkeep64_rowdec",
    "semkeep64_replica", "semkeep64_timing", "semkeep64_ctrl",
)


def checkerboard(row, invert=False):
    word = CHECKER if row % 2 == 0 else inverse(CHECKER)
    return inverse(word) if invert else word


class BankSchedule(Schedule):
    """A schedule whose rows may start with a word held on their storage nodes (an initial
    condition), so that a bench need not write 64 rows first."""

    def __init__(self, held=None):
        super().__init__()
        self.held = dict(held or {})

    def expected_reads(self):
        # the held words stand as writes ahead of the first cycle
        cycles = self.cycles
        self.cycles = [{"t": 0, "op": "W", "row": r, "word": w, "checked": False} for r, w in self.held.items()]
        self.cycles += cycles
        try:
            reads = super().expected_reads()
        finally:
            self.cycles = cycles
        shift = len(self.held)
        return [(index - shift, row, word) for index, row, word in reads]


def input_levels(schedule):
    names = ["RE", "WE"] + [f"A{b}" for b in range(ADDRESS_BITS)] + [f"D{b}" for b in range(WORD_BITS)]
    levels = {name: [] for name in names}
    data = 0
    for cycle in schedule.cycles:
        op, row = cycle["op"], cycle["row"]
        if op == "W":
            data = cycle["word"]
        levels["RE"].append(1 if op == "R" else 0)
        levels["WE"].append(1 if op == "W" else 0)
        for b in range(ADDRESS_BITS):
            levels[f"A{b}"].append((row >> b) & 1)
        for b in range(WORD_BITS):
            levels[f"D{b}"].append((data >> b) & 1)
    return levels


def stimulus(schedule):
    lines = ["* clock and inputs, each through a kit buffer; inputs move as CLK falls"]
    clock = [(0.0, 0)]
    for cycle in schedule.cycles:
        clock.append((cycle["t"], 1))
        clock.append((cycle["t"] + PERIOD / 2, 0))
    lines.append(pwl_source("clk", "clk_src", pwl_points(clock)))
    lines.append("xbclk clk clk_src vdd_bench 0 sg13g2_buf_2")
    for name, levels in input_levels(schedule).items():
        changes = [(0.0, levels[0])]
        for cycle, level in zip(schedule.cycles, levels):
            changes.append((cycle["t"] - PERIOD / 2, level))
        node = name.lower()
        lines.append(pwl_source(node, f"{node}_src", pwl_points(changes)))
        lines.append(f"xb{node} {node} {node}_src vdd_bench 0 sg13g2_buf_1")
    return lines


REFERENCE = [
    "* reference, VDD - 250 mV behind about 1 kOhm",
    "vref_src vref_src 0 {vdd-0.25}",
    "xrref vref_src vref 0 rppd w=0.5u l=1.8u",
]


def header(title, macro, reference=REFERENCE):
    return [
        f"* Semkeep64 {title}",
        "* Written by benches/make_bank_decks.py; edit the script, not this file.",
        "",
        *(f".include ../cells/{cell}.sp" for cell in BANK_CELLS + (macro,)),
        "",
        "* supplies; the input buffers and Q loads have their own",
        "vdd vdd 0 {vdd}",
        "vwl vwl 0 {vwl}",
        "vbench vdd_bench 0 {vdd}",
        "",
        *reference,
        "",
    ]


def bank_instance(macro, supplies="vdd"):
    inputs = "clk re we " + " ".join(f"a{b}" for b in range(ADDRESS_BITS))
    inputs += " " + " ".join(f"d{b}" for b in range(WORD_BITS))
    outputs = " ".join(f"q{b}" for b in range(WORD_BITS))
    lines = ["* bank", f"xm {inputs} vref {outputs} {supplies} vwl 0 {macro}", "", "* next stage on each Q"]
    for b in range(WORD_BITS):
        lines.append(f"xlq{b} qn{b} q{b} vdd_bench 0 sg13g2_inv_1")
        lines.append(f"xwq{b} q{b} 0 cparasitic c=10f")
    return lines


def held_levels(held, columns=range(WORD_BITS), level="{vdd}", zero="0"):
    """Initial conditions on the storage nodes of the rows that hold a word."""
    lines = []
    for row, word in sorted(held.items()):
        for c in columns:
            value = level if (word >> c) & 1 else zero
            lines.append(f".ic v(xm.xcol{c}.xc{row}.sn)={value}")
    return lines


def signal_checks(reads, schedule):
    """The signal of each side at SAE for every read: the smallest VREF - RBL over the bits that
    hold a 1 and RBL - VREF over those that hold a 0, taken as SAE starts to rise, ahead of the
    latch's kick. Each bitline starts on its failing side, and without an SAE edge both sides are
    set to -1 V."""
    return [
        values("read_at", [schedule.cycles[index]["t"] for index, _, _ in reads]),
        values("read_word", [word for _, _, word in reads], "{:d}"),
        "let k = 0",
        f"repeat {len(reads)}",
        "  let t = read_at[k]",
        "  let word = read_word[k]",
        "  let tsae = -1",
        "  let vref_at = 0",
        "  meas tran tsae when v(xm.sae)=tenth rise=1 td=$&t",
        "  meas tran vref_at find v(vref) when v(xm.sae)=tenth rise=1 td=$&t",
        "  let one = 10",
        "  let zero = 10",
        f"  foreach bit {BITS}",
        f"    {WANT}",
        "    let rbl = 20 * want - 10",
        "    meas tran rbl find v(xm.rbl$bit) when v(xm.sae)=tenth rise=1 td=$&t",
        "    if (want > 0.5)",
        "      if (vref_at - rbl < one)",
        "        let one = vref_at - rbl",
        "      end",
        "    else",
        "      if (rbl - vref_at < zero)",
        "        let zero = rbl - vref_at",
        "      end",
        "    end",
        "  end",
        "  if (tsae < 0)",
        "    let one = -1",
        "    let zero = -1",
        "  end",
        "  let one_mv = one * 1000",
        "  let zero_mv = zero * 1000",
        "  if (one < 9)",
        '    echo "signal_one_mv = $&one_mv"',
        "  end",
        "  if (zero < 9)",
        '    echo "signal_zero_mv = $&zero_mv"',
        "  end",
        "  let k = k + 1",
        "end",
    ]


def precharge_checks(reads, schedule):
    """Each RBL against VDD as PRE_N starts to rise ahead of every read, at the end of the
    precharge that follows the cycle before it. Each level starts 10 V low, so a measure that
    fails shows as volts; benches/pick/access_pick.py keeps the worst."""
    return [
        values("enable_at", [schedule.cycles[index]["t"] for index, _, _ in reads]),
        "let k = 0",
        f"repeat {len(reads)}",
        "  let t = enable_at[k]",
        "  let toff = -1",
        "  meas tran toff when v(xm.pre_n)=tenth rise=1 td=$&t",
        f"  foreach bit {BITS}",
        "    let rbl = -10",
        "    if (toff > 0)",
        "      meas tran rbl find v(xm.rbl$bit) when v(xm.pre_n)=tenth rise=1 td=$&t",
        "    end",
        "    let below_mv = (vdd_level - rbl) * 1000",
        '    echo "precharge_bit $&k $bit $&below_mv"',
        "  end",
        "  let k = k + 1",
        "end",
    ]


def deselected_checks(schedule, rows):
    """The lowest RWL and highest WWL of every listed row over the cycles in which it is not
    accessed; the other rows are never accessed, so their lines are watched over the whole run."""
    lines = ["let desel_rwl_min = 10", "let desel_wwl_max = -10"]
    for op, node, kind in (("R", "rwl", "min"), ("W", "wwl", "max")):
        windows = []
        for row in rows:
            start = 0.5e-9
            for cycle in schedule.cycles:
                if cycle["op"] == op and cycle["row"] == row:
                    if cycle["t"] > start:
                        windows.append((row, start, cycle["t"]))
                    start = cycle["t"] + PERIOD
            if schedule.end() > start:
                windows.append((row, start, schedule.end()))
        tag = f"{op.lower()}{kind}"
        result = f"desel_{node}_{kind}"
        compare = "<" if kind == "min" else ">"
        lines += [
            values(f"{tag}_row", [row for row, _, _ in windows], "{:d}"),
            values(f"{tag}_from", [start for _, start, _ in windows]),
            values(f"{tag}_to", [stop for _, _, stop in windows]),
            "let k = 0",
            f"repeat {len(windows)}",
            f"  let row = {tag}_row[k]",
            '  set row = "$&row"',
            f"  let from = {tag}_from[k]",
            f"  let to = {tag}_to[k]",
            f"  let level = {-10 if kind == 'min' else 10}",
            f"  meas tran level {kind} v(xm.{node}$row) from=$&from to=$&to",
            f"  if (level {compare} {result})",
            f"    let {result} = level",
            "  end",
            "  let k = k + 1",
            "end",
        ]
    lines += [
        "let desel_rwl_drop_mv = (vdd_level - desel_rwl_min) * 1000",
        'echo "desel_rwl_drop_mv = $&desel_rwl_drop_mv"',
        'echo "desel_wwl_max_v = $&desel_wwl_max"',
    ]
    return lines


def column_read_schedule():
    """Checkerboard and its inverse written to rows 21 and 42 and read back, with a first read that
    only sets Q, so that every checked read moves every Q."""
    schedule = BankSchedule()
    first, second = 21, 42
    schedule.write(first, CHECKER)
    schedule.write(second, inverse(CHECKER))
    schedule.read(second, checked=False)
    schedule.read(first)
    schedule.read(second)
    return schedule


def column_read_deck():
    schedule = column_read_schedule()
    reads = schedule.expected_reads()
    body = edge_log(reads, schedule, sae="xm.sae", pre_n="xm.pre_n")
    body += signal_checks(reads, schedule) + precharge_checks(reads, schedule)
    # the two whole columns hold checkerboard on their other rows
    held = {row: checkerboard(row) for row in range(ROWS) if row not in (21, 42)}
    saves = ["v(vdd)", "v(clk)", "v(vref)", "v(xm.sae)", "v(xm.pre_n)"] + [f"v(q{b})" for b in range(WORD_BITS)]
    saves += [f"v(xm.rbl{b})" for b in range(WORD_BITS)] + ["v(xm.rwl21)", "v(xm.rwl42)"]
    lines = header("bank_column_read bench: read access, clock to Q and signal at SAE, on the trimmed bank",
                   "semkeep64_macro_trim")
    lines += stimulus(schedule) + [""] + bank_instance("semkeep64_macro_trim") + [""]
    lines += ["* the other rows of the two whole columns hold checkerboard"] + held_levels(held, (0, 1))
    lines += control(schedule.end(), body, saves)
    return lines


def pattern_schedule(rows=PATTERN_ROWS):
    """Checkerboard written to the rows and read back ascending, then its inverse read back
    descending; every read returns the complement of the read before it, and a first read only
    sets Q."""
    schedule = BankSchedule()
    schedule.idle()
    for invert in (False, True):
        for row in rows:
            schedule.write(row, checkerboard(row, invert))
        if not invert:
            schedule.read(rows[-1], checked=False)
        for row in (reversed(rows) if invert else rows):
            schedule.read(row)
    return schedule


def pattern_deck(rows=PATTERN_ROWS):
    schedule = pattern_schedule(rows)
    body = bit_checks(schedule) + deselected_checks(schedule, range(ROWS))
    held = {row: checkerboard(row) for row in range(ROWS) if row not in rows}
    saves = ["v(vdd)"] + [f"v(q{b})" for b in range(WORD_BITS)]
    saves += [f"v(xm.rwl{r})" for r in range(ROWS)] + [f"v(xm.wwl{r})" for r in range(ROWS)]
    if len(rows) > len(PATTERN_ROWS):
        title = f"bank_checkerboard bench: checkerboard and its inverse on rows {rows[0]} to {rows[-1]} at 200 MHz"
    else:
        title = "bank_pattern bench: checkerboard and its inverse on four rows at 200 MHz"
    lines = header(title, "semkeep64_macro")
    lines += stimulus(schedule) + [""] + bank_instance("semkeep64_macro") + [""]
    if held:
        lines += ["* the other rows hold checkerboard"] + held_levels(held)
    lines += control(schedule.end(), body, saves)
    return lines


# the replica's storage level, set by its divider in cells/semkeep64_replica.sp
REPLICA_LEVEL = "{0.85*vdd}"
ONES_ROW, ZERO_ROW = 21, 42


def ones_schedule():
    """Every row holds all ones except one of all zeros; the row read as ones holds them at the
    replica's level. A first read of the zeros only sets Q."""
    held = {row: ALL_ONES for row in range(ROWS)}
    held[ZERO_ROW] = 0
    schedule = BankSchedule(held)
    schedule.read(ZERO_ROW, checked=False)
    schedule.read(ONES_ROW)
    schedule.read(ZERO_ROW)
    return schedule


def ones_deck():
    schedule = ones_schedule()
    reads = schedule.expected_reads()
    body = bit_checks(schedule) + signal_checks(reads, schedule)
    others = {row: word for row, word in schedule.held.items() if row != ONES_ROW}
    saves = ["v(vdd)", "v(vref)", "v(xm.sae)"] + [f"v(q{b})" for b in range(WORD_BITS)]
    saves += [f"v(xm.rbl{b})" for b in range(WORD_BITS)]
    lines = header("bank_ones bench: all ones at the replica's level, and zeros, among 63 rows of ones",
                   "semkeep64_macro")
    lines += stimulus(schedule) + [""] + bank_instance("semkeep64_macro") + [""]
    lines += [f"* row {ONES_ROW} holds ones at the replica's level"]
    lines += held_levels({ONES_ROW: ALL_ONES}, level=REPLICA_LEVEL)
    lines += ["", "* the other rows hold ones at VDD, above the level a write leaves, and one row zeros"]
    lines += held_levels(others)
    lines += control(schedule.end(), body, saves)
    return lines


def replica_wave_deck():
    """One read of a word of 1s at the replica's level and 0s, for the datasheet's picture of the
    replica timing: RBLR, a 1's RBL, a 0's RBL, VREF and SAE over the read, written to a file."""
    held = {row: checkerboard(row) for row in range(ROWS)}
    held[ONES_ROW], held[ZERO_ROW] = CHECKER, inverse(CHECKER)
    schedule = BankSchedule({ONES_ROW: CHECKER, ZERO_ROW: inverse(CHECKER)})
    schedule.read(ZERO_ROW, checked=False)
    schedule.read(ONES_ROW)
    reads = schedule.expected_reads()
    body = edge_log(reads, schedule, sae="xm.sae", pre_n="xm.pre_n") + signal_checks(reads, schedule)
    start = schedule.cycles[reads[0][0]]["t"]
    body += [
        f"linearize v(clk) v(xm.xreplica.rblr) v(xm.rbl0) v(xm.rbl1) v(vref) v(xm.sae)",
        f"wrdata replica_wave.txt v(clk) v(xm.xreplica.rblr) v(xm.rbl0) v(xm.rbl1) v(vref) v(xm.sae)",
        f'echo "wave_from_ns {start * 1e9:g}"',
    ]
    saves = ["v(vdd)", "v(clk)", "v(vref)", "v(xm.sae)", "v(xm.pre_n)", "v(xm.xreplica.rblr)"]
    saves += [f"v(q{b})" for b in range(WORD_BITS)] + [f"v(xm.rbl{b})" for b in range(WORD_BITS)]
    saves += [f"v(xm.rwl{ONES_ROW})", f"v(xm.rwl{ZERO_ROW})"]
    lines = header("bank_replica_wave bench: the replica timing of one read, for the datasheet",
                   "semkeep64_macro_trim")
    lines += stimulus(schedule) + [""] + bank_instance("semkeep64_macro_trim") + [""]
    lines += [f"* rows {ONES_ROW} and {ZERO_ROW} hold checkerboard, their 1s at the replica's level"]
    for row in (ONES_ROW, ZERO_ROW):
        lines += held_levels({row: held[row]}, level=REPLICA_LEVEL)
    lines += ["", "* the other rows of the two whole columns hold checkerboard"]
    lines += held_levels({r: w for r, w in held.items() if r not in (ONES_ROW, ZERO_ROW)}, (0, 1))
    lines += control(schedule.end(), body, saves, max_step=0.05e-9)
    return lines


# the all-ones rows that the power bench reads; like PATTERN_ROWS, every read changes the line of
# each predecode group, and six and three address bits toggle in turn
POWER_ONES_ROWS = (1, 20, 43, 62)

# Reads alternate by 1.3% between the six-bit and three-bit address changes, so a window takes one
# of each. In a copy of this deck with eight reads a window (tt, 1s held at VDD, at 453285d), the
# first two reads after the read ahead averaged within 0.1% of the first six, and the first read
# alone within 0.7%.
POWER_READS = 2

# Held rows start where a write through the bank leaves a cell at tt once WWL has fallen, a 1 at
# 77 mV under VDD and a 0 at 95 mV under ground (SN probed in bank_column_read at 453285d). The
# unselected 1s feed a falling RBL from their own RWL, and held at VDD they put about 5% more
# power on the all-ones reads.
POWER_HELD_ONE = "{vdd-0.077}"
POWER_HELD_ZERO = "-0.095"

# each block's supply node in semkeep64_macro_power, metered by a 0 V source named after the block
POWER_BLOCKS = {
    "decoder": "vdd_dec",
    "bitlines": "vdd_col",
    "latches": "vdd_sa",
    "control": "vdd_ctl",
    "replica": "vdd_rep",
}


def power_schedule(reads=POWER_READS):
    """Reads back to back at 200 MHz, of all-ones words and then of checkerboard. Each window
    follows a read of its pattern's last row, so that its first read changes the address and Q as
    the others do. Returns the schedule and the (data, start, stop) of each window."""
    held = {row: ALL_ONES for row in range(ROWS)}
    held.update({row: checkerboard(row) for row in PATTERN_ROWS})
    schedule = BankSchedule(held)
    windows = []
    for data, rows in (("ones", POWER_ONES_ROWS), ("checker", PATTERN_ROWS)):
        schedule.read(rows[-1], checked=False)
        start = schedule.next_edge
        for index in range(reads):
            schedule.read(rows[index % len(rows)], checked=False)
        windows.append((data, start, schedule.next_edge))
    # The transient stops as the last window ends. This read is never simulated, but the inputs
    # move for it during the last read, as they do between the reads of a window.
    schedule.read(PATTERN_ROWS[reads % len(PATTERN_ROWS)], checked=False)
    return schedule, windows


def power_checks(windows, reads):
    """Power of the whole bank and of each block, from the charge each supply gives over every
    window, and the RBL swing that precharge restores after each read, summed over the bits, as
    PRE_N starts to fall. Every charge starts at 1 C drawn, which breaks the sum of the blocks that
    benches/pick/power_pick.py checks, and every RBL at 1 kV, which makes its window's swing
    negative, so a measure that fails cannot pass."""
    datas = " ".join(data for data, _, _ in windows)
    others = " ".join(name for name in POWER_BLOCKS if name != "decoder")
    return [
        "meas tran vwl_level find v(vwl) at=1n",
        values("window_from", [start for _, start, _ in windows]),
        values("window_to", [stop for _, _, stop in windows]),
        "",
        "* integ, because avg drops the last step of a window that ends the transient",
        "let k = 0",
        f"foreach data {datas}",
        "  let from = window_from[k]",
        "  let to = window_to[k]",
        "  let q_vdd = -1",
        "  let q_vwl = -1",
        "  meas tran q_vdd integ i(vdd) from=$&from to=$&to",
        "  meas tran q_vwl integ i(vwl) from=$&from to=$&to",
        "  let p_mw = -(q_vdd * vdd_level + q_vwl * vwl_level) / (to - from) * 1000",
        '  echo "power_reads $data $&p_mw"',
        "  let q_block = 1",
        "  meas tran q_block integ i(vdecoder) from=$&from to=$&to",
        "  let p_mw = (q_block * vdd_level - q_vwl * vwl_level) / (to - from) * 1000",
        '  echo "power_block $data decoder $&p_mw"',
        f"  foreach block {others}",
        "    let q_block = 1",
        "    meas tran q_block integ i(v$block) from=$&from to=$&to",
        "    let p_mw = q_block * vdd_level / (to - from) * 1000",
        '    echo "power_block $data $block $&p_mw"',
        "  end",
        "  let k = k + 1",
        "end",
        f'echo "power_period_ns {PERIOD * 1e9:g}"',
        'echo "power_vdd_v $&vdd_level"',
        "",
        "* RBL as precharge starts after each read",
        values("read_at", [start + n * PERIOD for _, start, _ in windows for n in range(reads)]),
        "let pre_on = vdd_level - tenth",
        "let k = 0",
        f"foreach data {datas}",
        "  let swing = 0",
        f"  repeat {reads}",
        "    let t = read_at[k]",
        f"    foreach bit {BITS}",
        "      let rbl = 1000",
        "      meas tran rbl find v(xm.rbl$bit) when v(xm.pre_n)=$&pre_on fall=1 td=$&t",
        "      let swing = swing + vdd_level - rbl",
        "    end",
        "    let k = k + 1",
        "  end",
        f"  let swing = swing / {reads}",
        '  echo "rbl_swing $data $&swing"',
        "end",
    ]


def power_deck(reads=POWER_READS):
    schedule, windows = power_schedule(reads)
    saves = ["v(vdd)", "v(vwl)", "i(vdd)", "i(vwl)"] + [f"i(v{name})" for name in POWER_BLOCKS]
    saves += ["v(xm.pre_n)"] + [f"v(xm.rbl{b})" for b in range(WORD_BITS)]
    lines = header("bank_power bench: continuous reads at 200 MHz, all-ones and checkerboard words",
                   "semkeep64_macro_power")
    lines += ["* block supplies, each metered from vdd, so that i(vdd) stays the total"]
    lines += [f"v{name} vdd {node} 0" for name, node in POWER_BLOCKS.items()]
    lines += [""] + stimulus(schedule) + [""]
    lines += bank_instance("semkeep64_macro_power", " ".join(POWER_BLOCKS.values())) + [""]
    lines += ["* rows 0, 21, 42 and 63 hold checkerboard and the other 60 all-ones words, as a write leaves them"]
    lines += held_levels(schedule.held, level=POWER_HELD_ONE, zero=POWER_HELD_ZERO)
    lines += control(windows[-1][2], power_checks(windows, reads), saves)
    return lines


# read window: rows 21 and 42 hold checkerboard and its inverse, the 1s at the replica's level
WINDOW_ROWS = (21, 42)
WINDOW_FIRST_EDGE = 2e-9
# VREF offsets from the nominal, in mV: coarse steps out from the first, then one fine step back
WINDOW_FIRST_MV = 100
WINDOW_COARSE_MV = 50
WINDOW_FINE_MV = 25
WINDOW_MAX_STEPS = 7


def window_schedule(blocks):
    """Reads only, alternating rows 21 and 42, so that every read expects the complement of the read
    before it. Each block of two reads is one VREF step: row 21 is read while VREF settles and is not
    checked, row 42 is, so the replica-level 1 is read in whole column 0 and the 0 in whole column 1."""
    schedule = BankSchedule({row: checkerboard(row) for row in WINDOW_ROWS})
    schedule.next_edge = WINDOW_FIRST_EDGE
    for _ in range(blocks):
        schedule.read(WINDOW_ROWS[0], checked=False)
        schedule.read(WINDOW_ROWS[1])
    return schedule


def window_search(settling_word, checked_word):
    """The VREF search in the control language. Low side first, then high: coarse steps out from
    100 mV until one fails or window_steps have passed, then one fine step between the last pass and
    the fail. A step passes when its checked read puts the right word on Q 4.6 ns after its edge,
    SAE rises inside the read's own cycle, and Q still holds the settling read's word, every bit
    opposite, as SAE rises, so a latch that does not decide cannot pass."""
    period = ns(PERIOD)
    return [
        "let vref_nominal = vdd_level - 0.25",
        'echo "window_nominal $&vref_nominal"',
        "let side = -1",
        "let step = 0",
        "let fine = 0",
        f"let offset_mv = {WINDOW_FIRST_MV}",
        "let pass_mv = 0",
        "let low_mv = -1",
        "let high_mv = -1",
        "let low_bound = 0",
        "let high_bound = 0",
        "let vref_error = 0",
        "let block = 0",
        "let running = 1",
        "let finished = 1",
        "while running",
        "  let tnow = time[length(time) - 1]",
        "  if tnow lt tpause",
        '    echo "error: the transient stopped at $&tnow s, before the end of block $&block"',
        "    let finished = 0",
        "  end",
        "",
        "  * the checked read",
        "  let vref_set = vref_nominal + side * offset_mv / 1000",
        f"  let edge = {ns(WINDOW_FIRST_EDGE + PERIOD)} + block * {ns(2 * PERIOD)}",
        "  let tsae = -1",
        "  let vref_sae = 0",
        "  meas tran tsae when v(xm.sae)=tenth rise=1 td=$&edge",
        "  meas tran vref_sae find v(vref) when v(xm.sae)=tenth rise=1 td=$&edge",
        f"  let ok = (tsae gt edge) * (tsae lt edge + {period})",
        f"  let t_after = edge + {ns(SAMPLE_AFTER)}",
        f"  foreach bit {BITS}",
        f"    let word = {checked_word}",
        f"    {WANT}",
        "    let level = half",
        "    meas tran level find v(q$bit) at=$&t_after",
        "    let ok = ok * ((want * (level gt half)) + ((1 - want) * (level lt half)))",
        f"    let word = {settling_word}",
        f"    {WANT}",
        "    let level = half",
        "    meas tran level find v(q$bit) when v(xm.sae)=tenth rise=1 td=$&edge",
        "    let ok = ok * ((want * (level gt half)) + ((1 - want) * (level lt half)))",
        "  end",
        "  let pass = ok * finished",
        "  if abs(vref_sae - vref_set) gt vref_error",
        "    let vref_error = abs(vref_sae - vref_set)",
        "  end",
        '  echo "window_step $&side $&offset_mv $&vref_set $&vref_sae $&pass"',
        "",
        "  * next offset, or the other side",
        "  let side_done = 0",
        "  if pass",
        "    let pass_mv = offset_mv",
        "  end",
        "  if fine",
        "    let side_done = 1",
        "  else",
        "    if pass",
        "      let step = step + 1",
        "      if step ge window_steps",
        "        let side_done = 1",
        "        if side lt 0",
        "          let low_bound = 1",
        "        else",
        "          let high_bound = 1",
        "        end",
        "      else",
        f"        let offset_mv = offset_mv + {WINDOW_COARSE_MV}",
        "      end",
        "    else",
        "      if step eq 0",
        "        let side_done = 1",
        "      else",
        "        let fine = 1",
        f"        let offset_mv = pass_mv + {WINDOW_FINE_MV}",
        "      end",
        "    end",
        "  end",
        "  if side_done",
        "    if pass_mv gt 0",
        "      if side lt 0",
        "        let low_mv = pass_mv",
        "      else",
        "        let high_mv = pass_mv",
        "      end",
        "    end",
        "    if side lt 0",
        "      let side = 1",
        "      let step = 0",
        "      let fine = 0",
        f"      let offset_mv = {WINDOW_FIRST_MV}",
        "      let pass_mv = 0",
        "    else",
        "      let running = 0",
        "    end",
        "  end",
        "  if finished eq 0",
        "    let running = 0",
        "  end",
        "",
        "  * next step: VREF moves as soon as this one is judged and settles through the settling read",
        "  if running",
        "    let vref_from = vref_set - vref_nominal",
        "    let vref_to = side * offset_mv / 1000",
        "    let tmove = tpause + 0.1n",
        "    let block = block + 1",
        f"    let tpause = tpause + {ns(2 * PERIOD)}",
        "    if tpause gt tstop",
        '      echo "error: the search needs more steps than the deck has reads"',
        "      let running = 0",
        "      let finished = 0",
        "    else",
        "      alter @vref_step[pulse] = [ $&vref_from $&vref_to $&tmove 0.1n 0.1n 1 2 ]",
        "      delete all",
        "      stop when time > $&tpause",
        "      resume",
        "    end",
        "  end",
        "end",
        "",
        "* window, from the set VREF of the outermost passing step on each side",
        "let vref_error_mv = vref_error * 1000",
        'echo "vref_error_mv = $&vref_error_mv"',
        "if finished",
        "  if low_mv gt 0",
        "    let vref_low_v = vref_nominal - low_mv / 1000",
        '    echo "vref_low_v = $&vref_low_v"',
        '    echo "window_low_margin_mv = $&low_mv"',
        "    if low_bound",
        '      echo "note: the last step below the nominal still reads, so the low margin is a lower bound"',
        "    end",
        "  else",
        f'    echo "error: VREF {WINDOW_FIRST_MV} mV below the nominal does not read"',
        "  end",
        "  if high_mv gt 0",
        "    let vref_high_v = vref_nominal + high_mv / 1000",
        '    echo "vref_high_v = $&vref_high_v"',
        '    echo "window_high_margin_mv = $&high_mv"',
        "    if high_bound",
        '      echo "note: the last step above the nominal still reads, so the high margin is a lower bound"',
        "    end",
        "  else",
        f'    echo "error: VREF {WINDOW_FIRST_MV} mV above the nominal does not read"',
        "  end",
        "end",
    ]


def window_deck():
    blocks = 2 * (WINDOW_MAX_STEPS + 1)
    schedule = window_schedule(blocks)
    schedule.expected_reads()
    settling_word, checked_word = (schedule.held[row] for row in WINDOW_ROWS)
    held = {row: checkerboard(row) for row in range(ROWS) if row not in WINDOW_ROWS}
    saves = ["v(vdd)", "v(vref)", "v(xm.sae)", "v(xm.xreplica.snr)"] + [f"v(q{b})" for b in range(WORD_BITS)]
    reference = [
        "* reference: the nominal VDD - 250 mV, plus a step that the search sets, behind about 1 kOhm",
        "vref_base vref_base 0 {vdd-0.25}",
        "vref_step vref_src vref_base pulse(0 0 1 0.1n 0.1n 1 2)",
        "xrref vref_src vref 0 rppd w=0.5u l=1.8u",
    ]
    lines = header("bank_window bench: lowest and highest VREF at which a replica-level 1 and a 0 read",
                   "semkeep64_macro_trim", reference)
    lines += [
        f"* search: at most window_steps coarse steps a side, from {WINDOW_FIRST_MV} mV in {WINDOW_COARSE_MV} mV steps. CI takes",
        f"* one, the specification's 100 mV; a search to the edges takes up to {WINDOW_MAX_STEPS} (--at window_steps=7).",
        ".param window_steps = 1",
        ".csparam window_steps = {window_steps}",
        "",
        "* level of the weakest stored 1, taken from the replica's own divider before the transient",
        f".param replica_level = {REPLICA_LEVEL}",
        "",
    ]
    lines += stimulus(schedule) + [""] + bank_instance("semkeep64_macro_trim") + [""]
    lines += ["* rows 21 and 42 hold checkerboard and its inverse with their 1s at the replica's level, and",
              "* the other rows of the two whole columns hold checkerboard"]
    lines += held_levels(schedule.held, level="{replica_level}")
    lines += held_levels(held, (0, 1))
    stop = schedule.end()
    first_pause = WINDOW_FIRST_EDGE + PERIOD + SAMPLE_AFTER
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "option method=gear",
        "save " + " ".join(saves),
        "",
        "* the replica's storage level, set on the read rows' 1s",
        "op",
        "let replica_level = v(xm.xreplica.snr)",
        'echo "replica_level_v = $&replica_level"',
        "alterparam replica_level = $&replica_level",
        "reset",
        "destroy all",
        "save " + " ".join(saves),
        "",
        "* The transient pauses once each step's checked read has put its word on Q, so that the",
        "* step can be judged and the next VREF set. delete all clears the pause, and with it the",
        "* save list, which only the start of tran reads. The search's vectors live in the constant",
        "* plot, where the transient can see them, because the operating point's plot is destroyed.",
        f"alter @vref_step[pulse] = [ -{WINDOW_FIRST_MV / 1000:g} -{WINDOW_FIRST_MV / 1000:g} 1 0.1n 0.1n 1 2 ]",
        f"let tstop = {ns(stop)}",
        f"let tpause = {ns(first_pause)}",
        "stop when time > $&tpause",
        f"tran 5p $&tstop 0 {ns(MAX_STEP)}",
        "meas tran vdd_level find v(vdd) at=1n",
        "let half = vdd_level/2",
        "let tenth = vdd_level/10",
        *window_search(settling_word, checked_word),
        "rusage all",
        ".endc",
        ".end",
        "",
    ]
    return lines


DECKS = {
    "bank_column_read": column_read_deck,
    "bank_pattern": pattern_deck,
    "bank_ones": ones_deck,
    "bank_replica_wave": replica_wave_deck,
    "bank_power": power_deck,
    "bank_window": window_deck,
}

# all 64 rows, outside CI, in four runs of 16 rows that can run at once; the rows a run does not
# write hold checkerboard
CHECKERBOARD_RUNS = 4
for _run in range(CHECKERBOARD_RUNS):
    _rows = tuple(range(_run * ROWS // CHECKERBOARD_RUNS, (_run + 1) * ROWS // CHECKERBOARD_RUNS))
    DECKS[f"bank_checkerboard_{_run}"] = lambda rows=_rows: pattern_deck(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=HERE)
    parser.add_argument("decks", nargs="*", default=list(DECKS))
    args = parser.parse_args()
    for name in args.decks:
        (args.out / f"{name}.sp").write_text("\n".join(DECKS[name]()))


if __name__ == "__main__":
    main()
