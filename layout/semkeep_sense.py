"""Layout of semkeep_sense, the column's read latch, drawn from the IHP SG13G2 PCells."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
for folder in (KIT_PYTHON, KIT_PYTHON / "pycell4klayout-api/source/python"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

WIDTH = 4.0

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Metal2.label": (10, 25), "Metal3.label": (30, 25),
}

# vertical Metal2 tracks
VSS_X, VDD_X = 0.29, 3.71          # supply trunks
LEFT_X, RIGHT_X = 0.7, 3.3         # RBL and VREF over the input pair, out_r and out_l below it
NEAR_X = 1.18                      # beside LEFT_X, and mirrored beside RIGHT_X
DL_X, CENTRE_X, DR_X = 1.59, 2.0, 2.41  # di_l, tail or SAE or VDD, di_r

# full-width Metal3 rails and the cell's height
RAIL_HALF = 0.2
HEIGHT = 47.11
VREF_Y, SAE_Y, VSS_Y, VDD_Y = 46.61, 36.03, 45.75, 18.69
PRECHARGE_Y = 26.35
SAE_STEP_Y = PRECHARGE_Y + 1.15


class Sketch:
    """A cell with helpers that draw in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.layers = {key: layout.layer(*number) for key, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def device(self, kind, w, l, ng, x, y, rotated=False):
        """Place a MOS PCell with the lower-left corner of its Activ at (x, y).

        Rotated devices have horizontal gates, stacked upwards from y."""
        pcell = self.layout.create_cell(kind, "SG13_dev", {"w": w * 1e-6, "l": l * 1e-6, "ng": ng})
        if rotated:
            trans = db.DTrans(db.DTrans.R90, db.DVector(x + w / ng, y))
        else:
            trans = db.DTrans(db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), trans))

    def tap(self, kind, w, l, x, y):
        pcell = self.layout.create_cell(kind, "SG13_dev", {"w": w * 1e-6, "l": l * 1e-6})
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(db.DVector(x, y))))

    def poly_contact(self, x, y, via=False, grow=(0, 0, 0, 0)):
        """A poly pad with its contact. grow widens the Metal1 (left, right, down, up), for the minimum area."""
        self.square("GatPoly", x, y, 0.3)
        self.square("Cont", x, y, 0.16)
        self.square("Metal1", x, y, 0.26, 0.16)
        if via:
            self.via1(x, y)
        left, right, down, up = grow
        if any(grow):
            self.box("Metal1", x - 0.145 - left, y - 0.105 - down, x + 0.145 + right, y + 0.105 + up)

    def via1(self, x, y, across=False):
        self.square("Via1", x, y, 0.19)
        self.square("Metal1", x, y, 0.29, 0.21)
        self.square("Metal2", x, y, *((0.29, 0.2) if across else (0.2, 0.29)))

    def via2(self, x, y):
        self.square("Via2", x, y, 0.19)
        self.square("Metal2", x, y, 0.2, 0.29)
        self.square("Metal3", x, y, 0.29, 0.2)

    def wire(self, layer, x1, y1, x2, y2, width):
        """A straight wire between two points, with square ends half its width long."""
        half = width / 2
        self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def m1(self, x1, y1, x2, y2):
        self.wire("Metal1", x1, y1, x2, y2, 0.16)

    def m2(self, x1, y1, x2, y2):
        self.wire("Metal2", x1, y1, x2, y2, 0.2)

    def m3(self, x1, y1, x2, y2):
        self.wire("Metal3", x1, y1, x2, y2, 0.2)

    def label(self, text, layer, x, y):
        self.cell.shapes(self.layers[layer + ".label"]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def stack(sketch, kind, l, fw, ng, x, y):
    """A rotated PCell: returns the centre y of its source/drain strips and of its gates, and its top."""
    pitch = l + 0.38
    sketch.device(kind, fw * ng, l, ng, x, y, rotated=True)
    strips = [y + k * pitch + 0.15 for k in range(ng + 1)]
    gates = [y + k * pitch + 0.34 + l / 2 for k in range(ng)]
    return strips, gates, y + ng * pitch + 0.3


def gate_out(sketch, l, x_activ, y, x_contact, via=True):
    """Run a horizontal gate out of its Activ to a poly contact at x_contact."""
    sketch.box("GatPoly", x_contact, y - l / 2, x_activ, y + l / 2)
    outwards = (0.15, 0, 0, 0) if x_contact < x_activ else (0, 0.15, 0, 0)
    sketch.poly_contact(x_contact, y, via, outwards if via else (0, 0, 0, 0))


def strip_out(sketch, x_activ, y, x_via):
    """Extend a horizontal source/drain strip on Metal1 to a via at x_via."""
    sketch.m1(x_activ, y, x_via, y)
    sketch.via1(x_via, y)


def dummy(sketch, kind, l, fw, x, y, side):
    """A shorted end device on its own Activ, with gate and both strips on one Metal1 block at one side."""
    strips, gates, top = stack(sketch, kind, l, fw, 1, x, y)
    if side < 0:
        gate_out(sketch, l, x, gates[0], x - 0.3, via=False)
        sketch.box("Metal1", x - 0.8, strips[0] - 0.08, x, strips[1] + 0.08)
    else:
        gate_out(sketch, l, x + fw, gates[0], x + fw + 0.3, via=False)
        sketch.box("Metal1", x + fw, strips[0] - 0.08, x + fw + 0.52, strips[1] + 0.08)
    return strips, top


def inverter_pair(sketch, x0, n, p, contact_y, inputs_via=True):
    """Two single-finger inverters mirrored about the cell's centre line.

    n and p are (Activ bottom, finger width, supply line y); the output of each is its inner strip,
    joined from N to P by a Metal1 line, and each input is a poly contact on the outer side of its gate."""
    for side, left in ((-1, x0), (1, WIDTH - x0 - 0.81)):
        for kind, (y, w, supply_y) in (("nmos", n), ("pmos", p)):
            sketch.device(kind, w, 0.13, 1, left, y)
            outer = left + 0.15 if side < 0 else left + 0.66
            sketch.m1(outer, supply_y, outer, y + w / 2)
        inner = left + 0.66 if side < 0 else left + 0.15
        sketch.m1(inner, n[0] + n[1] / 2, inner, p[0] + p[1] / 2)
        gate = left + 0.34
        low, high = sorted((n[0] + n[1], p[0] + p[1]))[0], sorted((n[0], p[0]))[1]
        sketch.box("GatPoly", gate, low, gate + 0.13, high)
        contact = left + 0.235 if side < 0 else left + 0.575
        sketch.box("GatPoly", contact - 0.15 * -side, contact_y - 0.15, gate + (0.13 if side < 0 else 0), contact_y + 0.15)
        sketch.poly_contact(contact, contact_y, inputs_via, (0.15, 0, 0, 0) if side < 0 else (0, 0.15, 0, 0))


def draw_sense(layout):
    """Draw semkeep_sense in layout (database unit 1 nm) and return its cell.

    The cell is 4.0 um wide and 47.11 um tall, with its origin at the lower-left corner. Copies
    abut side by side at a 4.0 um pitch: the four rails below cross the full width, and nothing
    else comes nearer than 0.14 um to the left and right edges except the NWell bands, which run
    across the full width at y 0.2 to 4.0, 8.6 to 13.0 and 16.75 to 27.15.

    Pin   Layer   Place (um)
    RBL   Metal2  x 0.6 to 0.8, from the top edge (y 47.11) down to y 39.225
    Q     Metal2  x 1.9 to 2.1, from the bottom edge (y 0) up to y 2.895
    VREF  Metal3  rail, x 0 to 4.0, y 46.41 to 46.81
    VSS   Metal3  rail, x 0 to 4.0, y 45.55 to 45.95
    SAE   Metal3  rail, x 0 to 4.0, y 35.83 to 36.23
    VDD   Metal3  rail, x 0 to 4.0, y 18.49 to 18.89

    Metal3 also carries two short jumpers inside x 1.0 to 3.0 (y 8.1 and 27.5) and a plate on RBL
    at x 0.15 to 1.05, y 42.7 to 45.3. Metal4 and above are free. A second call returns the cell drawn by the first.
    """
    if layout.has_cell("semkeep_sense"):
        return layout.cell("semkeep_sense")
    sketch = Sketch(layout, "semkeep_sense")
    box, m1, m2, via1, via2 = sketch.box, sketch.m1, sketch.m2, sketch.via1, sketch.via2

    # wells and taps, bottom to top
    for low, high in ((0.2, 4.0), (8.6, 13.0), (16.75, PRECHARGE_Y + 0.8)):
        box("NWell", 0, low, WIDTH, high)
    supply_lines = {}
    for name, kind, y, width in (("VDD_D", "ntap1", 0.5, 1.0), ("VSS_C", "ptap1", 5.6, 3.2),
                                 ("VDD_B", "ntap1", 10.45, 1.0), ("VSS_A", "ptap1", 14.75, 3.2),
                                 ("VDD_1", "ntap1", 18.3, 1.0)):
        sketch.tap(kind, width, 0.78, (WIDTH - width) / 2, y)
        centre = y + 0.39
        box("Metal1", 0.2, centre - 0.3, WIDTH - 0.2, centre + 0.3)
        via1(VDD_X if kind == "ntap1" else VSS_X, centre)
        supply_lines[name] = centre

    # output buffer: PMOS below, NMOS above, gates joined by a poly bar in the gap
    x0 = WIDTH / 2 - 0.66
    sketch.device("pmos", 3.0, 0.13, 2, x0, 2.0)
    sketch.device("nmos", 1.5, 0.13, 2, x0, 4.5)
    for strip in (x0 + 0.15, x0 + 1.17):
        m1(strip, supply_lines["VDD_D"], strip, 2.75)
        m1(strip, 4.875, strip, supply_lines["VSS_C"])
    m1(WIDTH / 2, 2.75, WIDTH / 2, 4.875)
    for gate in (x0 + 0.34, x0 + 0.85):
        box("GatPoly", gate, 3.5, gate + 0.13, 4.5)
    box("GatPoly", x0 + 0.085, 3.85, x0 + 0.98, 4.15)
    sketch.poly_contact(x0 + 0.235, 4.0, via=True, grow=(0.15, 0, 0, 0))
    via1(WIDTH / 2, 2.75)
    box("Metal2", WIDTH / 2 - 0.1, 0, WIDTH / 2 + 0.1, 2.75)

    # NAND hold latch: set = NAND(set_n, hold) on the left, hold = NAND(reset_n, set) mirrored on the right
    x0 = 0.55
    for left in (x0, WIDTH - x0 - 1.32):
        sketch.device("nmos", 2.0, 0.13, 2, left, 6.73)
        sketch.device("pmos", 2.0, 0.13, 2, left, 9.0)
        for gate in (left + 0.34, left + 0.85):
            box("GatPoly", gate, 7.73, gate + 0.13, 9.0)
    for side, left in ((-1, x0), (1, WIDTH - x0 - 1.32)):
        outer, middle, inner = (left + 0.15, left + 0.66, left + 1.17)[::-side]
        m1(outer, supply_lines["VSS_C"], outer, 7.23)
        m1(outer, 9.5, outer, supply_lines["VDD_B"])
        m1(inner, 9.5, inner, supply_lines["VDD_B"])
        # output: PMOS middle strip down to y 8.1, then across to the NMOS inner strip
        m1(middle, 9.5, middle, 8.1)
        m1(middle, 8.1, inner, 8.1)
        m1(inner, 8.1, inner, 7.23)
        first = (left + 0.47, LEFT_X) if side < 0 else (left + 0.85, RIGHT_X)
        second = (left + 0.85, left + 1.085) if side < 0 else (left + 0.47, left + 0.235)
        # the outer gate (set_n, reset_n) is contacted low in the gap, the inner one (hold, set) high
        box("GatPoly", first[1] - 0.15 * -side, 8.2, first[0], 8.5)
        sketch.poly_contact(first[1], 8.35, True, (0.15, 0, 0, 0) if side < 0 else (0, 0.15, 0, 0))
        box("GatPoly", second[1] + 0.15 * -side, 8.45, second[0], 8.75)
        sketch.poly_contact(second[1], 8.6, True, (0, 0, 0, 0.11))
    # set crosses to the right NAND on Metal3 so that hold can cross on Metal2
    via1(1.21, 8.1)
    via2(1.21, 8.1)
    box("Metal2", 1.11, 7.725, 1.31, 8.475)
    sketch.m3(1.21, 8.1, WIDTH - 1.635, 8.1)
    via2(WIDTH - 1.635, 8.1)
    m2(WIDTH - 1.635, 8.1, WIDTH - 1.635, 8.6)
    via1(2.28, 7.3)
    m2(2.28, 7.3, 1.635, 7.3)
    m2(1.635, 7.3, 1.635, 8.6)
    m2(2.28, 7.3, 2.28, 4.0)
    m2(2.28, 4.0, WIDTH / 2 - 0.425, 4.0)

    # isolation inverters, second pair (P below, N above) then first pair (N below, P above)
    inverter_pair(sketch, 0.89, (13.4, 1.0, supply_lines["VSS_A"]), (11.6, 1.0, supply_lines["VDD_B"]), 13.0)
    inverter_pair(sketch, 0.465, (15.9, 0.4, supply_lines["VSS_A"]), (17.2, 0.6, supply_lines["VDD_1"]), 16.75)
    for side in (-1, 1):
        def mirror(x):
            return x if side < 0 else WIDTH - x
        # set_n and reset_n from the second pair's PMOS drains to the NAND inputs
        via1(mirror(1.55), 12.1)
        m2(mirror(1.55), 12.1, LEFT_X if side < 0 else RIGHT_X, 12.1)
        m2(mirror(LEFT_X), 12.1, mirror(LEFT_X), 8.35)
        # out_rb and out_lb from the first pair's NMOS drains to the second pair's inputs
        via1(mirror(1.125), 16.1)
        m2(mirror(1.125), 16.1, mirror(1.125), 13.0)
    via2(VDD_X, VDD_Y)
    box("pSD", 1.5, 11.3, 2.5, 12.9)

    # PMOS cross-coupled pair, A B B A: dummy, [VDD A out_l], [out_r B VDD B out_r], [out_l A VDD], dummy
    x, fw = 1.4, 1.2
    low, top = dummy(sketch, "pmos", 0.25, fw, x, 19.5, 1)
    first, first_gates, top = stack(sketch, "pmos", 0.25, fw, 1, x, top + 0.21)
    middle, middle_gates, top = stack(sketch, "pmos", 0.25, fw, 2, x, top + 0.21)
    last, last_gates, top = stack(sketch, "pmos", 0.25, fw, 1, x, top + 0.21)
    high, top = dummy(sketch, "pmos", 0.25, fw, x, top + 0.21, 1)
    for y in (low[0], first[0], middle[1], last[1], high[1], supply_lines["VDD_1"]):
        via1(CENTRE_X, y)
    m2(CENTRE_X, supply_lines["VDD_1"], CENTRE_X, high[1])
    for y in (first_gates[0], last_gates[0]):
        gate_out(sketch, 0.25, x, y, LEFT_X)
    for y in middle_gates:
        gate_out(sketch, 0.25, x + fw, y, RIGHT_X)
    for y in (middle[0], middle[2]):
        strip_out(sketch, x, y, NEAR_X)
    for y in (first[1], last[0]):
        strip_out(sketch, x + fw, y, WIDTH - NEAR_X)
    m2(NEAR_X, middle[0], NEAR_X, middle[2])
    m2(LEFT_X, middle[1], NEAR_X, middle[1])
    m2(WIDTH - NEAR_X, first[1], WIDTH - NEAR_X, last[0])
    m2(WIDTH - NEAR_X, middle[1], RIGHT_X, middle[1])

    # precharge devices, gates on one poly bar below: [out_r VDD di_l] and [di_r VDD out_l]
    y = PRECHARGE_Y
    for left in (0.55, 2.13):
        sketch.device("pmos", 0.6, 0.13, 2, left, y)
    box("GatPoly", 0.89, y - 0.45, 3.11, y - 0.15)
    box("pSD", 1.1, top, 2.9, y)
    for gate in (0.89, 1.40, 2.47, 2.98):
        box("GatPoly", gate, y - 0.2, gate + 0.13, y)
    sketch.poly_contact(NEAR_X, y - 0.3, True, (0, 0.15, 0, 0))
    sketch.poly_contact(WIDTH - NEAR_X, y - 0.3, True, (0.15, 0, 0, 0))
    for strip in (1.21, 2.79):
        m1(strip, y + 0.15, strip, y + 0.6)
    # the VDD line runs the full width, over both devices alike
    m1(VSS_X, y + 0.6, VDD_X, y + 0.6)
    via1(VDD_X, y + 0.6)
    for strip in (LEFT_X, 1.72, 2.28, RIGHT_X):
        via1(strip, y + 0.15)
        sketch.square("Metal1", strip, y + 0.15, 0.29, 0.34)
    m2(DL_X, y + 0.15, 1.72, y + 0.15)
    m2(DR_X, y + 0.15, 2.28, y + 0.15)
    # SAE comes down the centre line, between di_l and di_r, and steps over to the poly bar on
    # Metal3 just above the NWell. The step, its drop and the poly contact are mirrored on the right,
    # so that SAE couples to di_l and di_r, and to out_l and out_r, alike.
    for drop in (NEAR_X, WIDTH - NEAR_X):
        m2(drop, y - 0.3, drop, SAE_STEP_Y)
        via2(drop, SAE_STEP_Y)
    sketch.m3(NEAR_X, SAE_STEP_Y, WIDTH - NEAR_X, SAE_STEP_Y)
    via2(CENTRE_X, SAE_STEP_Y)

    # NMOS cross-coupled pair, A B A B, each finger on its own Activ, so that di_l and di_r, and
    # out_l and out_r, face the same neighbours: dummy, [di_l A out_l], [di_r B out_r],
    # [out_l A di_l], [out_r B di_r], dummy
    x, fw = 1.0, 2.0
    ends = []
    strips, top = dummy(sketch, "nmos", 0.5, fw, x, PRECHARGE_Y + 1.2, -1)
    ends.append(strips[0])
    fingers = []
    for _ in range(4):
        strips, gates, top = stack(sketch, "nmos", 0.5, fw, 1, x, top + 0.21)
        fingers.append((strips, gates[0]))
    strips, top = dummy(sketch, "nmos", 0.5, fw, x, top + 0.21, -1)
    ends.append(strips[0])
    (a_low, a_low_gate), (b_low, b_low_gate), (a_high, a_high_gate), (b_high, b_high_gate) = fingers
    via1(DL_X, a_low[0])
    via1(DL_X, a_high[1])
    via1(DR_X, b_low[0])
    via1(DR_X, b_high[1])
    for y in (a_low[1], a_high[0]):
        strip_out(sketch, x + fw, y, RIGHT_X)
    for y in (b_low[1], b_high[0]):
        strip_out(sketch, x, y, LEFT_X)
    for y in (a_low_gate, a_high_gate):
        gate_out(sketch, 0.5, x, y, LEFT_X)
    for y in (b_low_gate, b_high_gate):
        gate_out(sketch, 0.5, x + fw, y, RIGHT_X)
    # out_r's track runs on to the height of out_l's, for the same length beside its trunk
    m2(LEFT_X, 16.75, LEFT_X, b_high_gate)
    m2(RIGHT_X, 16.75, RIGHT_X, b_high_gate)

    # tail switch, turned so that its gate is horizontal; SAE reaches it from the rail below
    sae_y = top + 0.35
    y = top + 0.6
    strips, gates, top = stack(sketch, "nmos", 0.13, 0.6, 1, 1.7, y)
    strip_out(sketch, 1.7, strips[0], VSS_X)
    gate_out(sketch, 0.13, 2.3, gates[0], 2.6, via=False)
    m1(2.6, gates[0], 2.6, sae_y)
    m1(CENTRE_X, sae_y, 2.6, sae_y)
    # SAE poly and Metal1 mirrored on the left as open stubs, so that they pass under di_l as under di_r
    box("GatPoly", 1.4, gates[0] - 0.065, 1.7, gates[0] + 0.065)
    m1(1.4, sae_y, CENTRE_X, sae_y)
    via1(CENTRE_X, sae_y)
    via2(CENTRE_X, sae_y)
    m2(CENTRE_X, SAE_STEP_Y, CENTRE_X, sae_y)
    via1(CENTRE_X, strips[1])
    tail_y = strips[1]

    # input pair, A B B A with the tail strips outermost: dummy, [tail A di_l], [di_r B tail B di_r],
    # [di_l A tail], dummy
    strips, top = dummy(sketch, "nmos", 0.5, fw, x, top + 0.3, -1)
    ends.append(strips[0])
    first, first_gates, top = stack(sketch, "nmos", 0.5, fw, 1, x, top + 0.21)
    middle, middle_gates, top = stack(sketch, "nmos", 0.5, fw, 2, x, top + 0.21)
    last, last_gates, top = stack(sketch, "nmos", 0.5, fw, 1, x, top + 0.21)
    strips, top = dummy(sketch, "nmos", 0.5, fw, x, top + 0.21, -1)
    ends.append(strips[0])
    for y in ends:
        via1(VSS_X, y)
    via1(DL_X, first[1])
    via1(DL_X, last[0])
    via1(DR_X, middle[0])
    via1(DR_X, middle[2])
    for y in (first[0], middle[1], last[1]):
        via1(CENTRE_X, y)
    m2(CENTRE_X, tail_y, CENTRE_X, last[1])
    m2(DL_X, PRECHARGE_Y + 0.15, DL_X, last[0])
    # di_r's track runs on to the last finger, as di_l's must, so both pass the tail track alike
    m2(DR_X, PRECHARGE_Y + 0.15, DR_X, last[0])
    # below the VREF rail, RBL and VREF come down mirrored tracks of one length, each to two gates
    for y in (first_gates[0], last_gates[0]):
        gate_out(sketch, 0.5, x, y, LEFT_X)
    for y in middle_gates:
        gate_out(sketch, 0.5, x + fw, y, RIGHT_X)
    m2(LEFT_X, first_gates[0], LEFT_X, HEIGHT - 0.1)
    # The VREF rail loads VREF more than RBL, and the kick of the input pair then lands unequally on
    # the two inputs, which reads as offset. A Metal3 plate on RBL over the VSS trunk, clear of di_l,
    # evens out the two inputs.
    box("Metal3", 0.15, VSS_Y - 3.05, 1.05, VSS_Y - 0.45)
    via2(LEFT_X, VSS_Y - 0.6)
    m2(RIGHT_X, first_gates[0], RIGHT_X, VREF_Y)
    via2(RIGHT_X, VREF_Y)

    # substrate tie and VSS rail above the pair
    sketch.tap("ptap1", 3.2, 0.78, 0.4, top + 0.35)
    vss_y = top + 0.74
    box("Metal1", 0.2, vss_y - 0.3, WIDTH - 0.2, vss_y + 0.3)
    via1(VSS_X, vss_y)
    via2(VSS_X, vss_y)
    assert (round(sae_y, 3), round(vss_y, 3), round(vss_y + 0.86, 3), round(vss_y + 1.36, 3)) == (SAE_Y, VSS_Y, VREF_Y, HEIGHT)

    # supply trunks, both to the top VSS rail so that RBL and VREF have alike neighbours
    m2(VSS_X, supply_lines["VSS_C"], VSS_X, VSS_Y)
    m2(VDD_X, supply_lines["VDD_D"], VDD_X, VSS_Y)
    for name, y in (("VREF", VREF_Y), ("SAE", SAE_Y), ("VSS", VSS_Y), ("VDD", VDD_Y)):
        box("Metal3", 0, y - RAIL_HALF, WIDTH, y + RAIL_HALF)
        sketch.label(name, "Metal3", WIDTH / 2, y)
    sketch.label("RBL", "Metal2", LEFT_X, HEIGHT - 0.2)
    sketch.label("Q", "Metal2", WIDTH / 2, 0.2)
    return sketch.cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, type=Path, help="folder for semkeep_sense.gds")
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_sense(layout)
    args.out.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.out / "semkeep_sense.gds"))
    print(f"wrote {args.out / 'semkeep_sense.gds'}: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")


if __name__ == "__main__":
    main()
