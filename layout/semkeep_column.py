#!/usr/bin/env python3
"""Semkeep column and three abutting columns, drawn from the IHP SG13G2 PCells."""

import argparse
import os
import sys
import time
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
for folder in (KIT_PYTHON, KIT_PYTHON / "pycell4klayout-api/source/python", HERE):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library
from semkeep_sense import draw_sense  # noqa: E402

WIDTH = 4.0
PITCH = 3.04
ROWS = 16

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "ThickGateOx": (44, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# vertical tracks shared by the array and the periphery (x in um)
WBL_X = (1.06, 1.30)
RBL_X = (3.39, 3.63)
SPINE_X = (0.24, 0.44)             # Metal1 VSS through the array
STRIP_X = (0.86, 2.54)             # TopMetal1 VSS over the MIM top plates
VDD_STRAP_X = (3.25, 3.65)         # Metal4 VDD from the write driver down to the latch
VSS_STRAP_X = (0.145, 0.545)       # Metal4 VSS from the array down to the latch
SENSE_PINS = ("RBL", "Q", "VREF", "SAE", "VSS", "VDD")

# centres of the row lines in a cell (y in um)
WWL_Y = 1.695
RWL_Y = 2.595


class Floor:
    """The column's floor plan, bottom up, set by the latch's height and its pin labels."""

    def __init__(self, sense):
        box = sense.dbbox()
        if abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6 or abs(box.width() - WIDTH) > 1e-6:
            sys.exit(f"semkeep_sense spans {box}, not {WIDTH} um wide from its origin")
        self.pins = {}
        for layer in LABELS.values():
            for shape in sense.shapes(sense.layout().layer(*layer)).each():
                if shape.is_text():
                    self.pins[shape.text_string] = shape.dtext.position()
        if missing := [name for name in SENSE_PINS if name not in self.pins]:
            sys.exit(f"semkeep_sense has no label for {', '.join(missing)}")
        self.precharge = box.top
        self.vss_tie = self.precharge + 3.2
        self.array = self.precharge + 3.7
        self.driver = self.array + ROWS * PITCH
        self.top = self.driver + 5.4


class Sketch:
    """One cell, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x, y, low, high):
        """Vias from metal low to metal high (1 to 5) at one point, with 0.38 um pads between."""
        for level in range(low, high):
            self.square(VIAS[level - 1], x, y, 0.19)
            if level > low:
                self.square(METALS[level - 1], x, y, 0.38)

    def place(self, child, x, y):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))

    def label(self, text, layer, x, y):
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


class Kit:
    """The kit's PCells, each variant made once."""

    def __init__(self, layout):
        self.layout = layout
        self.made = {}

    def __call__(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.made:
            sizes = {k: v * 1e-6 if k in ("w", "l") else v for k, v in params.items()}
            made = self.layout.create_cell(name, "SG13_dev", sizes)
            if made is None or made.bbox().empty():
                sys.exit(f"the kit's {name} PCell drew nothing for {params}")
            self.made[key] = made
        return self.made[key]


def draw_bitcell(layout, kit):
    """semkeep_cell: MW, MR and CS under one Metal5 plate, 4.0 um by PITCH."""
    cell = Sketch(layout, "semkeep_cell")
    box, square = cell.box, cell.square

    # devices; one ThickGateOx strip runs through the whole array so that no two markers face each other
    cell.place(kit("ptap1", w=0.3, l=0.8), 0.19, 0.30)
    cell.place(kit("nmosHV", w=0.3, l=0.6, ng=1), 1.03, 0.80)
    cell.place(kit("nmos", w=0.5, l=0.13, ng=1), 2.85, 1.60)
    cell.place(kit("cmim", w=1.6, l=1.6), 0.90, 0.72)
    box("ThickGateOx", 0.76, 0, 2.58, PITCH)

    # VSS: substrate tie on the Metal1 spine, MIM top plate on the TopMetal1 strip. The cmim PCell's
    # own TopMetal1 is 1.26 um wide, under TM1.a, so the 1.68 um strip covers it in every row.
    box("Metal1", SPINE_X[0], 0, SPINE_X[1], PITCH)
    box("TopMetal1", STRIP_X[0], 0, STRIP_X[1], PITCH)

    # WBL on MW's left terminal
    box("Metal1", 1.075, 0.64, 1.285, 1.10)
    square("Via1", 1.18, 0.95, 0.19)
    box("Metal2", WBL_X[0], 0, WBL_X[1], PITCH)

    # WWL on MW's gate, contacted above the channel
    box("GatPoly", 1.63, 1.17, 1.93, 1.47)
    box("Cont", 1.70, 1.24, 1.86, 1.40)
    box("Metal1", 1.675, 1.19, 1.885, 1.84)
    cell.stack(1.78, 1.695, 1, 3)
    box("Metal3", 0, 1.575, WIDTH, 1.815)

    # SN: MW's right terminal to MR's gate, and up to the plate beside the MIM
    box("Metal1", 2.08, 0.89, 3.335, 1.10)
    box("Metal1", 3.175, 0.89, 3.335, 1.41)
    box("GatPoly", 3.105, 1.13, 3.405, 1.43)
    box("Cont", 3.175, 1.20, 3.335, 1.36)
    cell.stack(2.645, 0.995, 1, 5)

    # VSS shield between WWL and RWL, tied to the spine. Without it the row's own RWL, rising at the
    # end of each read, coupled 0.38 fF a column into its WWL and lifted it to 0.13 V at tt.
    box("Metal3", 0, 2.025, WIDTH, 2.265)
    square("Metal1", 0.34, 2.145, 0.38)
    cell.stack(0.34, 2.145, 1, 3)

    # RWL on MR's left terminal
    box("Metal1", 2.895, 1.60, 3.105, 2.74)
    square("Via1", 3.00, 2.595, 0.19)
    box("Metal2", 2.72, 2.405, 3.10, 2.785)
    square("Via2", 3.00, 2.595, 0.19)
    box("Metal3", 0, 2.475, WIDTH, 2.715)

    # RBL on MR's right terminal
    box("Metal1", 3.405, 1.60, 3.615, 2.10)
    square("Via1", 3.51, 1.85, 0.19)
    box("Metal2", RBL_X[0], 0, RBL_X[1], PITCH)

    # VDD strap
    box("Metal4", VDD_STRAP_X[0], 0, VDD_STRAP_X[1], PITCH)
    return cell.cell


def draw_precharge(column, kit, floor):
    """PMOS on RBL below the array, with its NWell tie, the PRE_N rail and the VSS tie of the plates."""
    box, stack = column.box, column.stack
    y, array = floor.precharge, floor.array
    rbl_x = floor.pins["RBL"].x

    # VDD rail, tie and PMOS. ntap1 draws nBuLay around its Activ, and 1 um keeps that above NBL.a.
    box("Metal1", 0, y + 0.35, WIDTH, y + 0.65)
    stack(2.2, y + 0.5, 1, 4)
    box("Metal4", 2.0, y + 0.30, VDD_STRAP_X[1], y + 0.70)
    column.place(kit("ntap1", w=1.0, l=1.0), 1.0, y + 1.6)
    column.place(kit("pmos", w=1.0, l=0.13, ng=1), 2.5, y + 1.6)
    box("NWell", 0.76, y + 1.29, 3.62, y + 2.91)
    box("Metal1", 1.2, y + 0.65, 1.6, y + 1.63)
    box("Metal1", 1.92, y + 1.9, 2.73, y + 2.2)

    # PRE_N on the gate, contacted below the channel
    box("GatPoly", 2.84, y + 1.08, 2.97, y + 1.6)
    box("GatPoly", 2.755, y + 1.08, 3.055, y + 1.38)
    box("Cont", 2.825, y + 1.15, 2.985, y + 1.31)
    box("Metal1", 2.76, y + 1.125, 3.40, y + 1.335)
    stack(2.905, y + 1.23, 1, 3)
    box("Metal3", 0, y + 1.11, WIDTH, y + 1.35)

    # RBL from the drain over to the latch's input
    box("Metal1", 3.055, y + 1.6, 3.265, y + 2.6)
    column.square("Via1", 3.16, y + 2.11, 0.19)
    box("Metal2", rbl_x - 0.1, y + 1.99, RBL_X[1], y + 2.23)
    box("Metal2", rbl_x - 0.1, y - 0.1, rbl_x + 0.1, y + 2.23)
    box("Metal2", RBL_X[0], y + 1.99, RBL_X[1], array)

    # MIM top plates (TopMetal1) down to the Metal1 spine and the latch's VSS rail
    tie, vss_y = floor.vss_tie, floor.pins["VSS"].y
    box("TopMetal1", STRIP_X[0], tie - 0.7, STRIP_X[1], array)
    column.square("TopVia1", 1.70, tie, 0.42)
    column.square("Metal5", 1.70, tie, 0.62)
    column.square("Via4", 1.70, tie, 0.19)
    box("Metal4", VSS_STRAP_X[0], tie - 0.2, 1.905, tie + 0.2)
    stack(0.345, tie, 1, 4)
    box("Metal1", SPINE_X[0], tie, SPINE_X[1], array)
    box("Metal1", 0.22, tie - 0.2, 0.47, tie + 0.2)
    box("Metal4", VSS_STRAP_X[0], vss_y - 0.2, VSS_STRAP_X[1], tie)
    column.square("Via3", 0.345, vss_y, 0.19)

    # VDD strap down to the latch's VDD rail
    vdd_y = floor.pins["VDD"].y
    box("Metal4", VDD_STRAP_X[0], vdd_y - 0.2, VDD_STRAP_X[1], array)
    column.square("Via3", 3.45, vdd_y, 0.19)

    # The VDD strap passes over out_l and VREF in the latch. A VSS strip mirrors it over out_r and
    # RBL, so that the latch's two sides see the same Metal4.
    box("Metal4", WIDTH - VDD_STRAP_X[1], vdd_y - 0.2, WIDTH - VDD_STRAP_X[0], vss_y + 0.2)


def draw_driver(column, kit, floor):
    """Two inverters above the array: DQ from the top edge, WBL down into the array."""
    box, y = column.box, floor.driver

    # rails
    box("Metal1", 0, y + 0.25, WIDTH, y + 0.55)
    box("Metal1", SPINE_X[0], y, SPINE_X[1], y + 0.55)
    box("Metal1", 0, y + 4.25, WIDTH, y + 4.55)
    column.stack(0.7, y + 4.4, 1, 4)
    box("Metal4", 0.5, y + 4.2, VDD_STRAP_X[1], y + 4.6)
    box("Metal4", VDD_STRAP_X[0], y, VDD_STRAP_X[1], y + 4.6)

    # devices: output inverter on the left, input inverter on the right
    column.place(kit("nmos", w=0.5, l=0.13, ng=1), 0.8, y + 1.0)
    column.place(kit("nmos", w=0.3, l=0.13, ng=1), 2.5, y + 1.0)
    column.place(kit("pmos", w=1.0, l=0.13, ng=1), 0.8, y + 2.5)
    column.place(kit("pmos", w=0.6, l=0.13, ng=1), 2.5, y + 2.5)
    column.place(kit("ntap1", w=1.0, l=1.0), 1.8, y + 3.9)
    box("NWell", 0.49, y + 2.19, 3.62, y + 5.14)

    # sources to the rails
    box("Metal1", 1.38, y + 0.25, 1.54, y + 1.5)
    box("Metal1", 3.08, y + 0.25, 3.24, y + 1.3)
    box("Metal1", 1.38, y + 2.5, 1.54, y + 4.6)
    box("Metal1", 3.08, y + 2.5, 3.24, y + 4.6)

    # DQ: Metal2 from the top edge to the input gate
    box("GatPoly", 2.84, y + 1.3, 2.97, y + 2.5)
    box("GatPoly", 2.84, y + 1.63, 3.14, y + 1.93)
    box("Cont", 2.91, y + 1.70, 3.07, y + 1.86)
    box("Metal1", 2.91, y + 1.65, 3.54, y + 1.91)
    column.square("Via1", 3.395, y + 1.78, 0.19)
    box("Metal2", 3.27, y + 1.635, 3.51, floor.top)

    # DQB: input inverter's drains to the output gate
    box("Metal1", 2.57, y + 1.0, 2.73, y + 3.1)
    box("Metal1", 1.21, y + 1.87, 2.73, y + 2.13)
    box("GatPoly", 1.14, y + 1.5, 1.27, y + 2.5)
    box("GatPoly", 1.14, y + 1.85, 1.44, y + 2.15)
    box("Cont", 1.21, y + 1.92, 1.37, y + 2.08)

    # WBL: output drains down to the array's track
    box("Metal1", 0.87, y + 1.0, 1.03, y + 3.5)
    box("Metal1", 0.845, y + 0.75, 1.055, y + 1.5)
    column.square("Via1", 0.95, y + 0.895, 0.19)
    box("Metal2", 0.85, y + 0.75, WBL_X[1], y + 1.04)
    box("Metal2", WBL_X[0], y, WBL_X[1], y + 1.04)


def draw_column(layout, kit, bitcell, sense, floor):
    column = Sketch(layout, "semkeep_column")
    column.place(sense, 0, 0)
    draw_precharge(column, kit, floor)
    for row in range(ROWS):
        column.place(bitcell, 0, floor.array + row * PITCH)
    draw_driver(column, kit, floor)
    return column


def label_column(sketch, floor, x0=0.0, suffix="", shared=True):
    """Ports of one column at offset x0; the shared rows and rails are labelled once."""
    if shared:
        for row in range(ROWS):
            sketch.label(f"RWL{row}", "Metal3", x0 + 0.5, floor.array + row * PITCH + RWL_Y)
            sketch.label(f"WWL{row}", "Metal3", x0 + 0.5, floor.array + row * PITCH + WWL_Y)
        sketch.label("PRE_N", "Metal3", x0 + 0.5, floor.precharge + 1.23)
        for name in ("SAE", "VREF"):
            sketch.label(name, "Metal3", x0 + floor.pins[name].x, floor.pins[name].y)
        sketch.label("VDD", "Metal1", x0 + 0.1, floor.precharge + 0.5)
        sketch.label("VSS", "Metal1", x0 + 0.1, floor.driver + 0.4)
    sketch.label("DQ" + suffix, "Metal2", x0 + 3.39, floor.top - 0.1)
    sketch.label("Q" + suffix, "Metal2", x0 + floor.pins["Q"].x, floor.pins["Q"].y)


def write(layout, cell, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.write_context_info = False
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, type=Path, help="folder for the GDS files")
    args = parser.parse_args()
    start = time.monotonic()

    layout = db.Layout()
    layout.dbu = 0.001
    kit = Kit(layout)
    sense = draw_sense(layout)
    floor = Floor(sense)
    bitcell = draw_bitcell(layout, kit)

    column = draw_column(layout, kit, bitcell, sense, floor)
    label_column(column, floor)
    column.label("RBL", "Metal2", sum(RBL_X) / 2, floor.array + 0.3)
    column.label("WBL", "Metal2", sum(WBL_X) / 2, floor.array + 0.3)

    triple = Sketch(layout, "semkeep_column_x3")
    for index in range(3):
        triple.place(column.cell, index * WIDTH, 0)
        label_column(triple, floor, index * WIDTH, str(index), shared=index == 0)

    args.out.mkdir(parents=True, exist_ok=True)
    for cell in (sense, column.cell, triple.cell):
        write(layout, cell, args.out / f"{cell.name}.gds")

    area = WIDTH * PITCH
    print(f"cell pitch {WIDTH:.2f} um (x) by {PITCH:.2f} um (y), {area:.2f} um2")
    print(f"column {WIDTH:.2f} um wide, {floor.top:.2f} um tall, {WIDTH * floor.top:.1f} um2")
    print(f"wrote semkeep_sense.gds, semkeep_column.gds and semkeep_column_x3.gds to {args.out} "
          f"in {time.monotonic() - start:.2f} s")


if __name__ == "__main__":
    main()
