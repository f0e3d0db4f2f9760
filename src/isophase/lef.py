"""LEF writer."""
from __future__ import annotations

import os
import sys
from pathlib import Path

import klayout.db as db

from isophase import gds as gdsio
from isophase import rules as rules_mod
from isophase.kit import LAYERS
from isophase.rules import ROOT, RuleError

USAGE = "usage: python -m isophase.lef CELL..."
METALS = ("Metal1", "Metal2")
DIRECTIONS = {"INPUT", "OUTPUT", "INOUT", "FEEDTHRU", "OUTPUT TRISTATE"}
USES = {"SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK"}
LEF_DBU = 1000  # DATABASE MICRONS, so coordinates carry 3 decimals

HEADER = ('VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'
          f"UNITS\n  DATABASE MICRONS {LEF_DBU} ;\nEND UNITS\n\n")


class LefError(Exception):
    """A GDS that can't be turned into a LEF, the message naming the file and the cell."""


def _um(v: float) -> str:
    """A coordinate in um, as LEF writes it."""
    return f"{v:.3f}"


def _multiple(x: float, step: float, tol: float) -> bool:
    """x is a whole number of steps, one or more."""
    n = round(x / step)
    return n >= 1 and abs(n * step - x) < tol


def _pin_use(r, where: str, name: str) -> tuple[str, str]:
    """(DIRECTION, USE) of a pin, from pins.use of the rule table."""
    use = r["pins.use"]
    if name not in use:
        raise LefError(f"{where}: pin {name} is not in pins.use of {r.path}")
    v = use[name]
    if (not isinstance(v, list) or len(v) != 2 or v[0] not in DIRECTIONS or v[1] not in USES):
        raise RuleError(f"{r.path}: key pins.use.{name}: {v!r} is not [DIRECTION, USE]")
    return v[0], v[1]


def _boxes(polys, where: str, layer: str, nm) -> list[tuple[int, int, int, int]]:
    """Manhattan polygons as boxes in nm, sorted by bottom, left, top and right."""
    out = []
    for p in polys:
        if not p.is_box() and not all(e.dx() == 0 or e.dy() == 0 for e in p.each_edge()):
            raise LefError(f"{where}: {layer} polygon {p} is not manhattan")
        for t in p.decompose_trapezoids(db.Polygon.TD_simple):
            if not t.is_box():
                raise LefError(f"{where}: {layer} polygon {p} does not decompose into boxes")
            b = t.bbox()
            out.append((nm(b.left), nm(b.bottom), nm(b.right), nm(b.top)))
    return sorted(out, key=lambda b: (b[1], b[0], b[3], b[2]))


def _rects(boxes, indent: str) -> str:
    """RECT lines of boxes in nm."""
    return "".join(f"{indent}RECT {_um(a / LEF_DBU)} {_um(b / LEF_DBU)} {_um(c / LEF_DBU)} "
                   f"{_um(d / LEF_DBU)} ;\n" for a, b, c, d in boxes)


def schematic_ports(cell: str, path: str | os.PathLike | None = None) -> list[str] | None:
    """Port order of the cell's .subckt line (cells/CELL.spice), or None where there is none."""
    path = Path(path) if path else ROOT / "cells" / f"{cell}.spice"
    if not path.is_file():
        return None
    for line in path.read_text().splitlines():
        t = line.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == cell:
            return t[2:]
    raise LefError(f"{path}: no .subckt {cell}")


def macro(cell: str, gds: str | os.PathLike, r=None, ports: list[str] | None = None) -> str:
    """LEF text of CELL from the GDS file gds. Raises LefError naming the file and the cell."""
    r = r if r is not None else rules_mod.load()
    ly, top, where = gdsio.open_top(cell, gds, LefError)
    dbu = ly.dbu

    def nm(v: int) -> int:
        """Database units to whole LEF units (nm), refusing a point off the LEF grid."""
        x = v * dbu * LEF_DBU
        n = round(x)
        if abs(x - n) > 1e-6:
            raise LefError(f"{where}: coordinate {v * dbu} um is off the 0.001 um LEF grid")
        return n

    li = {k: ly.layer(*v) for k, v in LAYERS.items()}

    # Outline, the top cell's prBoundary from (0,0)
    box = gdsio.boundary(ly, top, where, LefError)
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{where}: prBoundary {box.to_dtype(dbu)} does not start at (0,0)")
    w_um, h_um = nm(box.right) / LEF_DBU, nm(box.top) / LEF_DBU
    site_width, height = r["template.site_width"], r["template.height"]
    tolerance = 0.5 / LEF_DBU
    if abs(h_um - height) >= tolerance:
        raise LefError(f"{where}: height {h_um} um is not template.height {height} um")
    if not _multiple(w_um, site_width, tolerance):
        raise LefError(f"{where}: width {w_um} um is not a multiple of template.site_width "
                       f"{site_width} um")

    # Pins by label
    # A text on Metal1.text or Metal2.text of the top cell names the merged metal of the flattened
    # layout that holds its point, edge included. Texts of one name add up to one pin.
    polys = {m: list(db.Region(top.begin_shapes_rec(li[m])).merged().each()) for m in METALS}
    owner: dict[tuple[str, int], str] = {}
    pins: dict[str, dict[str, set[int]]] = {}
    for m in METALS:
        for s in top.shapes(li[f"{m}.text"]).each():
            if not s.is_text():
                continue
            name = s.text_string
            pt = db.Point(s.text_pos.x, s.text_pos.y)
            _pin_use(r, where, name)
            if not box.contains(pt):
                raise LefError(f"{where}: label {name} at {pt.to_dtype(dbu)} is outside the prBoundary")
            hit = [i for i, p in enumerate(polys[m]) if p.bbox().contains(pt) and p.inside(pt)]
            if not hit:
                raise LefError(f"{where}: label {name} at {pt.to_dtype(dbu)} is on no {m}")
            for i in hit:
                other = owner.setdefault((m, i), name)
                if other != name:
                    raise LefError(f"{where}: labels {other} and {name} on one {m} shape")
            pins.setdefault(name, {}).setdefault(m, set()).update(hit)

    # Macro header
    macro_class = ("CORE WELLTAP" if cell.startswith("isq_tap") else
                   "CORE SPACER" if cell.startswith("isq_fill") else "CORE")
    out = [f"# Generated by `python -m isophase.lef {cell}` from {gdsio.rel(gds)}; do not edit.\n",
           HEADER,
           f"MACRO {cell}\n  CLASS {macro_class} ;\n  ORIGIN 0 0 ;\n  FOREIGN {cell} 0 0 ;\n"
           f"  SIZE {_um(w_um)} BY {_um(h_um)} ;\n  SYMMETRY X Y ;\n  SITE {r['template.site']} ;\n"]

    # Pins in schematic port order, then in pins.use order
    order = [n for n in (ports or []) if n in pins]
    order += [n for n in r["pins.use"] if n in pins and n not in order]
    for name in order:
        direction, use = _pin_use(r, where, name)
        out.append(f"  PIN {name}\n    DIRECTION {direction} ;\n    USE {use} ;\n")
        if use in ("POWER", "GROUND"):
            out.append("    SHAPE ABUTMENT ;\n")
        out.append("    PORT\n")
        for m in METALS:
            if m in pins[name]:
                boxes = _boxes([polys[m][i] for i in sorted(pins[name][m])], where, m, nm)
                out.append(f"      LAYER {m} ;\n" + _rects(boxes, "        "))
        out.append(f"    END\n  END {name}\n")

    # Obstructions, the metal of no pin
    # Leave Via1 out, since every Via1 lies under Metal1 and Metal2 that are written already.
    obs = []
    for m in METALS:
        rest = [p for i, p in enumerate(polys[m]) if (m, i) not in owner]
        if rest:
            obs.append(f"    LAYER {m} ;\n" + _rects(_boxes(rest, where, m, nm), "      "))
    if obs:
        out.append("  OBS\n" + "".join(obs) + "  END\n")
    out.append(f"END {cell}\n\nEND LIBRARY\n")
    return "".join(out)


def site(r=None) -> str:
    """LEF text of the project's SITE (template.site) from the rule table."""
    r = r if r is not None else rules_mod.load()
    s = r["template.site"]
    return (f"# Generated by `python -m isophase.lef` from {gdsio.rel(r.path)}; do not edit.\n" + HEADER
            + f"SITE {s}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {_um(r['template.site_width'])} BY {_um(r['template.height'])} ;\n"
            f"END {s}\n\nEND LIBRARY\n")


def write(cell: str, gds: str | os.PathLike | None = None, out_dir: str | os.PathLike | None = None,
          r=None) -> Path:
    """Writes out_dir/CELL.lef (default build/lef) from gds (default build/gds/CELL.gds); an error
    leaves the old LEF."""
    gds = Path(gds) if gds else ROOT / "build" / "gds" / f"{cell}.gds"
    out_dir = Path(out_dir) if out_dir else ROOT / "build" / "lef"
    text = macro(cell, gds, r, schematic_ports(cell))  # raises before anything is written
    return gdsio.write_atomic(out_dir / f"{cell}.lef", text)


def write_site(out_dir: str | os.PathLike | None = None, r=None) -> Path:
    """Writes out_dir/SITE.lef (default build/lef)."""
    r = r if r is not None else rules_mod.load()
    out_dir = Path(out_dir) if out_dir else ROOT / "build" / "lef"
    return gdsio.write_atomic(out_dir / f"{r['template.site']}.lef", site(r))


def main(argv=None, gds_dir: str | os.PathLike | None = None,
         out_dir: str | os.PathLike | None = None) -> int:
    cells = rules_mod.cell_args(list(argv if argv is not None else sys.argv[1:]))
    if not cells:
        print(USAGE, file=sys.stderr)
        return 2
    gds_dir = Path(gds_dir) if gds_dir else ROOT / "build" / "gds"

    # Site
    try:
        r = rules_mod.load()
        write_site(out_dir, r)
    except (RuleError, OSError) as e:
        print(f"isophase.lef: {e}", file=sys.stderr)
        return 1

    # Macros
    rc = 0
    for cell in cells:
        try:
            p = write(cell, gds_dir / f"{cell}.gds", out_dir, r)
            print(f"isophase.lef: wrote {gdsio.rel(p)}")
        except (LefError, RuleError, OSError) as e:
            print(f"isophase.lef: {e}", file=sys.stderr)
            rc = 1
    return rc


if __name__ == "__main__":
    sys.exit(main())
