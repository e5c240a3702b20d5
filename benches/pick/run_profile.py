#!/usr/bin/env python3
"""Where each bench's ngspice time goes: transistors, timepoints and iterations of every run that a
sign-off or sim run left, from its deck, its cells and the `rusage all` lines of its log."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

TRANSISTORS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)
RUSAGE = {
    "seconds": "Total analysis time (seconds)",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Transient iterations",
}


class ProfileError(ValueError):
    pass


UNTIMED = defaultdict(int)


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].rstrip() if "$ " in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read_netlist(path, seen=None):
    """Subcircuit bodies by name, and the lines outside any subcircuit, following .include."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path.resolve() in seen:
        return {}, []
    seen.add(path.resolve())
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ProfileError(f"cannot read {path}: {error}") from None
    bodies, top, current = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise ProfileError(f"{path}: a .subckt without a name")
            current = words[1].lower()
            # a subcircuit defined twice (a cell's own file and signoff's netlist of it) counts once
            current = current if current not in bodies else f"{current} (again)"
            bodies[current] = []
        elif keyword == ".ends":
            current = None
        elif keyword == ".include" and len(words) > 1:
            target = Path(words[1].strip("'\""))
            target = target if target.is_absolute() else path.parent / target
            if target.exists():
                more, outside = read_netlist(target, seen)
                for name, body in more.items():
                    bodies.setdefault(name, body)
                (bodies[current] if current else top).extend(outside)
        elif keyword.startswith("x"):
            (bodies[current] if current else top).append(line)
    return bodies, top


def instance_target(line):
    """The subcircuit or device model an X line instances: its last word that is no parameter."""
    words = [word for word in line.split()[1:] if "=" not in word]
    if not words:
        raise ProfileError(f"an instance with nothing to instance: {line}")
    return words[-1].lower()


def count_transistors(deck):
    """MOS devices in the deck as it is simulated, every subcircuit expanded. Names that no file of
    the run defines are the kit's passives, which the model libraries hold."""
    bodies, top = read_netlist(deck)
    counted = {}

    def count(lines, stack):
        total = 0
        for line in lines:
            target = instance_target(line)
            if TRANSISTORS.match(target):
                total += 1
            elif target in bodies:
                if target in stack:
                    raise ProfileError(f"{target} instances itself")
                if target not in counted:
                    counted[target] = count(bodies[target], stack | {target})
                total += counted[target]
            # anything else is a device of the kit's model libraries (cparasitic, rppd, cap_cmim)
        return total

    return count(top, frozenset())


def rusage(text, where="log"):
    """The figures of a run, summed over its analyses. ngspice's `rusage all` reports the last
    analysis only, so a deck that reruns its transient prints one after each; every block must be
    whole, with each line once."""
    found = {}
    counts = set()
    for key, label in RUSAGE.items():
        values = re.findall(rf"^{re.escape(label)}\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
        counts.add(len(values))
        found[key] = sum(float(value) for value in values)
    if len(counts) != 1 or 0 in counts:
        raise ProfileError(f"{where}: the `rusage all` blocks are missing or incomplete ({sorted(counts)} lines of each figure)")
    if found["accepted"] <= 0:
        raise ProfileError(f"{where}: no accepted timepoint")
    found["analyses"] = counts.pop()
    return found


def runs(root):
    """(configuration, bench, point, deck, figures) for every ngspice log under a signoff output tree."""
    found = []
    UNTIMED.clear()
    for folder in sorted(path for path in Path(root).glob("*/spec/*/*") if path.is_dir()):
        config, bench, point = folder.parts[-4], folder.parts[-2], folder.parts[-1]
        # an ngspice log sits beside its deck; post.log and a command bench's own log do not
        for deck in sorted(folder.glob("*.sp")):
            log = deck.with_suffix(".log")
            text = log.read_text(errors="replace") if log.exists() else ""
            if "Total analysis time" not in text:
                UNTIMED[config, bench] += 1
                continue
            figures = rusage(text, log)
            figures["transistors"] = count_transistors(deck)
            found.append((config, bench, point, log.stem, figures))
    if not found:
        raise ProfileError(f"no ngspice run logs under {root}")
    return found


def table(found):
    """One line per bench: its runs, its total minutes and what a run holds and takes on average."""
    grouped = defaultdict(list)
    for config, bench, _, _, figures in found:
        grouped[config, bench].append(figures)
    lines = [f"{'configuration':<18} {'bench':<18} {'runs':>5} {'minutes':>8} {'MOS':>6} {'points':>8} "
             f"{'rejected':>8} {'iter/pt':>7}"]
    order = sorted(grouped, key=lambda key: -sum(run["seconds"] for run in grouped[key]))
    for key in order:
        group = grouped[key]
        minutes = sum(run["seconds"] for run in group) / 60
        sizes = [run["transistors"] for run in group if run["transistors"] is not None]
        mos = f"{max(sizes)}" if sizes else "-"
        accepted = sum(run["accepted"] for run in group) / len(group)
        rejected = sum(run["rejected"] for run in group) / len(group)
        per_point = sum(run["iterations"] for run in group) / sum(run["accepted"] + run["rejected"] for run in group)
        lines.append(f"{key[0]:<18} {key[1]:<18} {len(group):>5} {minutes:>8.1f} {mos:>6} {accepted:>8.0f} "
                     f"{rejected:>8.0f} {per_point:>7.2f}")
    total = sum(run["seconds"] for _, _, _, _, run in found) / 60
    lines.append(f"ngspice analysis time over all benches: {total:.1f} minutes (elapsed, per run)")
    for (config, bench), count in sorted(UNTIMED.items()):
        lines.append(f"{config} {bench}: {count} decks without an ngspice analysis time in their log")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", nargs="?", default="build/signoff", help="signoff output folder")
    parser.add_argument("--runs", action="store_true", help="one line per run instead of per bench")
    args = parser.parse_args(argv)
    try:
        found = runs(args.root)
    except ProfileError as error:
        print(f"profile: {error}")
        return 1
    if args.runs:
        for config, bench, point, deck, run in found:
            print(f"{config} {bench} {point} {deck}: {run['transistors']} MOS, {run['accepted']:.0f} accepted and "
                  f"{run['rejected']:.0f} rejected timepoints, {run['iterations']:.0f} iterations, {run['seconds']:.1f} s")
    else:
        print("\n".join(table(found)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
