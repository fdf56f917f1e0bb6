#!/usr/bin/env python3
"""Layout pictures."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ["comparator", "retimer", "dac", "dac_k0", "bias", "ota", "summer", "network1", "network2"]
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 600


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds))
    if LYP.exists():
        view.load_layer_props(str(LYP))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, min(1600, int(WIDTH * box.height() / max(box.width(), 1e-3))))
    view.save_image(str(png), WIDTH, height)


def main():
    gds_dir = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    doc_dir = Path(sys.argv[2] if len(sys.argv) > 2 else "doc")
    for name in CELLS:
        gds = gds_dir / f"{name}.gds"
        if not gds.exists():
            print(f"skipped {name}: no {gds}")
            continue
        png = doc_dir / f"layout_{name}.png"
        render(gds, png)
        print(f"wrote {png} ({png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
