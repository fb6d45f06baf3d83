#!/usr/bin/env python3
"""Small PNG views of the drawn cells for the docs.

    $PYTHON_EXE scripts/plot_layout.py [CELL ...]
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

CELLS = ["ascul_startup", "ascul_bias", "ascul_prereg", "ascul_divider", "ascul_trip", "ascul_bgood", "ascul_uvlo", "ascul_uvlo2"]
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def plot(cell, width=800):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(f"build/gds/{cell}.gds", str(LAYER_PROPERTIES), True)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = max(150, min(1400, round(width * box.height() / box.width())))
    out = Path(f"doc/layout_{cell}.png")
    view.save_image_with_options(str(out), width, height, 0, 1, 0, box, False)
    print(f"wrote {out} ({out.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    for name in sys.argv[1:] or CELLS:
        plot(name)
