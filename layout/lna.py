# ============================================================================
# lna.py  draws lna_core, lna_caps and precharge into GDS
# ============================================================================
"""Writes FOLDER/CELL.gds for each named cell, or for all three."""

import importlib
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

CELLS = ("lna_core", "lna_caps", "precharge")


def write(cell, folder):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = importlib.import_module(cell).draw(library)
    if top.name != cell:
        raise ValueError(f"{cell}.draw returned cell {top.name!r}")
    library.write_gds(Path(folder) / f"{cell}.gds")


def main(argv):
    if not argv:
        sys.exit("usage: lna.py FOLDER [CELL ...]")
    folder = Path(argv[0])
    folder.mkdir(parents=True, exist_ok=True)
    cells = argv[1:] or CELLS
    for cell in cells:
        if cell not in CELLS:
            sys.exit(f"unknown cell {cell!r}; cells are {', '.join(CELLS)}")
        write(cell, folder)


if __name__ == "__main__":
    main(sys.argv[1:])
