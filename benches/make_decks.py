#!/usr/bin/env python3
"""Write the macro benches (pattern, address, column_read, retention, retention_ones, power) as plain ngspice decks."""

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


class Schedule:
    """Cycles of the macro port: each has a rising-edge time and one operation."""

    def __init__(self):
        self.cycles = []
        self.next_edge = FIRST_EDGE

    def add(self, op, row=0, word=0):
        self.cycles.append({"t": self.next_edge, "op": op, "row": row, "word": word})
        self.next_edge += PERIOD

    def write(self, row, word):
        self.add("W", row, word)

    def read(self, row):
        self.add("R", row)

    def idle(self):
        self.add("N")

    def stop_clock(self, seconds):
        # CLK stays low; the next edge comes this much later than it would have
        self.next_edge += seconds

    def end(self):
        return self.next_edge

    def expected_reads(self):
        """(cycle, row, word) for every read, with the word last written to that row."""
        memory = {}
        reads = []
        for index, cycle in enumerate(self.cycles):
            if cycle["op"] == "W":
                memory[cycle["row"]] = cycle["word"]
            elif cycle["op"] == "R":
                reads.append((index, cycle["row"], memory.get(cycle["row"])))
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


def header(title):
    return [
        f"* Semkeep {title}",
        "* Written by benches/make_decks.py; edit the script, not this file.",
        "",
        ".include ../cells/semkeep_sense.sp",
        ".include ../cells/semkeep_column.sp",
        ".include ../cells/semkeep_ctrl.sp",
        ".include ../cells/semkeep_rowdec.sp",
        ".include ../cells/semkeep_macro.sp",
        "",
        "* supplies; the input buffers and Q loads have their own",
        "vdd vdd 0 {vdd}",
        "vwl vwl 0 {vwl}",
        "vbench vdd_bench 0 {vdd}",
        "",
        "* reference, VDD - 250 mV behind about 1 kOhm",
        "vref_src vref_src 0 {vdd-0.25}",
        "xrref vref_src vref 0 rppd w=0.5u l=1.8u",
        "",
    ]


def macro_instance():
    inputs = "clk re we " + " ".join(f"a{b}" for b in range(4)) + " " + " ".join(f"d{b}" for b in range(WORD_BITS))
    outputs = " ".join(f"q{b}" for b in range(WORD_BITS))
    lines = ["* macro", f"xm {inputs} vref {outputs} vdd vwl 0 semkeep_macro", "", "* next stage on each Q"]
    for b in range(WORD_BITS):
        lines.append(f"xlq{b} qn{b} q{b} vdd_bench 0 sg13g2_inv_1")
        lines.append(f"xwq{b} q{b} 0 cparasitic c=10f")
    return lines


# Gear with the default reltol ran the pattern bench 2.4 times faster than reltol=1e-4, with the same bits
FAST = "option method=gear"
# the holds integrate picoampere leakage on femtofarads, so they get tight tolerances
HOLD = "option method=gear reltol=1e-4 abstol=1e-14"


def control(stop, max_step, body, saves, options=FAST):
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
        ".endc",
        ".end",
        "",
    ]


def bit_checks(schedule, prefix):
    """Compare every bit of every read with the word last written to its row."""
    # A measure that fails keeps the value its vector had before, so each starts at half, which is
    # neither above nor below half and counts as a wrong bit.
    lines = ["let correct = 0", "let wrong = 0"]
    for number, (index, row, word) in enumerate(schedule.expected_reads()):
        t = schedule.cycles[index]["t"] + SAMPLE_AFTER
        for b in range(WORD_BITS):
            name = f"{prefix}{number}_{b}"
            lines.append(f"let {name} = half")
            lines.append(f"meas tran {name} find v(q{b}) at={ns(t)}")
            test = "gt" if (word >> b) & 1 else "lt"
            lines.append(f"let hit = {name} {test} half")
            lines.append("let correct = correct + hit")
            lines.append("let wrong = wrong + 1 - hit")
    return lines


def deselected_windows(schedule, op):
    """Per row, the spans in which it is not the selected row of an operation op."""
    windows = {}
    for row in range(ROWS):
        start = 0.5e-9
        for index, cycle in enumerate(schedule.cycles):
            if cycle["op"] == op and cycle["row"] == row:
                if cycle["t"] > start:
                    windows.setdefault(row, []).append((start, cycle["t"]))
                start = cycle["t"] + PERIOD
        windows.setdefault(row, []).append((start, schedule.end()))
    return windows


def worst_over_spans(schedule, op, node, kind, result):
    """The lowest (min) or highest (max) of one node per row, over the spans where the row is idle."""
    # each measure starts on the failing side (-10 V for a min, 10 V for a max), so one that fails
    # shows as a violation instead of leaving the running worst where it was
    compare = "<" if kind == "min" else ">"
    lines = [f"let {result} = {10 if kind == 'min' else -10}"]
    for row, spans in deselected_windows(schedule, op).items():
        for number, (start, stop) in enumerate(spans):
            name = f"{op.lower()}{kind}{row}_{number}"
            lines.append(f"let {name} = {-10 if kind == 'min' else 10}")
            lines.append(f"meas tran {name} {kind} v(xm.{node}{row}) from={ns(start)} to={ns(stop)}")
            lines.append(f"if ({name} {compare} {result})")
            lines.append(f"let {result} = {name}")
            lines.append("end")
    return lines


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


def pattern_deck():
    schedule = Schedule()
    schedule.idle()
    for invert in (False, True):
        for row in range(ROWS):
            schedule.write(row, checkerboard(row, invert))
        for row in range(ROWS):
            schedule.read(row)
    body = bit_checks(schedule, "p")
    body += ['echo "bits_correct = $&correct"', 'echo "bits_wrong = $&wrong"']
    body += disturb_checks(schedule)
    saves = ["v(vdd)"] + [f"v(q{b})" for b in range(WORD_BITS)] + row_nodes()
    lines = header("pattern bench: checkerboard and its inverse at 200 MHz")
    lines += stimulus(schedule) + [""] + macro_instance()
    lines += control(schedule.end(), 1e-9, body, saves)
    return lines


def address_word(row, second):
    nibble = (ROWS - 1 - row) if second else row
    word = nibble * 0x1111
    return word ^ (0x3C3C if second else 0x0F0F)


def address_deck():
    schedule = Schedule()
    schedule.idle()
    for row in range(ROWS):
        schedule.write(row, address_word(row, False))
    for row in range(ROWS):
        schedule.read(row)
    for row in reversed(range(ROWS)):
        schedule.write(row, address_word(row, True))
    for row in reversed(range(ROWS)):
        schedule.read(row)
    body = bit_checks(schedule, "a")
    body += ['echo "bits_correct = $&correct"', 'echo "bits_wrong = $&wrong"']
    saves = ["v(vdd)"] + [f"v(q{b})" for b in range(WORD_BITS)]
    lines = header("address bench: sixteen different words, up and down")
    lines += stimulus(schedule) + [""] + macro_instance()
    lines += control(schedule.end(), 1e-9, body, saves)
    return lines


def sae_start(index, schedule):
    # The latch kicks both inputs by a few hundred millivolts within 0.1 ns of SAE, so the signal is
    # taken as SAE starts to rise (a tenth of VDD), before its tail conducts. Values at that moment are
    # measured with FIND ... WHEN, never with AT=$&time: ngspice types a vector into a command with six
    # digits, which after a 120 us hold moves the time by up to 0.5 ns, past the kick.
    t = schedule.cycles[index]["t"]
    return f"when v(xm.sae)=tenth rise=1 td={ns(t)}"


def sense_time(index, schedule, name):
    return f"meas tran {name} {sae_start(index, schedule)}"


def signal_lines(index, row, word, schedule, tag):
    """Signal of every column at SAE for one read, the worse side kept in sig_TAG. Without an SAE
    edge every measure fails and keeps its starting value, and the signal is set to -1 V."""
    lines = [f"let tsae_{tag} = -1", f"let vref_{tag} = 0"]
    lines.append(sense_time(index, schedule, f"tsae_{tag}"))
    at_sae = sae_start(index, schedule)
    lines.append(f"meas tran vref_{tag} find v(vref) {at_sae}")
    lines.append(f"let sig_{tag} = 10")
    for b in range(WORD_BITS):
        name = f"rbl_{tag}_{b}"
        lines.append(f"let {name} = 0")
        lines.append(f"meas tran {name} find v(xm.xcol{b}.rbl) {at_sae}")
        if (word >> b) & 1:
            lines.append(f"let s = vref_{tag} - {name}")
        else:
            lines.append(f"let s = {name} - vref_{tag}")
        lines.append(f"if (s < sig_{tag})")
        lines.append(f"let sig_{tag} = s")
        lines.append("end")
    lines.append(f"if (tsae_{tag} < 0)")
    lines.append(f"let sig_{tag} = -1")
    lines.append("end")
    return lines


def column_read_deck():
    schedule = Schedule()
    schedule.idle()
    first, second = 3, 12
    schedule.write(first, CHECKER)
    schedule.write(second, inverse(CHECKER))
    schedule.read(second)
    schedule.read(first)
    schedule.read(second)
    schedule.idle()
    reads = schedule.expected_reads()
    body = []
    worst = "let t_access = 0"
    body.append(worst)
    for number, (index, row, word) in enumerate(reads[1:], start=1):
        t = schedule.cycles[index]["t"]
        # a missing edge keeps its starting value and gives an access of about a second
        body.append(f"let trwl{number} = 0")
        body.append(f"meas tran trwl{number} when v(xm.rwl{row})=half fall=1 td={ns(t)}")
        for b in range(WORD_BITS):
            name = f"tq{number}_{b}"
            edge = "rise" if (word >> b) & 1 else "fall"
            body.append(f"let {name} = 1")
            body.append(f"meas tran {name} when v(q{b})=half {edge}=1 td={ns(t)}")
            body.append(f"let d = {name} - trwl{number}")
            body.append("if (d > t_access)")
            body.append("let t_access = d")
            body.append("end")
        body += signal_lines(index, row, word, schedule, f"r{number}")
        body.append(f"let signal_r{number}_mv = sig_r{number} * 1000")
        body.append(f'echo "signal_read{number}_mv = $&signal_r{number}_mv"')

    # kickback at SAE on the last read: VREF against the bitline of a stored 0
    index, row, word = reads[-1]
    zero_bit = next(b for b in range(WORD_BITS) if not (word >> b) & 1)
    body.append("let before = tsae_r2 - 50p")
    body.append("let after = tsae_r2 + 400p")
    body.append("meas tran vref_before find v(vref) at=$&before")
    body.append("meas tran vref_low min v(vref) from=$&tsae_r2 to=$&after")
    body.append(f"meas tran rbl_before find v(xm.xcol{zero_bit}.rbl) at=$&before")
    body.append(f"meas tran rbl_low min v(xm.xcol{zero_bit}.rbl) from=$&tsae_r2 to=$&after")
    # column 0 holds a 1 in the first row, read second
    body.append(f"meas tran sn_at_sae find v(xm.xcol0.xc{first}.sn) {sae_start(reads[1][0], schedule)}")
    body.append("let t_access_ns = t_access * 1e9")
    body.append("let vref_kick_mv = (vref_before - vref_low) * 1000")
    body.append("let rbl_kick_mv = (rbl_before - rbl_low) * 1000")
    body.append('echo "t_access_ns = $&t_access_ns"')
    body.append('echo "vref_kick_mv = $&vref_kick_mv"')
    body.append('echo "rbl_kick_mv = $&rbl_kick_mv"')
    body.append('echo "sn_one_at_sae_v = $&sn_at_sae"')
    saves = ["v(vdd)", "v(vref)", "v(xm.sae)"] + [f"v(q{b})" for b in range(WORD_BITS)]
    saves += [f"v(xm.xcol{b}.rbl)" for b in range(WORD_BITS)]
    saves += [f"v(xm.rwl{r})" for r in (first, second)]
    saves += [f"v(xm.xcol{b}.xc{first}.sn)" for b in range(2)]
    lines = header("column_read bench: read access and signal at SAE")
    lines += stimulus(schedule) + [""] + macro_instance()
    lines += control(schedule.end(), 1e-9, body, saves)
    return lines


RETENTION_HOLDS_US = (0.0, 20.0, 50.0, 120.0)
SIGNAL_LIMIT_MV = 100.0
ALL_ONES = 0xFFFF


def hold_until(schedule, start, hold, cycles_before):
    """Stop the clock so that a read comes hold after start, with cycles_before cycles ahead of it."""
    gap = start + hold * 1e-6 - schedule.end() - cycles_before * PERIOD
    if gap > 0:
        schedule.stop_clock(gap)


def retention_deck():
    schedule = Schedule()
    schedule.idle()
    tested, inverse_row = 0, 1
    others = range(2, ROWS)

    def write_others():
        # the tested word, freshly written, in the other rows, so unselected cells that store 1 feed
        # RBL at full strength; the inverse row last, so each WBL holds the level opposite the tested cell
        for row in others:
            schedule.write(row, CHECKER)
        schedule.write(inverse_row, inverse(CHECKER))

    write_others()
    schedule.write(tested, CHECKER)
    written = schedule.cycles[-1]["t"]
    schedule.write(inverse_row, inverse(CHECKER))
    schedule.idle()
    reads = []
    for hold in RETENTION_HOLDS_US:
        if hold > 0:
            hold_until(schedule, written, hold, len(others) + 1)
            write_others()
        schedule.read(tested)
        reads.append((len(schedule.cycles) - 1, hold))
    schedule.idle()

    body = []
    for number, (index, hold) in enumerate(reads):
        body += signal_lines(index, tested, CHECKER, schedule, f"h{number}")
        body.append(f"let signal_h{number}_mv = sig_h{number} * 1000")
        body.append(f'echo "signal_hold{number}_mv = $&signal_h{number}_mv"')

    # hold time at which the worse signal falls to the limit, on a straight line between the two reads
    # around it; the simulated crossing lies somewhere between those reads. With no read below the
    # limit, the figure is the last hold, a lower bound.
    body.append(f"let limit = {SIGNAL_LIMIT_MV}")
    body.append(f"let t_retention = {RETENTION_HOLDS_US[-1]}")
    body.append("let found = 0")
    for number in range(len(reads) - 1, 0, -1):
        h0, h1 = RETENTION_HOLDS_US[number - 1], RETENTION_HOLDS_US[number]
        s0, s1 = f"signal_h{number - 1}_mv", f"signal_h{number}_mv"
        body.append(f"if ({s1} < limit)")
        body.append(f"let t_retention = {h0} + ({h1} - {h0}) * ({s0} - limit) / ({s0} - {s1})")
        body.append("let found = 1")
        body.append("end")
    body.append("if (signal_h0_mv < limit)")
    body.append("let t_retention = 0")
    body.append("end")
    twenty = RETENTION_HOLDS_US.index(20.0)
    body.append(f"let signal_mv = signal_h{twenty}_mv")
    body.append('echo "t_retention_us = $&t_retention"')
    body.append('echo "retention_crossing_found = $&found"')
    body.append('echo "signal_mv = $&signal_mv"')
    saves = ["v(vdd)", "v(vref)", "v(xm.sae)"] + [f"v(xm.xcol{b}.rbl)" for b in range(WORD_BITS)]
    lines = header("retention bench: reads after holds with the clock stopped")
    lines += stimulus(schedule) + [""] + macro_instance()
    lines += control(schedule.end(), 20e-9, body, saves, HOLD)
    return lines


def retention_ones_deck():
    """All-ones in every row: the aged row read with fifteen fresh 1s on each RBL and sixteen
    conducting cells on its RWL."""
    schedule = Schedule()
    schedule.idle()
    tested = 0
    others = range(1, ROWS)
    schedule.write(tested, ALL_ONES)
    written = schedule.cycles[-1]["t"]
    reads = []
    for hold in (0.0, 20.0):
        if hold > 0:
            hold_until(schedule, written, hold, len(others))
        for row in others:
            schedule.write(row, ALL_ONES)
        schedule.read(tested)
        reads.append(len(schedule.cycles) - 1)
        if hold == 0:
            # the data register loads on writes only, so a word of 0s in the last row puts every WBL
            # opposite the stored 1s for the hold; that row is written with 1s again before the read
            schedule.write(others[-1], 0)
            schedule.idle()
    schedule.idle()

    body = []
    for number, index in enumerate(reads):
        body += signal_lines(index, tested, ALL_ONES, schedule, f"h{number}")
        body.append(f"let signal_h{number}_mv = sig_h{number} * 1000")
        body.append(f'echo "signal_hold{number}_mv = $&signal_h{number}_mv"')
        # the selected read wordline's rise at SAE, from the current of sixteen cells; 10 V if it fails
        body.append(f"let rwl_h{number} = 10")
        body.append(f"meas tran rwl_h{number} find v(xm.rwl{tested}) {sae_start(index, schedule)}")
        body.append(f"let rwl_h{number}_mv = rwl_h{number} * 1000")
        body.append(f'echo "rwl_at_sae_hold{number}_mv = $&rwl_h{number}_mv"')
    body.append("let signal_mv = signal_h1_mv")
    body.append('echo "signal_mv = $&signal_mv"')
    saves = ["v(vdd)", "v(vref)", "v(xm.sae)", f"v(xm.rwl{tested})"]
    saves += [f"v(xm.xcol{b}.rbl)" for b in range(WORD_BITS)]
    lines = header("retention_ones bench: an all-ones row read after 20 us among fresh all-ones rows")
    lines += stimulus(schedule) + [""] + macro_instance()
    lines += control(schedule.end(), 20e-9, body, saves, HOLD)
    return lines


def power_deck():
    schedule = Schedule()
    schedule.idle()
    for row in range(ROWS):
        schedule.write(row, checkerboard(row))
    start = schedule.next_edge
    for row in range(ROWS):
        schedule.read(row)
    stop = schedule.next_edge
    schedule.idle()
    body = [
        f"meas tran i_vdd avg i(vdd) from={ns(start)} to={ns(stop)}",
        f"meas tran i_vwl avg i(vwl) from={ns(start)} to={ns(stop)}",
        "meas tran vwl_level find v(vwl) at=1n",
        "let power_mw = -(i_vdd * vdd_level + i_vwl * vwl_level) * 1000",
        'echo "power_mw = $&power_mw"',
    ]
    saves = ["v(vdd)", "v(vwl)", "i(vdd)", "i(vwl)"]
    lines = header("power bench: continuous checkerboard reads at 200 MHz")
    lines += stimulus(schedule) + [""] + macro_instance()
    lines += control(schedule.end(), 1e-9, body, saves)
    return lines


DECKS = {
    "pattern": pattern_deck,
    "address": address_deck,
    "column_read": column_read_deck,
    "retention": retention_deck,
    "retention_ones": retention_ones_deck,
    "power": power_deck,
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
