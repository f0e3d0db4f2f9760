"""GDS reading and atomic writes."""
from __future__ import annotations

import os
import tempfile
from pathlib import Path

import klayout.db as db

from isophase.kit import LAYERS
from isophase.rules import ROOT


def rel(p) -> str:
    """The path relative to the project root where it lies inside, else as given."""
    p = Path(p)
    try:
        return str(p.resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


def open_top(cell: str, gds: str | os.PathLike, err: type[Exception]):
    """(layout, top cell, 'FILE: cell NAME'); raises err, naming both, on a missing or unreadable
    file or no top cell of that name."""
    gds = Path(gds)
    where = f"{rel(gds)}: cell {cell}"
    if not gds.is_file():
        raise err(f"{where}: GDS file missing")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise err(f"{where}: can't read the GDS: {e}") from None
    top = ly.cell(cell)
    if top is None or top.cell_index() not in [c.cell_index() for c in ly.top_cells()]:
        raise err(f"{where}: no top cell {cell}")
    return ly, top, where


def boundary(ly, top, where: str, err: type[Exception]) -> db.Box:
    """The one prBoundary box of the top cell itself (not of subcells), in database units."""
    li = ly.layer(*LAYERS["prBoundary"])
    bnd = [s for s in top.shapes(li).each() if s.is_box() or s.is_polygon()]
    if not bnd:
        raise err(f"{where}: no prBoundary {LAYERS['prBoundary']} in the top cell")
    if len(bnd) > 1 or not bnd[0].polygon.is_box():
        raise err(f"{where}: prBoundary is not one box ({len(bnd)} shapes)")
    return bnd[0].bbox()


def write_atomic(path, text: str) -> Path:
    """Writes text to path through a temporary file and a rename, so a failure leaves the old file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    return path
