"""Cell drawing."""
from __future__ import annotations

import importlib.util
import sys
from pathlib import Path

from isophase import pcells
from isophase.rules import ROOT, cell_args, load

BUILD = ROOT / "build" / "gds"
USAGE = "usage: python -m isophase.draw CELL... | --all"


class DrawError(Exception):
    pass


def recipe(base: str):
    """The module cells/BASE.recipe.py, BASE being the cell name without _p0 or _p1."""
    path = ROOT / "cells" / f"{base}.recipe.py"
    if not path.is_file():
        raise DrawError(f"{path}: no recipe for {base}")
    spec = importlib.util.spec_from_file_location(f"recipe_{base}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def draw(cell: str, out_dir: Path = BUILD, rules=None) -> Path:
    """Draws CELL into out_dir/CELL.gds."""
    r = rules or load()
    cv = pcells.Canvas(cell, r)

    # Physical cells from the template PCells, logic cells from their recipe
    fills = r["cells.fill_sites"]
    if cell in fills:
        pcells.frame(cv, fills[cell] * r.site_width)
        pcells.psd_band(cv, fills[cell] * r.site_width)
    elif cell == "isq_tap":
        pcells.tap(cv, r["cells.tap_sites"] * r.site_width)
    elif cell in r["cells.logic"]:
        base, variant = cell.rsplit("_", 1)
        recipe(base).draw(cv, variant)
    else:
        raise DrawError(f"{cell}: not a cell of the rule table (cells.logic, cells.physical)")

    out = Path(out_dir) / f"{cell}.gds"
    pcells.write(cv, out)
    return out


def main(argv=None) -> int:
    cells = cell_args(argv if argv is not None else sys.argv[1:])
    if not cells:
        print(USAGE, file=sys.stderr)
        return 2
    rc = 0
    for c in cells:
        try:
            print(f"draw: {c} -> {draw(c)}")
        except Exception as e:  # a failed cell is an error, never a skip
            print(f"draw: {c}: ERROR: {e}", file=sys.stderr)
            rc = 1
    return rc


if __name__ == "__main__":
    sys.exit(main())
