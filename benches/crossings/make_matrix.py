#!/usr/bin/env python3
"""Write benches/crossings/matrix.toml, the twenty corners of the crossing matrix."""

from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (0, 85)
SUPPLIES = ((1.08, 2.4), (1.32, 2.6))
# passives as the locked corners pair them with each process
PASSIVES = {"ss": "wcs", "ff": "bcs"}


def corner_name(process, temp, vdd):
    return f"{process}_{temp}c_{round(vdd * 100)}"


def matrix():
    lines = [
        "# The crossing matrix of column_read: every process corner at 0 and 85 C and at both ends of the core",
        "# supply, with the wordline supply at the end that goes with it. Run by `make crossing_matrix`,",
        "# outside CI; doc/crossings.rst holds the results.",
        "# Written by benches/crossings/make_matrix.py; edit the script, not this file.",
        'include = "signoff/semkeep.toml"',
        'name = "matrix"',
    ]
    for process in PROCESSES:
        for temp in TEMPERATURES:
            for vdd, vwl in SUPPLIES:
                lines += ["", "[[corner]]", f'name = "{corner_name(process, temp, vdd)}"',
                          f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
                if process in PASSIVES:
                    lines += [f'{kind} = "{PASSIVES[process]}"' for kind in ("res", "cap", "hbt")]
                lines.append(f"params = {{ vwl = {vwl} }}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (Path(__file__).resolve().parent / "matrix.toml").write_text(matrix())
