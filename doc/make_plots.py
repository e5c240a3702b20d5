#!/usr/bin/env python3
"""Datasheet plots from a signoff build folder: retention at ff_hot, sense-latch offset and read access."""

import argparse
import collections
import math
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "pick"))
import access_pick  # noqa: E402
import retention_pick  # noqa: E402
from runlog import PickError, number  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
BLOCKS = {"semkeep_column": "column", "semkeep_sense": "latch", "semkeep_column_x3": "three columns"}
RETENTION_LIMIT_MV = retention_pick.LIMIT_MV
OFFSET_SIGMA_LIMIT_MV = 10.0
ACCESS_LIMIT_NS = 3.5
ACCESS_STRETCH_NS = 2.5
DPI = 100

Curve = collections.namedtuple("Curve", "vdd temp reads")
Series = collections.namedtuple("Series", "label values")


# run folders

def run_folder(bench, name):
    folder = Path(bench) / name
    if not folder.is_dir():
        raise PickError(f"no run folder {folder}")
    return folder


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PickError(f"cannot read {path}: {error.strerror}") from None


def run_log(folder):
    return read_text(Path(folder) / "run.log")


def conditions(text):
    """(vdd, temp) from the title line that signoff writes at the top of every deck."""
    found = re.findall(r"^Circuit: \* run at \w+, (\S+) v, (\S+) c\b", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise PickError("no single 'run at' title line in the log")
    vdd, temp = found[0]
    line = f"run at {vdd} v, {temp} c"
    return number(vdd, line), number(temp, line)


def view(folder, cell):
    """'extracted' or 'schematic', from the comment line that signoff puts above the cell in cells.spice."""
    lines = read_text(Path(folder) / "cells.spice").splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(found) != 1:
        raise PickError(f"{folder}: {len(found)} definitions of {cell} in cells.spice, one expected")
    header = lines[found[0] - 1] if found[0] > 0 else ""
    if header == f"* {cell}, extracted by Magic":
        return "extracted"
    if header == f"* {cell}":
        return "schematic"
    raise PickError(f"{folder}: {cell} has no view line above it in cells.spice")


def block_view(folders, cell):
    """'extracted column' and the like, the same in every run of a plot."""
    views = {view(folder, cell) for folder in folders}
    if len(views) != 1:
        raise PickError(f"{cell} is extracted in some runs and schematic in others")
    return f"{views.pop()} {BLOCKS[cell]}"


# retention

def retention(signoff):
    """Curves at ff_hot, at its own supply and at 1.08 V where that run exists, and their view."""
    bench = Path(signoff) / "semkeep/spec/retention"
    folders = [run_folder(bench, "ff_hot")]
    if (bench / "ff_hot_vdd_1.08").is_dir():
        folders.append(bench / "ff_hot_vdd_1.08")
    curves = []
    for folder in folders:
        text = run_log(folder)
        vdd, temp = conditions(text)
        curves.append(Curve(vdd, temp, retention_pick.parse_reads(text)))
    return curves, block_view(folders, "semkeep_column")


def first_crossing(reads):
    """(side, hold_us) of the side that falls under the limit first, or None when neither does."""
    figures = retention_pick.figures(reads)
    crossings = {side: figures[f"{side}_crossing_us"] for side in ("one", "zero")
                 if f"{side}_crossing_us" in figures}
    if not crossings:
        return None
    side = min(crossings, key=crossings.get)
    return side, crossings[side]


# offset

def offset_mv(text):
    values = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["offset_mv"]:
            if len(words) != 3 or words[1] != "=":
                raise PickError(f"garbled line: {line!r}")
            values.append(number(words[2], line))
    if len(values) != 1:
        raise PickError(f"{len(values)} offset_mv lines in the log, one expected")
    return values[0]


def sample_folders(bench, corner):
    """The corner's sample folders in sample order; they must be numbered 1 to N without a gap."""
    pattern = re.compile(rf"{corner}_sample_(\d+)")
    numbered = {}
    for folder in Path(bench).glob(f"{corner}_sample_*"):
        match = pattern.fullmatch(folder.name)
        if match and folder.is_dir():
            numbered[int(match.group(1))] = folder
    if sorted(numbered) != list(range(1, len(numbered) + 1)) or len(numbered) < 2:
        raise PickError(f"offset samples at {corner} are {sorted(numbered)}, not 1 to N")
    return [numbered[sample] for sample in sorted(numbered)]


def offsets(signoff):
    """{corner: [offset_mv of each sample]} at every corner, and their view."""
    bench = run_folder(Path(signoff) / "semkeep/spec", "offset")
    samples = {}
    folders = []
    for corner in CORNERS:
        corner_folders = sample_folders(bench, corner)
        samples[corner] = [offset_mv(run_log(folder)) for folder in corner_folders]
        folders += corner_folders
    if len({len(values) for values in samples.values()}) != 1:
        raise PickError("the corners hold different numbers of offset samples")
    return samples, block_view(folders, "semkeep_sense")


def sigma(values):
    return statistics.stdev(values)


# read access

def access(signoff, configuration, bench, cell):
    """Read access at every corner from one bench's edges, labelled with its bench and view."""
    bench_folder = Path(signoff) / configuration / "spec" / bench
    values = {}
    folders = []
    for corner in CORNERS:
        folder = run_folder(bench_folder, corner)
        values[corner] = access_pick.figures(access_pick.parse_edges(run_log(folder)))["t_access_ns"]
        folders.append(folder)
    return Series(f"{bench}, {block_view(folders, cell)}", values)


def model_access(signoff):
    """The model's read access at every corner, from the edges that the model bench's Icarus run logs."""
    bench_folder = Path(signoff) / "semkeep" / "spec" / "model"
    values = {}
    for corner in CORNERS:
        text = read_text(run_folder(bench_folder, corner) / "model.log")
        values[corner] = access_pick.figures(access_pick.parse_edges(text))["t_access_ns"]
    return Series("model bench, model", values)


def access_series(signoff):
    return [
        access(signoff, "semkeep", "column_read", "semkeep_column"),
        access(signoff, "semkeep_column", "neighbours", "semkeep_column_x3"),
        model_access(signoff),
    ]


def slowest(values):
    corner = max(values, key=values.get)
    return corner, values[corner]


# captions

def retention_caption(curves, block):
    sentences = [f"Signal at SAE against hold time at ff_hot ({curves[0].temp:g} C), a stored 1 and a stored 0 "
                 f"with WBL at the opposite level, {block}."]
    for curve in curves:
        crossing = first_crossing(curve.reads)
        if crossing is None:
            sentences.append(f"At {curve.vdd:g} V no read fell under {RETENTION_LIMIT_MV:g} mV by "
                             f"{curve.reads[-1][0]:.0f} us.")
        else:
            side, hold = crossing
            sentences.append(f"At {curve.vdd:g} V the stored {'1' if side == 'one' else '0'} crosses "
                             f"{RETENTION_LIMIT_MV:g} mV at {hold:.0f} us.")
    return " ".join(sentences)


def offset_caption(samples, block):
    sigmas = {corner: sigma(values) for corner, values in samples.items()}
    low = min(sigmas, key=sigmas.get)
    high = max(sigmas, key=sigmas.get)
    count = len(next(iter(samples.values())))
    return (f"Sense-latch input offset, RBL less VREF where the decision changes, of {count} mismatch samples "
            f"at each of the {len(samples)} corners, {block}. Sigma is {sigmas[low]:.2f} mV ({low}) to "
            f"{sigmas[high]:.2f} mV ({high}), against at most {OFFSET_SIGMA_LIMIT_MV:g} mV.")


def access_caption(series):
    parts = []
    for item in series:
        corner, value = slowest(item.values)
        parts.append(f"{item.label} (slowest {value:.2f} ns at {corner})")
    return (f"Read access, RWL to Q, at each corner: {'; '.join(parts)}. The limit is {ACCESS_LIMIT_NS:g} ns "
            f"and the stretch goal {ACCESS_STRETCH_NS:g} ns.")


# plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_retention(curves, block, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for curve, colour in zip(curves, ("tab:blue", "tab:orange")):
        holds = [read[0] for read in curve.reads]
        axes.plot(holds, [read[1] for read in curve.reads], color=colour, label=f"stored 1, {curve.vdd:g} V")
        axes.plot(holds, [read[2] for read in curve.reads], color=colour, linestyle="--",
                  label=f"stored 0, {curve.vdd:g} V")
        crossing = first_crossing(curve.reads)
        if crossing is not None:
            axes.plot([crossing[1]], [RETENTION_LIMIT_MV], "o", color=colour)
            axes.annotate(f"{crossing[1]:.0f} us", (crossing[1], RETENTION_LIMIT_MV), xytext=(6, 6),
                          textcoords="offset points", fontsize=8)
    axes.axhline(RETENTION_LIMIT_MV, color="tab:red", linewidth=1, label=f"limit {RETENTION_LIMIT_MV:g} mV")
    axes.set_xlim(0, max(curve.reads[-1][0] for curve in curves))
    axes.set_ylim(0, None)
    axes.set_xlabel("hold time (us)")
    axes.set_ylabel("signal at SAE (mV)")
    axes.set_title(f"Retention at ff_hot ({curves[0].temp:g} C), {block}", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    save(plt, figure, path)


def plot_offset(samples, block, path):
    plt = pyplot()
    every = [value for values in samples.values() for value in values]

    # bins centred on even millivolts, the deck's ramp steps 2 mV a cycle
    low = 2 * math.floor((min(every) + 1) / 2) - 1
    high = 2 * math.ceil((max(every) - 1) / 2) + 1
    edges = list(range(low, high + 1, 2))

    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    axes.hist(list(samples.values()), bins=edges, stacked=True,
              label=[f"{corner}, sigma {sigma(values):.2f} mV" for corner, values in samples.items()])
    axes.set_xlabel("input offset, RBL less VREF (mV)")
    axes.set_ylabel("samples")
    count = len(next(iter(samples.values())))
    axes.set_title(f"Sense-latch offset, {count} samples at each corner, {block}", fontsize=10)
    axes.grid(alpha=0.3, axis="y")
    axes.legend(loc="upper left", fontsize=8)
    save(plt, figure, path)


def plot_access(series, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for index, (item, marker) in enumerate(zip(series, "osD^v")):
        shift = (index - (len(series) - 1) / 2) * 0.12
        positions = [position + shift for position in range(len(CORNERS))]
        axes.plot(positions, [item.values[corner] for corner in CORNERS], marker, label=item.label)
    axes.axhline(ACCESS_LIMIT_NS, color="tab:red", linewidth=1, label=f"limit {ACCESS_LIMIT_NS:g} ns")
    axes.axhline(ACCESS_STRETCH_NS, color="grey", linewidth=1, linestyle=":",
                 label=f"stretch {ACCESS_STRETCH_NS:g} ns")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylim(0, ACCESS_LIMIT_NS + 0.5)
    axes.set_ylabel("read access, RWL to Q (ns)")
    axes.set_title("Read access at each corner", fontsize=10)
    axes.grid(alpha=0.3, axis="y")
    axes.legend(loc="lower right", fontsize=8)
    save(plt, figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", type=Path, default=Path("build/signoff"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)

    # every reader runs before the first plot, so a refused run leaves no plot behind
    try:
        if not args.signoff.is_dir():
            raise PickError(f"no signoff folder {args.signoff}")
        curves, retention_block = retention(args.signoff)
        samples, offset_block = offsets(args.signoff)
        series = access_series(args.signoff)
    except PickError as error:
        print(f"error: make_plots: {error}", file=sys.stderr)
        return 1

    plots = [
        ("retention_ff_hot.png", retention_caption(curves, retention_block),
         lambda path: plot_retention(curves, retention_block, path)),
        ("offset_histogram.png", offset_caption(samples, offset_block),
         lambda path: plot_offset(samples, offset_block, path)),
        ("read_access_corners.png", access_caption(series), lambda path: plot_access(series, path)),
    ]
    args.out.mkdir(parents=True, exist_ok=True)
    for name, caption, plot in plots:
        plot(args.out / name)
        print(f"{args.out / name}: {caption}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
