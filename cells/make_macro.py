#!/usr/bin/env python3
"""Write cells/semkeep_macro.sp: control, row decoder and 16 columns, wired by port name."""

import argparse
from pathlib import Path

HERE = Path(__file__).resolve().parent
COLUMNS = 16
ROWS = 16

MACRO_PORTS = (
    ["CLK", "RE", "WE"]
    + [f"A{b}" for b in range(4)]
    + [f"D{b}" for b in range(COLUMNS)]
    + ["VREF"]
    + [f"Q{b}" for b in range(COLUMNS)]
    + ["VDD", "VWL", "VSS"]
)

# estimated wire loads, as the kit's area capacitor; a column is about 3 um wide
WIRES = {
    "VREF": "10f",
    "PRE_N": "20f",
    "SAE": "20f",
    **{f"RWL{r}": "10f" for r in range(ROWS)},
    **{f"WWL{r}": "10f" for r in range(ROWS)},
}


def subckt_ports(path, name):
    """Port names of one .subckt, joining continuation lines."""
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [p for p in ports if "=" not in p]
    raise SystemExit(f"{path}: no .subckt {name}")


def wrap(words, width=100):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    lines.append(line)
    return lines


def macro():
    ctrl = subckt_ports(HERE / "semkeep_ctrl.sp", "semkeep_ctrl")
    rowdec = subckt_ports(HERE / "semkeep_rowdec.sp", "semkeep_rowdec")
    column = subckt_ports(HERE / "semkeep_column.sp", "semkeep_column")

    out = [
        "* Semkeep macro: control, row decoder, 16 columns and the VREF reservoir",
        "* Written by cells/make_macro.py; edit the script, not this file.",
        "",
    ]
    out += wrap([".subckt", "semkeep_macro"] + MACRO_PORTS)
    out += ["", "* control and row decoder, every port on the net of its own name"]
    out += wrap(["xctrl"] + ctrl + ["semkeep_ctrl"])
    out += wrap(["xrowdec"] + rowdec + ["semkeep_rowdec"])

    out += ["", "* columns"]
    for c in range(COLUMNS):
        local = {"DQ": f"DQ{c}", "Q": f"Q{c}"}
        out += wrap([f"xcol{c}"] + [local.get(p, p) for p in column] + ["semkeep_column"])

    out += [
        "",
        "* VREF reservoir, 16 times the RBL capacitance, so latch kickback is common mode",
        "xcref VSS VREF cap_cmim w=18u l=18u",
        "",
        "* estimated wire loads across the columns",
    ]
    for net, value in WIRES.items():
        out.append(f"xw{net.lower()} {net} VSS cparasitic c={value}")
    out += ["", ".ends semkeep_macro", ""]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=HERE / "semkeep_macro.sp")
    args = parser.parse_args()
    args.out.write_text(macro())


if __name__ == "__main__":
    main()
