#!/usr/bin/env python3
"""Draws the leaf cells listed below, one script a cell in layout/, into build/gds/CELL.gds."""

import importlib
import sys
from pathlib import Path

import klayout.db as db

# one module a cell, each with draw(layout); a cell whose module is missing is skipped
CELLS = ["ascul_startup", "ascul_bias", "ascul_prereg", "ascul_divider", "ascul_trip", "ascul_bgood", "ascul_uvlo", "ascul_uvlo2"]


def main():
    here = Path(__file__).resolve().parent
    sys.path.insert(0, str(here))
    out = Path("build/gds")
    out.mkdir(parents=True, exist_ok=True)
    for name in CELLS:
        if not (here / f"{name}.py").exists():
            print(f"note: no layout/{name}.py, {name} not drawn")
            continue
        layout = db.Layout()
        layout.dbu = 0.001
        cell = importlib.import_module(name).draw(layout)
        assert cell.name == name, f"layout/{name}.py drew {cell.name}"
        layout.write(str(out / f"{name}.gds"))
        print(f"wrote {out / name}.gds")


if __name__ == "__main__":
    sys.exit(main())
