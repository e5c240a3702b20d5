#!/usr/bin/env python3
"""The datasheet's picture of the bank's replica timing, from bank_replica_wave runs at the slowest
and the fastest corner: RBLR, the RBL of a 1 at the replica's level, the RBL of a 0, VREF and SAE."""

import argparse
import sys
from pathlib import Path

SIGNALS = ("CLK", "RBLR", "RBL, 1 at the replica's level", "RBL, 0", "VREF", "SAE")
SPAN_NS = 4.0
DPI = 100


def read_wave(path):
    """wrdata writes a time and a value column for each vector; every vector shares the time axis
    after linearize, so the first time column serves them all."""
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(SIGNALS):
            raise SystemExit(f"{path}: {len(words)} columns, not {2 * len(SIGNALS)}")
        rows.append([float(w) for w in words])
    if not rows:
        raise SystemExit(f"{path}: empty")
    time = [row[0] * 1e9 for row in rows]
    return time, {name: [row[2 * k + 1] for row in rows] for k, name in enumerate(SIGNALS)}


def start_of_read(run):
    """The read's clock edge, from the deck's own log line."""
    for line in (run / "run.log").read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "wave_from_ns":
            return float(words[1])
    raise SystemExit(f"{run}: no wave_from_ns line")


def run_folder(signoff, corner):
    folders = sorted((signoff / f"sim_wave_{corner}").glob("spec/bank_replica_wave/*"))
    if len(folders) != 1:
        raise SystemExit(f"{signoff}/sim_wave_{corner}: {len(folders)} run folders, not one")
    return folders[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--slow", default="ss_cold", help="corner label of the slowest run")
    parser.add_argument("--fast", default="ff_hot")
    parser.add_argument("--out", type=Path, default=Path("doc/bank_replica_timing.png"))
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), dpi=DPI, sharey=False)
    for axis, corner, speed in zip(axes, (args.slow, args.fast), ("slowest", "fastest")):
        run = run_folder(args.build, corner)
        start = start_of_read(run)
        time, waves = read_wave(run / "replica_wave.txt")
        keep = [k for k, t in enumerate(time) if start - 0.2 <= t <= start + SPAN_NS]
        if not keep:
            sys.exit(f"{run}: no samples after {start} ns")
        shown = [time[k] - start for k in keep]
        for name in SIGNALS[1:]:
            style = "--" if name in ("VREF", "SAE") else "-"
            axis.plot(shown, [waves[name][k] for k in keep], style, label=name, linewidth=1.2)
        temp = run.name.split("_temp_")[-1].replace(".0", "")
        axis.set_title(f"{speed}: {corner}, {temp} C", fontsize=9)
        axis.set_xlabel("time after the clock edge (ns)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("V")
    axes[1].legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
