#!/usr/bin/env python3
"""Writes doc/CELL_layout.png from build/layout/CELL.gds with the kit's layer colours."""

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
LONG_SIDE = 800   # pixels


def render(cell, output):
    view = lay.LayoutView()
    view.load_layout(str(ROOT / "build" / "layout" / f"{cell}.gds"), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox()
    scale = LONG_SIDE / max(box.width(), box.height())
    view.zoom_box(box.enlarged(db.DVector(box.width() * 0.01, box.height() * 0.01)))
    view.save_image(str(output), round(box.width() * scale), round(box.height() * scale))
    print(f"{output.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="+")
    for cell in parser.parse_args().cells:
        render(cell, ROOT / "doc" / f"{cell}_layout.png")


if __name__ == "__main__":
    main()
