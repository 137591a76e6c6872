# ============================================================================
#  plot_layout.py    picture of the drawn core cells
# ============================================================================
import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ["clamp_n", "clamp_p", "pair_n", "pair_p"]
GAP   = 5.0   # um between cells


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds_dir", type=Path)
    parser.add_argument("png", type=Path)
    args = parser.parse_args()

    # cells side by side in one top cell
    core = db.Layout()
    core.dbu = 0.001
    top = core.create_cell("core")
    x = 0.0
    areas = []
    for name in CELLS:
        source = db.Layout()
        source.read(str(args.gds_dir / f"{name}.gds"))
        cell = core.create_cell(name)
        cell.copy_tree(source.cell(name))
        box = cell.dbbox()
        areas.append((name, box.width(), box.height()))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP

    merged = args.gds_dir / "core.gds"
    core.write(str(merged))

    # render with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(str(merged), True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(args.png), 1600, 700)

    for name, width, height in areas:
        print(f"{name:8s} {width:7.2f} x {height:6.2f} um = {width * height:8.1f} um2")


if __name__ == "__main__":
    main()
