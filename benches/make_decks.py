#!/usr/bin/env python3
"""Write the macro benches (pattern, address, column_read, power) and the drawn column's neighbours bench
as plain ngspice decks."""

import argparse
from pathlib import Path

PERIOD = 5e-9
EDGE = 100e-12
FIRST_EDGE = 5e-9
SAMPLE_AFTER = 4.6e-9
WORD_BITS = 16
ROWS = 16
CHECKER = 0x5555

HERE = Path(__file__).resolve().parent


def inverse(word):
    return word ^ 0xFFFF


def checkerboard(row, invert=False):
    word = CHECKER if row % 2 == 0 else inverse(CHECKER)
    return inverse(word) if invert else word


def ns(seconds):
    return f"{seconds * 1e9:.4f}n"


class ScheduleError(ValueError):
    pass


class Schedule:
    """Cycles of the macro port: each has a rising-edge time and one operation."""

    def __init__(self):
        self.cycles = []
        self.next_edge = FIRST_EDGE

    def add(self, op, row=0, word=0, checked=False):
        self.cycles.append({"t": self.next_edge, "op": op, "row": row, "word": word, "checked": checked})
        self.next_edge += PERIOD

    def write(self, row, word):
        self.add("W", row, word)

    def read(self, row, checked=True):
        """A read that is not checked only sets Q ahead of the reads that are."""
        self.add("R", row, checked=checked)

    def idle(self):
        self.add("N")

    def stop_clock(self, seconds):
        # CLK stays low; the next edge comes this much later than it would have
        self.next_edge += seconds

    def end(self):
        return self.next_edge

    def expected_reads(self):
        """(cycle, row, word) for every checked read, with the word last written to that row.

        A read that fails leaves Q as the read before it left it, so a checked read must expect
        another word than that read, and the first read of a run, which follows Q's unknown
        power-up state, must not be checked. A schedule that breaks this is refused."""
        memory = {}
        reads = []
        previous = None
        for index, cycle in enumerate(self.cycles):
            if cycle["op"] == "W":
                memory[cycle["row"]] = cycle["word"]
            elif cycle["op"] == "R":
                word = memory.get(cycle["row"])
                if word is None:
                    raise ScheduleError(f"cycle {index} reads row {cycle['row']}, which was never written")
                if cycle["checked"]:
                    if previous is None:
                        raise ScheduleError(f"cycle {index} checks the first read, which Q's power-up state could pass")
                    if word == previous:
                        raise ScheduleError(f"cycle {index} expects {word:#06x}, the word of the read before it")
                    reads.append((index, cycle["row"], word))
                previous = word
        return reads


def input_levels(schedule):
    """Logic level of every macro input, cycle by cycle."""
    names = ["RE", "WE"] + [f"A{b}" for b in range(4)] + [f"D{b}" for b in range(WORD_BITS)]
    levels = {name: [] for name in names}
    data = 0
    for cycle in schedule.cycles:
        op, row = cycle["op"], cycle["row"]
        if op == "W":
            data = cycle["word"]
        levels["RE"].append(1 if op == "R" else 0)
        levels["WE"].append(1 if op == "W" else 0)
        for b in range(4):
            levels[f"A{b}"].append((row >> b) & 1)
        for b in range(WORD_BITS):
            levels[f"D{b}"].append((data >> b) & 1)
    return levels


def pwl_points(changes):
    """changes: list of (time, level); a ramp of one edge at each change."""
    points = [(0.0, changes[0][1])]
    level = changes[0][1]
    for time, new in changes[1:]:
        if new != level:
            points.append((time, level))
            points.append((time + EDGE, new))
            level = new
    return points


def pwl_source(name, node, points):
    body = " ".join(f"{ns(t)} {'{vdd}' if v else '0'}" for t, v in points)
    return f"v{name} {node} 0 pwl({body})"


def stimulus(schedule):
    lines = ["* clock and inputs, each through a kit buffer"]
    clock = [(0.0, 0)]
    for cycle in schedule.cycles:
        clock.append((cycle["t"], 1))
        clock.append((cycle["t"] + PERIOD / 2, 0))
    lines.append(pwl_source("clk", "clk_src", pwl_points(clock)))
    lines.append("xbclk clk clk_src vdd_bench 0 sg13g2_buf_2")

    for name, values in input_levels(schedule).items():
        changes = [(0.0, values[0])]
        for cycle, value in zip(schedule.cycles, values):
            changes.append((cycle["t"] - PERIOD / 2, value))
        lines.append(pwl_source(name.lower(), f"{name.lower()}_src", pwl_points(changes)))
        lines.append(f"xb{name.lower()} {name.lower()} {name.lower()}_src vdd_bench 0 sg13g2_buf_1")
    return lines


MACRO_CELLS = ("semkeep_sense", "semkeep_column", "semkeep_ctrl", "semkeep_rowdec", "semkeep_macro")
MACRO_REFERENCE = [
    "* reference, VDD - 250 mV behind about 1 kOhm",
    "vref_src vref_src 0 {vdd-0.25}",
    "xrref vref_src vref 0 rppd w=0.5u l=1.8u",
]


def header(title, cells=MACRO_CELLS, reference=MACRO_REFERENCE):
    return [
        f"* Semkeep {title}",
        "* Written by benches/make_decks.py; edit the script, not this file.",
        "",
        *(f".include ../cells/{cell}.sp" for cell in cells),
        "",
        "* supplies; the input buffers and Q loads have their own",
        "vdd vdd 0 {vdd}",
        "vwl vwl 0 {vwl}",
        "vbench vdd_bench 0 {vdd}",
        "",
        *reference,
        "",
    ]


def macro_instance(macro="semkeep_macro"):
    inputs = "clk re we " + " ".join(f"a{b}" for b in range(4)) + " " + " ".join(f"d{b}" for b in range(WORD_BITS))
    outputs = " ".join(f"q{b}" for b in range(WORD_BITS))
    lines = ["* macro", f"xm {inputs} vref {outputs} vdd vwl 0 {macro}", "", "* next stage on each Q"]
    for b in range(WORD_BITS):
        lines.append(f"xlq{b} qn{b} q{b} vdd_bench 0 sg13g2_inv_1")
        lines.append(f"xwq{b} q{b} 0 cparasitic c=10f")
    return lines


# Gear with the default reltol ran the pattern bench 2.4 times faster than reltol=1e-4, with the same bits
FAST = "option method=gear"
# With the extracted column a 1 ns step limit let the pattern bench's step collapse at a latch kick
# on VREF (timestep too small at 107 ns, tt). 0.5 ns ran through at tt, ss_cold and ff_hot with the
# same bits and deselected levels as 0.2 ns, in 12 to 16% less time.
MAX_STEP = 0.5e-9
# the holds integrate picoampere leakage on femtofarads, so they get tight tolerances
HOLD = "option method=gear reltol=1e-4 abstol=1e-14"


def control(stop, body, saves, options=FAST, max_step=MAX_STEP):
    return [
        "",
        ".control",
        "set num_threads=1",
        options,
        "save " + " ".join(saves),
        f"tran 5p {ns(stop)} 0 {ns(max_step)}",
        "meas tran vdd_level find v(vdd) at=1n",
        "let half = vdd_level/2",
        "let tenth = vdd_level/10",
        *body,
        "rusage all",
        ".endc",
        ".end",
        "",
    ]


def values(name, numbers, fmt="{:.6g}"):
    """A control-language vector, typed out once. ngspice will not index a vector of one value, so a
    lone value is typed twice, and the loops that read it run once."""
    numbers = list(numbers)
    if len(numbers) == 1:
        numbers *= 2
    return f"compose {name} values " + " ".join(fmt.format(n) for n in numbers)


BITS = " ".join(str(b) for b in range(WORD_BITS))
# bit number $bit of the vector word, in the control language
WANT = "let want = floor(word / 2^$bit) - 2 * floor(word / 2^($bit + 1))"


def bit_checks(schedule):
    """Compare every bit of every read with the word last written to its row."""
    reads = schedule.expected_reads()
    times = [schedule.cycles[index]["t"] + SAMPLE_AFTER for index, _, _ in reads]
    # A measure that fails keeps the value its vector had before, so each starts at half, which is
    # neither above nor below half and counts as a wrong bit.
    return [
        values("sample_at", times),
        values("expected", [word for _, _, word in reads], "{:d}"),
        "let correct = 0",
        "let wrong = 0",
        "let k = 0",
        f"repeat {len(reads)}",
        "  let t = sample_at[k]",
        "  let word = expected[k]",
        f"  foreach bit {BITS}",
        f"    {WANT}",
        "    let level = half",
        "    meas tran level find v(q$bit) at=$&t",
        "    let hit = (want * (level gt half)) + ((1 - want) * (level lt half))",
        "    let correct = correct + hit",
        "    let wrong = wrong + 1 - hit",
        "  end",
        "  let k = k + 1",
        "end",
        'echo "bits_correct = $&correct"',
        'echo "bits_wrong = $&wrong"',
    ]


def deselected_windows(schedule, op):
    """(row, start, stop) for every span in which a row is not the selected row of an operation op."""
    windows = []
    for row in range(ROWS):
        start = 0.5e-9
        for cycle in schedule.cycles:
            if cycle["op"] == op and cycle["row"] == row:
                if cycle["t"] > start:
                    windows.append((row, start, cycle["t"]))
                start = cycle["t"] + PERIOD
        # a row accessed in the last cycle has no idle span after it
        if schedule.end() > start:
            windows.append((row, start, schedule.end()))
    return windows


def worst_over_spans(schedule, op, node, kind, result):
    """The lowest (min) or highest (max) of one node per row, over the spans where the row is idle."""
    windows = deselected_windows(schedule, op)
    tag = f"{op.lower()}{kind}"
    # each measure starts on the failing side (-10 V for a min, 10 V for a max), so one that fails
    # shows as a violation instead of leaving the running worst where it was
    compare = "<" if kind == "min" else ">"
    return [
        values(f"{tag}_row", [row for row, _, _ in windows], "{:d}"),
        values(f"{tag}_from", [start for _, start, _ in windows]),
        values(f"{tag}_to", [stop for _, _, stop in windows]),
        f"let {result} = {10 if kind == 'min' else -10}",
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


def disturb_checks(schedule):
    """Lowest RWL and highest WWL of rows that are not being accessed."""
    lines = worst_over_spans(schedule, "R", "rwl", "min", "desel_rwl_min")
    lines += worst_over_spans(schedule, "W", "wwl", "max", "desel_wwl_max")
    lines.append("let desel_rwl_drop_mv = (vdd_level - desel_rwl_min) * 1000")
    lines.append('echo "desel_rwl_min_v = $&desel_rwl_min"')
    lines.append('echo "desel_rwl_drop_mv = $&desel_rwl_drop_mv"')
    lines.append('echo "desel_wwl_max_v = $&desel_wwl_max"')
    return lines


def row_nodes():
    return [f"v(xm.rwl{r})" for r in range(ROWS)] + [f"v(xm.wwl{r})" for r in range(ROWS)]


def pattern_schedule():
    """Checkerboard written and read back ascending, then its inverse read back descending, so
    that every read returns the complement of the read before it. The first read only sets Q."""
    schedule = Schedule()
    schedule.idle()
    for invert in (False, True):
        for row in range(ROWS):
            schedule.write(row, checkerboard(row, invert))
        if not invert:
            schedule.read(ROWS - 1, checked=False)
        for row in (reversed(range(ROWS)) if invert else range(ROWS)):
            schedule.read(row)
    return schedule


def pattern_deck():
    schedule = pattern_schedule()
    body = bit_checks(schedule) + disturb_checks(schedule)
    saves = ["v(vdd)"] + [f"v(q{b})" for b in range(WORD_BITS)] + row_nodes()
    lines = header("pattern bench: checkerboard and its inverse at 200 MHz")
    lines += stimulus(schedule) + [""] + macro_instance()
    lines += control(schedule.end(), body, saves)
    return lines


def address_word(row, second):
    nibble = (ROWS - 1 - row) if second else row
    word = nibble * 0x1111
    return word ^ (0x3C3C if second else 0x0F0F)


def address_schedule():
    schedule = Schedule()
    schedule.idle()
    for row in range(ROWS):
        schedule.write(row, address_word(row, False))
    schedule.read(ROWS - 1, checked=False)
    for row in range(ROWS):
        schedule.read(row)
    for row in reversed(range(ROWS)):
        schedule.write(row, address_word(row, True))
    for row in reversed(range(ROWS)):
        schedule.read(row)
    return schedule


def address_deck():
    schedule = address_schedule()
    body = bit_checks(schedule)
    saves = ["v(vdd)"] + [f"v(q{b})" for b in range(WORD_BITS)]
    lines = header("address bench: sixteen different words, up and down")
    lines += stimulus(schedule) + [""] + macro_instance()
    lines += control(schedule.end(), body, saves)
    return lines


def signal_checks(reads, schedule):
    """Signal of every column at SAE for each read, the worse side printed per read. Values at SAE
    are taken as SAE starts to rise (a tenth of VDD), before the latch kicks both inputs, with
    FIND ... WHEN: ngspice types a vector into AT=$&time with six digits, which after a long hold
    moves the time past the kick. Each bitline starts on its failing side (10 V for a 1, -10 V for
    a 0), and without an SAE edge the signal is set to -1 V."""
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
        "  let signal = 10",
        f"  foreach bit {BITS}",
        f"    {WANT}",
        "    let rbl = 20 * want - 10",
        "    meas tran rbl find v(xm.xcol{$bit}.rbl) when v(xm.sae)=tenth rise=1 td=$&t",
        "    let side = want * (vref_at - rbl) + (1 - want) * (rbl - vref_at)",
        "    if (side < signal)",
        "      let signal = side",
        "    end",
        "  end",
        "  if (tsae < 0)",
        "    let signal = -1",
        "  end",
        "  let signal_mv = signal * 1000",
        '  echo "signal_mv_read$&k = $&signal_mv"',
        "  let k = k + 1",
        "end",
    ]


def edge_log(reads, schedule, bits=BITS, wordline="xm.rwl", sae=None, pre_n=None):
    """One line per read with the clock and read-wordline edges, one with SAE's rise and fall and
    one with PRE_N's rise ahead of the read and its first fall after SAE rises, where the deck names
    them, and one per bit with Q's edge, for benches/pick/access_pick.py. Edges that are not found stay
    at -1, which the pick refuses."""
    sae_lines = []
    if sae:
        sae_lines = [
            "  let tsae_rise = -1",
            "  let tsae_fall = -1",
            f"  meas tran tsae_rise when v({sae})=half rise=1 td=$&t",
            "  if (tsae_rise > 0)",
            f"    meas tran tsae_fall when v({sae})=half fall=1 td=$&tsae_rise",
            "  end",
            '  echo "access_sae $&k $&tsae_rise $&tsae_fall"',
        ]
    if sae and pre_n:
        sae_lines += [
            "  let tpre_off = -1",
            "  let tpre_on = -1",
            f"  meas tran tpre_off when v({pre_n})=half rise=1 td=$&from",
            "  if (tsae_rise > 0)",
            f"    meas tran tpre_on when v({pre_n})=half fall=1 td=$&tsae_rise",
            "  end",
            '  echo "access_precharge $&k $&tpre_off $&tpre_on"',
        ]
    return [
        values("edge_at", [schedule.cycles[index]["t"] for index, _, _ in reads]),
        values("edge_row", [row for _, row, _ in reads], "{:d}"),
        values("edge_word", [word for _, _, word in reads], "{:d}"),
        "let k = 0",
        f"repeat {len(reads)}",
        "  let t = edge_at[k]",
        "  let from = t - 1n",
        "  let row = edge_row[k]",
        '  set row = "$&row"',
        "  let word = edge_word[k]",
        "  let tclk = -1",
        "  let trwl = -1",
        "  meas tran tclk when v(clk)=half rise=1 td=$&from",
        f"  meas tran trwl when v({wordline}$row)=half fall=1 td=$&t",
        '  echo "access_read $&k $&tclk $&trwl"',
        *sae_lines,
        f"  foreach bit {bits}",
        f"    {WANT}",
        "    let tq = -1",
        "    if (want > 0.5)",
        "      meas tran tq when v(q$bit)=half rise=1 td=$&t",
        "    else",
        "      meas tran tq when v(q$bit)=half fall=1 td=$&t",
        "    end",
        '    echo "access_bit $&k $bit $&tq"',
        "  end",
        "  let k = k + 1",
        "end",
        f'echo "access_reads_done {len(reads)}"',
    ]


def precharge_checks(reads, schedule):
    """Each column's RBL against VDD as PRE_N starts to rise for every read, at the end of the
    precharge that follows the read or write before it, ahead of PRE_N's own kick on the bitline.
    Each level starts 10 V low, so a measure that fails shows as volts; benches/pick/access_pick.py
    keeps the worst."""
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
        "      meas tran rbl find v(xm.xcol{$bit}.rbl) when v(xm.pre_n)=tenth rise=1 td=$&t",
        "    end",
        "    let below_mv = (vdd_level - rbl) * 1000",
        '    echo "precharge_bit $&k $bit $&below_mv"',
        "  end",
        "  let k = k + 1",
        "end",
    ]


def column_read_schedule():
    """Checkerboard and its inverse written to rows 3 and 12 and read back, so that on the second read
    half the Q outputs rise and half fall. The model bench runs the same reads in the model."""
    schedule = Schedule()
    first, second = 3, 12
    schedule.write(first, CHECKER)
    schedule.write(second, inverse(CHECKER))
    schedule.read(second, checked=False)
    schedule.read(first)
    return schedule


def column_read_deck(macro="semkeep_macro"):
    """The read bench on the whole macro, or on the same ports of the macro trimmed to the rows and
    columns that the bench opens and reads (cells/semkeep_macro_trim.sp)."""
    schedule = column_read_schedule()
    reads = schedule.expected_reads()
    body = edge_log(reads, schedule, sae="xm.sae", pre_n="xm.pre_n")
    body += signal_checks(reads, schedule) + precharge_checks(reads, schedule)

    # kickback at SAE on the last read: VREF against the bitline of a stored 0
    index, row, word = reads[-1]
    zero_bit = next(b for b in range(WORD_BITS) if not (word >> b) & 1)
    body += [
        "let tkick = -1",
        f"meas tran tkick when v(xm.sae)=tenth rise=1 td={ns(schedule.cycles[index]['t'])}",
        "if tkick > 0",
        "  let before = tkick - 50p",
        "  let after = tkick + 400p",
        "  meas tran vref_before find v(vref) at=$&before",
        "  meas tran vref_low min v(vref) from=$&tkick to=$&after",
        f"  meas tran rbl_before find v(xm.xcol{zero_bit}.rbl) at=$&before",
        f"  meas tran rbl_low min v(xm.xcol{zero_bit}.rbl) from=$&tkick to=$&after",
        "  let vref_kick_mv = (vref_before - vref_low) * 1000",
        "  let rbl_kick_mv = (rbl_before - rbl_low) * 1000",
        '  echo "vref_kick_mv = $&vref_kick_mv"',
        '  echo "rbl_kick_mv = $&rbl_kick_mv"',
        "else",
        '  echo "note: no SAE edge on the last read, so its kick is not measured"',
        "end",
    ]
    saves = ["v(vdd)", "v(clk)", "v(vref)", "v(xm.sae)", "v(xm.pre_n)"] + [f"v(q{b})" for b in range(WORD_BITS)]
    saves += [f"v(xm.xcol{b}.rbl)" for b in range(WORD_BITS)]
    saves += [f"v(xm.rwl{row})" for _, row, _ in reads]
    bench, cells = "column_read bench", MACRO_CELLS
    if macro != "semkeep_macro":
        bench += f" on {macro}"
        cells = tuple(cell for cell in MACRO_CELLS if cell != "semkeep_macro") + (macro,)
    lines = header(f"{bench}: read access, clock to Q and signal at SAE", cells)
    lines += stimulus(schedule) + [""] + macro_instance(macro)
    lines += control(schedule.end(), body, saves)
    return lines


ALL_ONES = 0xFFFF
POWER_ROWS = 4


def power_deck():
    """Continuous reads of checkerboard (half the bitlines discharge) and of all-ones words (every
    bitline discharges); benches/pick/power_pick.py keeps the worse."""
    schedule = Schedule()
    schedule.idle()
    windows = []
    # Every row holds the pattern, since unselected cells that store 1 draw current into a falling
    # RBL, but only four rows are read: the energy of one read does not change from row to row, and
    # the bench stays within CI's CPU budget. Fewer reads or writes do not keep the figure: at tt the
    # first three all-ones reads average 1.7% more than four, and writing only the four read rows of
    # checkerboard, before all sixteen are written with ones, leaves the all-ones power 1.1% lower.
    for name, word_of in (("checker", checkerboard), ("ones", lambda row: ALL_ONES)):
        for row in range(ROWS):
            schedule.write(row, word_of(row))
        start = schedule.next_edge
        for row in range(POWER_ROWS):
            schedule.read(row)
        windows.append((name, start, schedule.next_edge))
    schedule.idle()
    body = ["meas tran vwl_level find v(vwl) at=1n"]
    body.append(values("window_from", [start for _, start, _ in windows]))
    body.append(values("window_to", [stop for _, _, stop in windows]))
    # currents start at -1 A, so a window that fails to measure reads as more than a watt
    body.append("let k = 0")
    body.append(f"foreach data {' '.join(name for name, _, _ in windows)}")
    body += [
        "  let from = window_from[k]",
        "  let to = window_to[k]",
        "  let i_vdd = -1",
        "  let i_vwl = -1",
        "  meas tran i_vdd avg i(vdd) from=$&from to=$&to",
        "  meas tran i_vwl avg i(vwl) from=$&from to=$&to",
        "  let p_mw = -(i_vdd * vdd_level + i_vwl * vwl_level) * 1000",
        '  echo "power_reads $data $&p_mw"',
        "  let k = k + 1",
        "end",
        f'echo "power_period_ns {PERIOD * 1e9:g}"',
    ]
    saves = ["v(vdd)", "v(vwl)", "i(vdd)", "i(vwl)"]
    lines = header("power bench: continuous reads at 200 MHz, checkerboard and all-ones words")
    lines += stimulus(schedule) + [""] + macro_instance()
    lines += control(schedule.end(), body, saves)
    return lines


NEIGHBOURS = 3
MIDDLE = 1


def control_and_decoder():
    """The control block and row decoder wired as in the macro, for benches that hold drawn columns
    without the macro."""
    inputs = "clk re we " + " ".join(f"a{b}" for b in range(4)) + " " + " ".join(f"d{b}" for b in range(WORD_BITS))
    dq = " ".join(f"dq{b}" for b in range(WORD_BITS))
    address = " ".join(f"aq{b}" for b in range(4)) + " " + " ".join(f"aq{b}_n" for b in range(4))
    rwl = " ".join(f"rwl{r}" for r in range(ROWS))
    wwl = " ".join(f"wwl{r}" for r in range(ROWS))
    return [
        "* control and row decoder as in the macro",
        f"xctrl {inputs} pre_n sae {dq} {address} rden wren vdd 0 semkeep_ctrl",
        f"xrowdec {address} rden wren {rwl} {wwl} vdd vwl 0 semkeep_rowdec",
        "",
    ]


def neighbours_deck():
    """The drawn column between two neighbours, with the control and row decoder driving it: the
    middle column reads a 1 and a 0 while its neighbours read the opposite."""
    schedule = Schedule()
    first, second = 3, 12
    middle_one = 1 << MIDDLE
    schedule.write(first, middle_one)
    schedule.write(second, inverse(middle_one))
    schedule.read(second, checked=False)
    schedule.read(first)
    schedule.read(second)
    reads = schedule.expected_reads()
    body = edge_log(reads, schedule, str(MIDDLE), "rwl", sae="sae", pre_n="pre_n")

    rwl = " ".join(f"rwl{r}" for r in range(ROWS))
    wwl = " ".join(f"wwl{r}" for r in range(ROWS))
    columns = " ".join(f"dq{b}" for b in range(NEIGHBOURS)) + " vref " + " ".join(f"q{b}" for b in range(NEIGHBOURS))
    cells = ("semkeep_sense", "semkeep_column", "semkeep_column_x3", "semkeep_ctrl", "semkeep_rowdec")
    reference = [
        "* reference: three columns' share of the macro's 1 kOhm source and VREF reservoir",
        "vref_src vref_src 0 {vdd-0.25}",
        "xrref vref_src vref 0 rppd w=0.5u l=9.6u",
        "xcref 0 vref cap_cmim w=7.8u l=7.8u",
    ]
    lines = header("neighbours bench: the middle of three drawn columns reads against opposite data", cells, reference)
    lines += stimulus(schedule) + [""]
    lines += control_and_decoder() + [
        "* the drawn columns, and the enables' load from the thirteen columns that are not here: the",
        "* extracted wiring of one column (7.1 fF on SAE, 0.8 fF on PRE_N) and its gates by hand",
        "* (about 4 and 2.3 fF), thirteen times",
        f"xdut {rwl} {wwl} pre_n sae {columns} vdd 0 semkeep_column_x3",
        "xwsae sae 0 cparasitic c=145f",
        "xwpre pre_n 0 cparasitic c=40f",
        "",
        "* next stage on each Q",
    ]
    for b in range(NEIGHBOURS):
        lines.append(f"xlq{b} qn{b} q{b} vdd_bench 0 sg13g2_inv_1")
        lines.append(f"xwq{b} q{b} 0 cparasitic c=10f")
    saves = ["v(vdd)", "v(clk)", "v(sae)", "v(pre_n)"] + [f"v(q{b})" for b in range(NEIGHBOURS)]
    saves += [f"v(rwl{r})" for r in (first, second)]
    lines += control(schedule.end(), body, saves)
    return lines


def column_access_deck():
    """One drawn column behind the control and row decoder reads a 1 and a 0, short enough to run
    over mismatch samples: two writes, a read that only sets Q, and the two timed reads."""
    schedule = Schedule()
    first, second = 3, 12
    schedule.write(first, 1)
    schedule.write(second, 0)
    schedule.read(second, checked=False)
    schedule.read(first)
    schedule.read(second)
    reads = schedule.expected_reads()
    body = edge_log(reads, schedule, "0", "rwl", sae="sae")

    rwl = " ".join(f"rwl{r}" for r in range(ROWS))
    wwl = " ".join(f"wwl{r}" for r in range(ROWS))
    cells = ("semkeep_sense", "semkeep_column", "semkeep_ctrl", "semkeep_rowdec")
    reference = [
        "* reference, one column's share of the macro's 1 kOhm source and VREF reservoir",
        "vref_src vref_src 0 {vdd-0.25}",
        "xrref vref_src vref 0 rppd w=0.5u l=28u",
        "xcref 0 vref cap_cmim w=4.5u l=4.5u",
    ]
    lines = header("column_access bench: read access of one drawn column, short enough for mismatch", cells, reference)
    lines += stimulus(schedule) + [""]
    lines += control_and_decoder() + [
        "* the drawn column, and the enables' load from the fifteen columns that are not here: the",
        "* wiring of one column as extracted at 24aed3b (7.4 fF on SAE, 0.8 fF on PRE_N) and its",
        "* gates by hand (about 4 and 2.3 fF), fifteen times",
        f"xdut {rwl} {wwl} pre_n sae dq0 vref q0 vdd 0 semkeep_column",
        "xwsae sae 0 cparasitic c=171f",
        "xwpre pre_n 0 cparasitic c=47f",
        "",
        "* next stage on Q",
        "xlq0 qn0 q0 vdd_bench 0 sg13g2_inv_1",
        "xwq0 q0 0 cparasitic c=10f",
    ]
    saves = ["v(vdd)", "v(clk)", "v(sae)", "v(q0)"] + [f"v(rwl{r})" for r in (first, second)]
    lines += control(schedule.end(), body, saves)
    return lines


DECKS = {
    "pattern": pattern_deck,
    "address": address_deck,
    "column_read": column_read_deck,
    "column_read_trim": lambda: column_read_deck("semkeep_macro_trim"),
    "power": power_deck,
    "neighbours": neighbours_deck,
    "column_access": column_access_deck,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=HERE)
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    for name, build in DECKS.items():
        (args.out / f"{name}.sp").write_text("\n".join(build()))


if __name__ == "__main__":
    main()
