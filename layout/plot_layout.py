#!/usr/bin/env python3
"""Pictures of the drawn column for the README: three abutting columns turned on their side, and two cells."""

import argparse
import os
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def picture(gds, cell, rotate, box, width, out):
    """Render one cell of a GDS, turned by rotate quarter turns, inside box (um, after turning)."""
    layout = db.Layout()
    layout.read(str(gds))
    source = layout.cell(cell)
    if source is None:
        raise SystemExit(f"{gds} has no cell {cell}")
    view_cell = layout.create_cell("picture")
    view_cell.insert(db.CellInstArray(source.cell_index(), db.Trans(rotate, False, 0, 0)))
    with tempfile.TemporaryDirectory() as folder:
        turned = Path(folder) / "picture.gds"
        layout.write(str(turned))
        view = lay.LayoutView()
        view.load_layout(str(turned))
        view.load_layer_props(str(LAYER_PROPERTIES))
        view.select_cell(view.active_cellview().layout().cell("picture").cell_index(), 0)
        view.max_hier()
        view.zoom_box(box)
        view.save_image(str(out), width, int(width * box.height() / box.width()))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=Path("build/layout"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()
    # latch on the left, write driver on the right
    picture(args.gds / "semkeep_column_x3.gds", "semkeep_column_x3", 3,
            db.DBox(-1, -13, 106, 1), 1400, args.out / "layout_column_x3.png")
    picture(args.gds / "semkeep_column.gds", "semkeep_column", 0,
            db.DBox(-0.5, 50.3, 4.5, 56.6), 500, args.out / "layout_cells.png")


if __name__ == "__main__":
    main()
