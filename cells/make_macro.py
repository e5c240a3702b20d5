#!/usr/bin/env python3
"""Write cells/semkeep_macro.sp (control, row decoder and 16 columns, wired by port name) and
cells/semkeep_macro_trim.sp, the same macro with most cells left out for cheap read benches, and the
Semkeep64 bank's macros: whole, trimmed, and with a supply port for each group of blocks."""

import argparse
from pathlib import Path

HERE = Path(__file__).resolve().parent
COLUMNS = 16
ROWS = 16

# what column_read opens and reads: rows 3 and 12, and one column of each data value, the second
# being the one whose RBL the kickback measure reads
KEEP_ROWS = (3, 12)
KEEP_COLUMNS = (0, 1)

# Loads that a trimmed column puts back, in fF, from the extracted column at tt: the Magic extraction
# of semkeep_column that signoff made when it ran column_read at tt on commit afe6256. A cell's share
# of RBL and WBL is that column less the same layout drawn with 8 rows and extracted alike, divided by
# 8, and its share of RWL and WWL is a middle row's total. COLUMN_WIRE is the rest of each line's
# wiring, outside the array and outside the latch's own extraction. CELL_DEVICE comes from an AC run
# of one cell with the extracted sizes at tt, deselected and idle (RBL and RWL at VDD, SN, WBL and WWL
# at 0).
CELL_WIRE = {"RBL": 0.489, "WBL": 0.484, "RWL": 1.484, "WWL": 1.579}
CELL_DEVICE = {"RBL": 0.421, "WBL": 0.231, "RWL": 0.421, "WWL": 0.596}
COLUMN_WIRE = {"RBL": 1.163, "WBL": 0.644, "PRE_N": 0.809, "SAE": 0.186, "VREF": 0.233, "DQ": 0.757}

# Part of both the RBL and the RWL share. In a kept cell it couples the two lines instead of loading
# each, because the read wordline's fall kicks a stored 0's bitline down ahead of the sense enable.
RBL_TO_RWL = 0.149

# The loads scale with the cap corner, as cparasitic does, while the extracted column's wiring does
# not, so at the wcs corners they are 10% heavier than what they stand for.

# Note that a trimmed column also loses the current that unselected cells storing 1 feed into a
# falling RBL, so its discharged RBL ends close to ground by the sense enable, well below the drawn
# column's. The worse side of the signal is the stored 0, which is not affected.


def address_bits(rows):
    bits = rows.bit_length() - 1
    if rows < 2 or 1 << bits != rows:
        raise SystemExit(f"{rows} rows: the row decoder needs a power of two")
    return bits


def macro_ports(rows):
    return (
        ["CLK", "RE", "WE"]
        + [f"A{b}" for b in range(address_bits(rows))]
        + [f"D{b}" for b in range(COLUMNS)]
        + ["VREF"]
        + [f"Q{b}" for b in range(COLUMNS)]
        + ["VDD", "VWL", "VSS"]
    )


def wires(rows):
    """Estimated wire loads; a column is about 3 um wide."""
    return {
        "VREF": "10f",
        "PRE_N": "20f",
        "SAE": "20f",
        **{f"RWL{r}": "10f" for r in range(rows)},
        **{f"WWL{r}": "10f" for r in range(rows)},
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


def blocks(rows):
    ctrl = subckt_ports(HERE / "semkeep_ctrl.sp", "semkeep_ctrl")
    rowdec = subckt_ports(HERE / "semkeep_rowdec.sp", "semkeep_rowdec")
    column = subckt_ports(HERE / "semkeep_column.sp", "semkeep_column")
    lines = [p for p in column if p.startswith(("RWL", "WWL"))]
    if lines != [f"RWL{r}" for r in range(rows)] + [f"WWL{r}" for r in range(rows)]:
        raise SystemExit(f"semkeep_column does not have {rows} rows")
    return ctrl, rowdec, column


def control_and_decoder(ctrl, rowdec):
    out = ["", "* control and row decoder, every port on the net of its own name"]
    out += wrap(["xctrl"] + ctrl + ["semkeep_ctrl"])
    out += wrap(["xrowdec"] + rowdec + ["semkeep_rowdec"])
    return out


def reservoir_and_wires(rows):
    out = [
        "",
        "* VREF reservoir, 16 times the RBL capacitance, so latch kickback is common mode",
        "xcref VSS VREF cap_cmim w=18u l=18u",
        "",
        "* estimated wire loads across the columns",
    ]
    for net, value in wires(rows).items():
        out.append(f"xw{net.lower()} {net} VSS cparasitic c={value}")
    return out


def macro(rows=ROWS):
    ctrl, rowdec, column = blocks(rows)

    out = [
        "* Semkeep macro: control, row decoder, 16 columns and the VREF reservoir",
        "* Written by cells/make_macro.py; edit the script, not this file.",
        "",
    ]
    out += wrap([".subckt", "semkeep_macro"] + macro_ports(rows))
    out += control_and_decoder(ctrl, rowdec)

    out += ["", "* columns"]
    for c in range(COLUMNS):
        local = {"DQ": f"DQ{c}", "Q": f"Q{c}"}
        out += wrap([f"xcol{c}"] + [local.get(p, p) for p in column] + ["semkeep_column"])

    out += reservoir_and_wires(rows)
    out += ["", ".ends semkeep_macro", ""]
    return "\n".join(out)


def listed(noun, numbers):
    """column 4, or rows 3 and 12, or columns 0, 1 and 15"""
    if not numbers:
        return f"no {noun}s"
    if len(numbers) == 1:
        return f"{noun} {numbers[0]}"
    words = [str(n) for n in numbers]
    return f"{noun}s {', '.join(words[:-1])} and {words[-1]}"


def femto(value):
    return f"{value:.3f}f"


def trimmed_column(rows, keep_rows):
    """A column with the cells of the kept rows only, and the drawn column's wiring and the left-out
    cells' devices on its own lines."""
    ports = [f"RWL{r}" for r in keep_rows] + [f"WWL{r}" for r in keep_rows]
    ports += ["PRE_N", "SAE", "DQ", "VREF", "Q", "VDD", "VSS"]
    removed = rows - len(keep_rows)
    out = [""]
    out += wrap([".subckt", "semkeep_column_trim"] + ports)
    out += ["", "* cells of the kept rows"]
    out += [f"xc{r} WBL WWL{r} RBL RWL{r} VSS semkeep_cell" for r in keep_rows]
    out += [
        "",
        "* periphery",
        "xpre RBL PRE_N VDD semkeep_precharge",
        "xwd DQ WBL VDD VSS semkeep_wdrv",
        "xsa RBL VREF SAE Q VDD VSS semkeep_sense",
        "",
        f"* wiring of the drawn column, and the devices of its {removed} cells that are left out",
    ]
    for net, wire in COLUMN_WIRE.items():
        load = wire
        if net in CELL_WIRE:
            load += rows * CELL_WIRE[net] + removed * CELL_DEVICE[net]
        if net == "RBL":
            load -= len(keep_rows) * RBL_TO_RWL
        out.append(f"xl{net.lower()} {net} VSS cparasitic c={femto(load)}")
    out += ["", "* RBL wiring over the kept cells' read wordlines"]
    out += [f"xk{r} RBL RWL{r} cparasitic c={femto(RBL_TO_RWL)}" for r in keep_rows]
    out += ["", ".ends semkeep_column_trim"]
    return out


def trimmed_macro(rows=ROWS, keep_rows=KEEP_ROWS, keep_columns=KEEP_COLUMNS):
    ctrl, rowdec, column = blocks(rows)
    keep_rows = sorted(set(keep_rows))
    keep_columns = sorted(set(keep_columns))
    if not keep_rows or not set(keep_rows) <= set(range(rows)):
        raise SystemExit(f"kept rows {keep_rows} are not among rows 0 to {rows - 1}")
    if not set(keep_columns) <= set(range(COLUMNS)):
        raise SystemExit(f"kept columns {keep_columns} are not among columns 0 to {COLUMNS - 1}")
    trimmed = [c for c in range(COLUMNS) if c not in keep_columns]

    out = [
        f"* Semkeep macro for read benches: {listed('column', keep_columns)} whole, and in the other",
        f"* columns the periphery and the cells of {listed('row', keep_rows)}",
        "* Written by cells/make_macro.py; edit the script, not this file.",
    ]
    if trimmed:
        out += trimmed_column(rows, keep_rows)
    out += [""]
    out += wrap([".subckt", "semkeep_macro_trim"] + macro_ports(rows))
    out += control_and_decoder(ctrl, rowdec)

    out += ["", "* drawn columns"]
    for c in keep_columns:
        local = {"DQ": f"DQ{c}", "Q": f"Q{c}"}
        out += wrap([f"xcol{c}"] + [local.get(p, p) for p in column] + ["semkeep_column"])

    if trimmed:
        out += ["", "* trimmed columns"]
        lines = [f"RWL{r}" for r in keep_rows] + [f"WWL{r}" for r in keep_rows]
        for c in trimmed:
            local = [f"DQ{c}", "VREF", f"Q{c}", "VDD", "VSS"]
            out += wrap([f"xcol{c}"] + lines + ["PRE_N", "SAE"] + local + ["semkeep_column_trim"])

        # the trimmed columns' share of every row: the wiring of each cell, and the devices of
        # the cells that are left out
        out += ["", "* rows across the trimmed columns"]
        for kind in ("RWL", "WWL"):
            for r in range(rows):
                if r in keep_rows:
                    load = CELL_WIRE[kind] - (RBL_TO_RWL if kind == "RWL" else 0)
                else:
                    load = CELL_WIRE[kind] + CELL_DEVICE[kind]
                out.append(f"xt{kind.lower()}{r} {kind}{r} VSS cparasitic c={femto(len(trimmed) * load)}")

    out += reservoir_and_wires(rows)
    out += ["", ".ends semkeep_macro_trim", ""]
    return "\n".join(out)


# Semkeep64: the 64-row bank. Its columns are schematics, so each row also carries the wire of its
# 16 cells, at the drawn column's figures above.
BANK_ROWS = 64
BANK_KEEP_ROWS = (21, 42)
BANK_KEEP_COLUMNS = (0, 1)

# 1.25 pF of MIM, at least one RBL's 77 fF for each of the 16 latches, so their kick on VREF
# is matched on a 1's RBL
BANK_RESERVOIR = "xcref VSS VREF cap_cmim w=28.5u l=28.5u"


def bank_ports():
    return (
        ["CLK", "RE", "WE"]
        + [f"A{b}" for b in range(6)]
        + [f"D{b}" for b in range(COLUMNS)]
        + ["VREF"]
        + [f"Q{b}" for b in range(COLUMNS)]
        + ["VDD", "VWL", "VSS"]
    )


def bank_blocks():
    ctrl = subckt_ports(HERE / "semkeep64_ctrl.sp", "semkeep64_ctrl")
    rowdec = subckt_ports(HERE / "semkeep64_rowdec.sp", "semkeep64_rowdec")
    replica = subckt_ports(HERE / "semkeep64_replica.sp", "semkeep64_replica")
    column = subckt_ports(HERE / "semkeep64_column.sp", "semkeep64_column")
    lines = [p for p in column if p.startswith(("RWL", "WWL"))]
    wanted = [f"RWL{r}" for r in range(BANK_ROWS)] + [f"WWL{r}" for r in range(BANK_ROWS)]
    if lines != wanted:
        raise SystemExit(f"semkeep64_column does not have {BANK_ROWS} rows")
    for name, ports in (("semkeep64_rowdec", rowdec), ("semkeep64_column", column)):
        late = [p for p in ports[99:] if p.lower() in ("vdd", "vwl")]
        if late:
            raise SystemExit(f"{name}: {late} past the 99th port, where ngspice-45 renames them")
    return ctrl, rowdec, replica, column


# the power macro's supply port of each group of blocks; VWL stays with the row decoder
BANK_SUPPLIES = {
    "decoder": "VDD_DEC",
    "columns": "VDD_COL",
    "latches": "VDD_SA",
    "control": "VDD_CTL",
    "replica": "VDD_REP",
}
ONE_SUPPLY = {block: "VDD" for block in BANK_SUPPLIES}


def powered(ports, supply):
    return [supply if p == "VDD" else p for p in ports]


def bank_column(c, ports, name, supply=ONE_SUPPLY):
    local = {"DQ": f"DQ{c}", "RBL": f"RBL{c}", "VDD": supply["columns"]}
    out = wrap([f"xcol{c}"] + [local.get(p, p) for p in ports] + [name])
    out.append(f"xsa{c} RBL{c} VREF SAE Q{c} {supply['latches']} VSS semkeep_sense")
    return out


def bank_common(ctrl, rowdec, replica, supply=ONE_SUPPLY):
    out = ["", "* control, row decoder and replica, every port on the net of its own name"]
    out += wrap(["xctrl"] + powered(ctrl, supply["control"]) + ["semkeep64_ctrl"])
    out += wrap(["xrowdec"] + powered(rowdec, supply["decoder"]) + ["semkeep64_rowdec"])
    out += wrap(["xreplica"] + powered(replica, supply["replica"]) + ["semkeep64_replica"])
    return out


def bank_reservoir_and_wires():
    out = ["", "* VREF reservoir", BANK_RESERVOIR, "", "* wire across the columns"]
    out += ["xwvref VREF VSS cparasitic c=10f", "xwpre_n PRE_N VSS cparasitic c=20f",
            "xwsae SAE VSS cparasitic c=20f"]
    for kind in ("RWL", "WWL"):
        load = femto(COLUMNS * CELL_WIRE[kind])
        out += [f"xw{kind.lower()}{r} {kind}{r} VSS cparasitic c={load}" for r in range(BANK_ROWS)]
    return out


def bank_macro():
    ctrl, rowdec, replica, column = bank_blocks()
    out = [
        "* Semkeep64 bank: control, row decoder, replica, 16 columns with their latches, VREF reservoir",
        "* Written by cells/make_macro.py; edit the script, not this file.",
        "",
    ]
    out += wrap([".subckt", "semkeep64_macro"] + bank_ports())
    out += bank_common(ctrl, rowdec, replica)
    out += ["", "* columns and latches"]
    for c in range(COLUMNS):
        out += bank_column(c, column, "semkeep64_column")
    out += bank_reservoir_and_wires()
    out += ["", ".ends semkeep64_macro", ""]
    return "\n".join(out)


def bank_power_ports():
    """The bank's ports with VDD split into one port for each group of blocks, in VDD's place, so
    that the supplies stay far inside the 99 nodes of a call."""
    ports = []
    for port in bank_ports():
        ports += list(BANK_SUPPLIES.values()) if port == "VDD" else [port]
    return ports


def bank_power_macro():
    """semkeep64_macro with each group of blocks on its own supply port, so that a bench can take
    the energy of a read block by block."""
    ctrl, rowdec, replica, column = bank_blocks()
    late = [p for p in bank_power_ports()[99:] if p.lower().startswith(("vdd", "vwl"))]
    if late:
        raise SystemExit(f"semkeep64_macro_power: {late} past the 99th port, where ngspice-45 renames them")
    out = [
        "* Semkeep64 bank with a supply port for each group of blocks: row decoder and wordlines, columns",
        "* (precharge and write drivers), latches, control, replica",
        "* Written by cells/make_macro.py; edit the script, not this file.",
        "",
    ]
    out += wrap([".subckt", "semkeep64_macro_power"] + bank_power_ports())
    out += bank_common(ctrl, rowdec, replica, BANK_SUPPLIES)
    out += ["", "* columns and latches"]
    for c in range(COLUMNS):
        out += bank_column(c, column, "semkeep64_column", BANK_SUPPLIES)
    out += bank_reservoir_and_wires()
    out += ["", ".ends semkeep64_macro_power", ""]
    return "\n".join(out)


def bank_trimmed_column(keep_rows):
    """semkeep64_column with the cells of the kept rows only; the left-out cells' devices stay as
    loads on the bitlines, and the periphery is copied from the column."""
    text = (HERE / "semkeep64_column.sp").read_text().splitlines()
    start = next(i for i, l in enumerate(text) if l.lower().startswith(".subckt"))
    body = []
    for line in text[start + 1:]:
        if line.startswith("+"):
            continue
        if line.lower().startswith(".ends"):
            break
        body.append(line)
    cells = [l for l in body if l.startswith("xc") and l.endswith("semkeep_cell")]
    kept = {f"xc{r}" for r in keep_rows}
    body = [l for l in body if l not in cells or l.split()[0] in kept]
    body = [l for l in body if l != "* cells"]
    removed = BANK_ROWS - len(keep_rows)
    ports = [f"RWL{r}" for r in keep_rows] + [f"WWL{r}" for r in keep_rows]
    ports += ["PRE_N", "DQ", "RBL", "VDD", "VSS"]
    out = [""]
    out += wrap([".subckt", "semkeep64_column_trim"] + ports)
    out += ["", f"* cells of {listed('row', keep_rows)}"] + body
    out += [f"* devices of the {removed} cells left out",
            f"xdrbl RBL VSS cparasitic c={femto(removed * CELL_DEVICE['RBL'])}",
            f"xdwbl WBL VSS cparasitic c={femto(removed * CELL_DEVICE['WBL'])}",
            "", ".ends semkeep64_column_trim"]
    return out


def bank_trimmed_macro(keep_rows=BANK_KEEP_ROWS, keep_columns=BANK_KEEP_COLUMNS):
    ctrl, rowdec, replica, column = bank_blocks()
    keep_rows = sorted(set(keep_rows))
    keep_columns = sorted(set(keep_columns))
    if not keep_rows or not set(keep_rows) <= set(range(BANK_ROWS)):
        raise SystemExit(f"kept rows {keep_rows} are not among rows 0 to {BANK_ROWS - 1}")
    if not set(keep_columns) <= set(range(COLUMNS)):
        raise SystemExit(f"kept columns {keep_columns} are not among columns 0 to {COLUMNS - 1}")
    trimmed = [c for c in range(COLUMNS) if c not in keep_columns]

    out = [
        f"* Semkeep64 bank for read benches: control, decoder and replica whole, {listed('column', keep_columns)}",
        f"* whole, and in the other columns the periphery and the cells of {listed('row', keep_rows)}",
        "* Written by cells/make_macro.py; edit the script, not this file.",
    ]
    if trimmed:
        out += bank_trimmed_column(keep_rows)
    out += [""]
    out += wrap([".subckt", "semkeep64_macro_trim"] + bank_ports())
    out += bank_common(ctrl, rowdec, replica)
    out += ["", "* whole columns and their latches"]
    for c in keep_columns:
        out += bank_column(c, column, "semkeep64_column")
    if trimmed:
        out += ["", "* trimmed columns and their latches"]
        ports = [f"RWL{r}" for r in keep_rows] + [f"WWL{r}" for r in keep_rows]
        ports += ["PRE_N", "DQ", "RBL", "VDD", "VSS"]
        for c in trimmed:
            out += bank_column(c, ports, "semkeep64_column_trim")
        out += ["", "* devices of the trimmed columns' left-out cells on every other row"]
        for kind in ("RWL", "WWL"):
            load = femto(len(trimmed) * CELL_DEVICE[kind])
            out += [f"xt{kind.lower()}{r} {kind}{r} VSS cparasitic c={load}"
                    for r in range(BANK_ROWS) if r not in keep_rows]
    out += bank_reservoir_and_wires()
    out += ["", ".ends semkeep64_macro_trim", ""]
    return "\n".join(out)


def numbers(text):
    return [int(word) for word in text.split(",") if word.strip()]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=HERE, help="folder for both macros")
    parser.add_argument("--rows", type=int, default=ROWS)
    parser.add_argument("--keep-rows", type=numbers, default=list(KEEP_ROWS), help="e.g. 3,12")
    parser.add_argument("--keep-columns", type=numbers, default=list(KEEP_COLUMNS), help="e.g. 0,1")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "semkeep_macro.sp").write_text(macro(args.rows))
    trim = trimmed_macro(args.rows, args.keep_rows, args.keep_columns)
    (args.out / "semkeep_macro_trim.sp").write_text(trim)
    (args.out / "semkeep64_macro.sp").write_text(bank_macro())
    (args.out / "semkeep64_macro_trim.sp").write_text(bank_trimmed_macro())
    (args.out / "semkeep64_macro_power.sp").write_text(bank_power_macro())


if __name__ == "__main__":
    main()
