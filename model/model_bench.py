#!/usr/bin/env python3
"""Model bench at one corner: block runs give the model its parameters, the model reads in Icarus, the
transistors read the same case, and the two access times are compared."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HERE = ROOT / "model"
BENCHES = ROOT / "benches"

sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES / "pick"))
from access_pick import figures as access_figures, parse_edges  # noqa: E402
from make_decks import column_read_schedule  # noqa: E402
from runlog import PickError, number  # noqa: E402

# blocks that $SIGNOFF_NETLIST carries; a deck's own include of them is dropped
LISTED = {"semkeep_column", "semkeep_sense", "semkeep_ctrl", "semkeep_timing", "semkeep_rowdec"}
# the transistor read is the column_read bench's deck, run here again at the same corner
DECK_FILES = {"column": HERE / "model_column.sp", "timing": HERE / "model_timing.sp",
              "cell": HERE / "model_cell.sp", "sense": HERE / "model_sense.sp",
              "pulse": HERE / "model_sense_width.sp", "read": BENCHES / "column_read.sp"}
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
DELAYS = ("t_clk_wwl_ns", "t_clk_rwl_ns", "t_rwl_sae_ns")
TIMING = DELAYS + ("t_sae_width_ns", "t_sae_width_short_ns", "t_cut_ns")
# SAE widths of the long and the short read that differ by less than this are one width, so CLK
# falling did not end SAE
SAME_WIDTH_NS = 0.05
DELTAS = 8
LEVELS = 9
HOLD_POINTS = 18
TIMEOUT_S = 1800


# deck assembly

def assemble(deck, header, netlist, kit_cells, c_rbl_ff=None):
    """The deck with the corner's header and netlist in place of its own includes of listed blocks;
    any other include is made absolute. The kit's cells come after the netlist, whose copies win."""
    lines = deck.read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}", f".include {kit_cells}"]
    for line in lines[1:]:
        if c_rbl_ff is not None and re.match(r"\.param c_rbl\s*=", line):
            line = f".param c_rbl = {c_rbl_ff:.4g}f"
        found = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if found:
            target = (deck.parent / found.group(1)).resolve()
            if target.stem in LISTED:
                continue
            line = f".include {target}"
        out.append(line)
    return "\n".join(out) + "\n"


def simulate(name, folder, header, netlist, c_rbl_ff=None, finished=None):
    """Run one deck in the run folder and return its log. Any ngspice error stops the bench, except
    after the line `finished` in the log: the simulation has then run, and errors there belong to
    measures that found no edge, whose figures are refused later."""
    deck = folder / f"{name}.sp"
    kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    if not kit_cells.is_file():
        raise PickError(f"no kit cell netlist at {kit_cells}")
    deck.write_text(assemble(DECK_FILES[name], header, netlist, kit_cells, c_rbl_ff))
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                timeout=TIMEOUT_S)
    text = log.read_text()
    if result.returncode != 0:
        raise PickError(f"ngspice stopped on {deck.name} (exit {result.returncode}); see {log}")
    # A measure that finds no edge keeps its failing starting value, which the readers refuse.
    for line in text.splitlines():
        if finished and line.startswith(finished):
            break
        if re.match(r"\s*error\b", line, re.IGNORECASE) and not re.match(r"\s*error: measure\b", line, re.IGNORECASE):
            raise PickError(f"{deck.name}: {line.strip()}")
    else:
        if finished:
            raise PickError(f"{deck.name} did not finish its reads")
    return text


# block-run readers

def named_values(text, names):
    """Each 'name = value' exactly once."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in names:
            if words[0] in values:
                raise PickError(f"{words[0]} printed twice")
            values[words[0]] = number(words[2], line)
    missing = [name for name in names if name not in values]
    if missing:
        raise PickError(f"missing {', '.join(missing)}")
    return values


def parse_timing(text):
    values = named_values(text, TIMING)
    for name in DELAYS:
        if not 0 < values[name] < 10:
            raise PickError(f"{name} = {values[name]} is not a delay within the 10 ns high phase")
    for name in ("t_sae_width_ns", "t_sae_width_short_ns"):
        if not 0 < values[name] < 12:
            raise PickError(f"{name} = {values[name]}: no SAE pulse in that read")
    if not -10 < values["t_cut_ns"] < 10:
        raise PickError(f"t_cut_ns = {values['t_cut_ns']}: no SAE fall near CLK's on the short read")
    return values


def sae_end(timing):
    """SAE's own width, and the delay from CLK falling to SAE falling if CLK ends SAE, else None.
    The long read keeps CLK high past SAE's own end; the short read drops CLK 4 ns after its edge."""
    own = timing["t_sae_width_ns"]
    short = timing["t_sae_width_short_ns"]
    if short > own + SAME_WIDTH_NS:
        raise PickError(f"SAE is wider on the short read ({short} ns) than on the long one ({own} ns)")
    if short > own - SAME_WIDTH_NS:
        return own, None
    if timing["t_cut_ns"] <= 0:
        raise PickError("SAE ended early on the short read, but before CLK fell")
    return own, timing["t_cut_ns"]


def lines_of(text, key, fields):
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == key:
            if len(words) != fields + 1:
                raise PickError(f"garbled line: {line!r}")
            rows.append([number(word, line) for word in words[1:]])
    return rows


def parse_drop(text):
    """{storage node: [(time ns, drop mV)]} from 'drop SN DELTA_NS MV T_RWL' lines, one level after
    another, each with the same times."""
    rows = lines_of(text, "drop", 4)
    if len(rows) != LEVELS * DELTAS:
        raise PickError(f"{len(rows)} drop lines, {LEVELS * DELTAS} expected")
    table = {}
    for start in range(0, len(rows), DELTAS):
        block = rows[start:start + DELTAS]
        nodes = {row[0] for row in block}
        starts = {row[3] for row in block}
        if len(nodes) != 1 or len(starts) != 1:
            raise PickError("a level's drop lines disagree on its storage node or read time")
        if not 4e-9 < starts.pop() < 6e-9:
            raise PickError("the read wordline edge was not found where the deck puts it")
        times = [row[1] for row in block]
        drops = [row[2] for row in block]
        if times != sorted(times) or len(set(times)) != len(times):
            raise PickError("drop times out of order")
        if any(not -100 < drop < 2000 for drop in drops):
            raise PickError("a bitline drop outside the supplies")
        node = block[0][0]
        if node in table:
            raise PickError(f"storage node {node} twice")
        table[node] = list(zip(times, drops))
    grids = {tuple(t for t, _ in points) for points in table.values()}
    if len(grids) != 1:
        raise PickError("levels use different times")
    if list(table) != sorted(table):
        raise PickError("storage nodes do not rise with the write level")
    return table


def parse_sense(text):
    """[(signal mV, decision ns)] sorted by signal, from 'decide SIGNAL_MV NS T_SAE T_Q' lines."""
    rows = lines_of(text, "decide", 4)
    if len(rows) < 4:
        raise PickError(f"{len(rows)} decisions logged")
    points = []
    for signal, decide, t_sae, t_q in rows:
        # a signal that failed to measure keeps its starting 9 V
        if not -1000 < signal < 1000:
            raise PickError(f"no signal measured at SAE ({signal} mV)")
        if t_sae <= 0 or t_q <= t_sae or not 0 < decide < 4:
            raise PickError(f"no decision within the cycle at {signal} mV")
        points.append((signal, decide))
    return both_sides(points, "decisions")


def both_sides(points, what):
    """points [(signal mV, value)] sorted by signal, refused unless they lie on both sides of VREF
    at distinct signals."""
    negative = sum(1 for signal, _ in points if signal < 0)
    if negative == 0 or negative == len(points):
        raise PickError(f"{what} on one side of VREF only")
    points = sorted(points)
    if len({signal for signal, _ in points}) != len(points):
        raise PickError(f"two {what} at the same signal")
    return points


def parse_pulse(text):
    """[(signal mV, shortest SAE that read, ns)] sorted by signal, from 'sae_min SIGNAL_MV READ_NS
    LOST_NS PRESET_LOST' lines. LOST_NS is the longest pulse that did not read, or -1 if all read."""
    rows = lines_of(text, "sae_min", 4)
    if len(rows) < 4:
        raise PickError(f"{len(rows)} shortest SAE pulses logged")
    points = []
    for signal, read, lost, preset_lost in rows:
        if preset_lost != 0:
            raise PickError(f"the presetting read did not set Q at {signal} mV")
        if not 0 < read < 4:
            raise PickError(f"no SAE pulse read at {signal} mV")
        if lost != -1 and not 0 <= lost < read:
            raise PickError(f"at {signal} mV a {lost} ns pulse was lost and a {read} ns one read")
        points.append((signal, read))
    return both_sides(points, "SAE pulse searches")


def parse_column(text):
    """C_RBL in fF and the hold curves [(age us, one V, zero V)]."""
    reads = lines_of(text, "rbl_read", 3)
    if len(reads) != 1:
        raise PickError(f"{len(reads)} bitline reads logged")
    t_down, charge_fc, drop_mv = reads[0]
    if t_down <= 0 or charge_fc <= 0 or drop_mv < 10:
        raise PickError("the bitline read was not found, or moved the bitline too little to time")
    holds = lines_of(text, "hold", 4)
    if len(holds) != HOLD_POINTS:
        raise PickError(f"{len(holds)} hold points, {HOLD_POINTS} expected")
    if len({row[0] for row in holds}) != 1 or holds[0][0] <= 0:
        raise PickError("the write wordline edge was not found")
    curve = [(age, one, zero) for _, age, one, zero in holds]
    ages = [age for age, _, _ in curve]
    if ages != sorted(ages) or len(set(ages)) != len(ages):
        raise PickError("hold ages out of order")
    if any(not -1 < value < 3 for _, one, zero in curve for value in (one, zero)):
        raise PickError("a storage node outside the supplies")
    return charge_fc / drop_mv * 1000, curve


def write_parameters(path, corner, vdd, timing, c_rbl, drop, decide, pulse, hold):
    width, cut = sae_end(timing)
    lines = [
        f"# Semkeep model parameters at {corner}, written by model/model_bench.py from the block runs",
        f"corner {corner}",
        f"vdd {vdd:g}",
        f"t_clk_rwl_ns {timing['t_clk_rwl_ns']:.6g}",
        f"t_rwl_sae_ns {timing['t_rwl_sae_ns']:.6g}",
        f"t_sae_width_ns {width:.6g}",
        f"t_cut_ns {'none' if cut is None else f'{cut:.6g}'}",
        f"c_rbl_ff {c_rbl:.6g}",
        f"sn_one_v {hold[0][1]:.6g}",
        f"sn_zero_v {hold[0][2]:.6g}",
    ]
    lines += [f"hold_one {age:g} {one:.6g}" for age, one, _ in hold]
    lines += [f"hold_zero {age:g} {zero:.6g}" for age, _, zero in hold]
    lines += [f"decide {signal:.6g} {ns:.6g}" for signal, ns in decide]
    lines += [f"sae_min {signal:.6g} {ns:.6g}" for signal, ns in pulse]
    for node in sorted(drop):
        lines += [f"drop {node:.6g} {delta:g} {mv:.6g}" for delta, mv in drop[node]]
    path.write_text("\n".join(lines) + "\n")


# the model's read in Icarus

def write_schedule(path):
    lines = [f"{cycle['t'] * 1e9:.4f} {cycle['op']} {cycle['row']} {cycle['word']}" for cycle in column_read_schedule().cycles]
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, parameters, vdd, vwl):
    schedule = folder / "schedule.txt"
    write_schedule(schedule)
    binary = folder / "model_tb.vvp"
    compile_ = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model/semkeep.sv"),
                               str(HERE / "model_tb.sv")], capture_output=True, text=True, timeout=TIMEOUT_S)
    if compile_.returncode != 0:
        raise PickError(f"iverilog: {compile_.stdout}{compile_.stderr}")
    result = subprocess.run(["vvp", "-n", str(binary), f"+semkeep_params={parameters}", f"+vdd={vdd}", f"+vwl={vwl}",
                             f"+schedule={schedule}"], capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise PickError(f"the model run failed; see {folder / 'model.log'}")
    return result.stdout


def model_counts(text):
    return {name: int(value) for name, value in named_values(text, ("model_lost_bits", "model_timing_errors")).items()}


def sae_margin(text):
    """The model's narrowest margin of SAE over the pulse a bit needed, in ns."""
    margin = named_values(text, ("model_sae_margin_ns",))["model_sae_margin_ns"]
    if not -10 < margin < 10:
        raise PickError(f"model_sae_margin_ns = {margin}: no bit was judged")
    return margin


# comparison

def error_pct(model_ns, transistor_ns):
    """The model's access against the transistors', in percent of the transistors'."""
    if transistor_ns <= 0 or model_ns <= 0:
        raise PickError("an access time that is not positive")
    return abs(model_ns - transistor_ns) / transistor_ns * 100


def read_figures(text, who):
    """Access and clock to Q of a read log, or the reason there are none."""
    try:
        return access_figures(parse_edges(text)), None
    except PickError as error:
        return None, f"{who} read: {error}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vwl = float(os.environ["SIGNOFF_VWL"])
    except (KeyError, ValueError) as error:
        print(f"error: model_bench: corner environment incomplete ({error})")
        return 1

    try:
        logs = {"column": simulate("column", folder, header, netlist)}
        c_rbl, hold = parse_column(logs["column"])
        logs["cell"] = simulate("cell", folder, header, netlist, c_rbl)
        for name in ("timing", "sense", "pulse"):
            logs[name] = simulate(name, folder, header, netlist)
        logs["read"] = simulate("read", folder, header, netlist, finished="access_reads_done")
        timing = parse_timing(logs["timing"])
        drop = parse_drop(logs["cell"])
        decide = parse_sense(logs["sense"])
        pulse = parse_pulse(logs["pulse"])
        width, cut = sae_end(timing)
        parameters = folder / "parameters.txt"
        write_parameters(parameters, corner, vdd, timing, c_rbl, drop, decide, pulse, hold)
        model_log = run_model(folder, parameters, vdd, vwl)
        counts = model_counts(model_log)
        margin = sae_margin(model_log)
    except (PickError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: model_bench: {error}")
        return 1

    # parameters, for the record
    for name in DELAYS:
        print(f"{name} = {timing[name]:.6g}")
    print(f"t_sae_width_ns = {width:.6g}")
    if cut is None:
        print("note: CLK falling does not end SAE")
    else:
        print(f"t_cut_ns = {cut:.6g}")
    print(f"sae_min_ns = {max(ns for _, ns in pulse):.6g}")
    print(f"c_rbl_ff = {c_rbl:.6g}")
    print(f"sn_one_v = {hold[0][1]:.6g}")
    print(f"sn_zero_v = {hold[0][2]:.6g}")
    print(f"model_lost_bits = {counts['model_lost_bits']}")
    print(f"model_timing_errors = {counts['model_timing_errors']}")
    print(f"model_sae_margin_ns = {margin:.6g}")

    # A read that did not finish leaves its figures out, and the rows on them fail; the bench
    # itself ran, so it still ends well.
    model, model_error = read_figures(model_log, "model")
    transistor, transistor_error = read_figures(logs["read"], "transistor")
    if model:
        print(f"t_access_ns = {model['t_access_ns']:.6g}")
        print(f"clk_to_q_ns = {model['clk_to_q_ns']:.6g}")
    if transistor:
        print(f"transistor_t_access_ns = {transistor['t_access_ns']:.6g}")
        print(f"transistor_clk_to_q_ns = {transistor['clk_to_q_ns']:.6g}")
    if model and transistor:
        print(f"access_error_pct = {error_pct(model['t_access_ns'], transistor['t_access_ns']):.6g}")
        print(f"clk_to_q_error_pct = {error_pct(model['clk_to_q_ns'], transistor['clk_to_q_ns']):.6g}")
    for error in (model_error, transistor_error):
        if error:
            print(f"note: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
