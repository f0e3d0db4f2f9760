"""Reports from built views: `python -m isophase.report area` writes reports/area.md;
`python -m isophase.report delay` writes reports/delay.md from the committed Liberty (lib/).

area: width, height (um) and area (um2) of each cell of the rule table (cells.logic, then
cells.physical), from the prBoundary (189/4) of build/gds/CELL.gds, beside the kit cells of KIT_CELLS
from the kit's LEF (MACRO ... SIZE W BY H), and the ratio of REF's area to each kit cell's. A
missing GDS, a GDS without its top cell or a single prBoundary box, or a kit cell not in the LEF is
an error naming the file: non-zero exit and no report written.
"""
from __future__ import annotations

import os
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

from isophase import gds as gdsio
from isophase import kit
from isophase import rules as rules_mod
from isophase.liberty import LibertyError
from isophase.rules import ROOT, RuleError

KIT_LEF = Path("libs.ref") / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"   # under the kit
KIT_CELLS = ("sg13g2_buf_1", "sg13g2_dfrbp_1")
REF = "isq_buf_p0"
COMMAND = "python -m isophase.report area"


class ReportError(Exception):
    """A report that can't be made: the message names the file."""


def lef_size(text: str, macro: str, where: str = "LEF") -> tuple[float, float]:
    """(W, H) in um of `SIZE W BY H ;` of MACRO macro in LEF text. Raises ReportError if the
    macro is missing, has no SIZE or more than one, or appears twice."""
    found: list[tuple[float, float]] = []
    inside, seen = False, 0
    for ln in text.splitlines():
        t = ln.split("#", 1)[0].split()
        if not t:
            continue
        if not inside:
            if t == ["MACRO", macro]:
                inside, seen = True, seen + 1
            continue
        if t == ["END", macro]:
            inside = False
        elif t[0] == "SIZE":
            if len(t) != 5 or t[2] != "BY" or t[4] != ";":
                raise ReportError(f"{where}: MACRO {macro}: SIZE line {ln.strip()!r} is not 'SIZE W BY H ;'")
            try:
                found.append((float(t[1]), float(t[3])))
            except ValueError:
                raise ReportError(f"{where}: MACRO {macro}: SIZE line {ln.strip()!r} is not numeric") from None
    if seen == 0:
        raise ReportError(f"{where}: no MACRO {macro}")
    if seen > 1:
        raise ReportError(f"{where}: MACRO {macro} appears {seen} times")
    if inside:
        raise ReportError(f"{where}: MACRO {macro} has no END {macro}")
    if len(found) != 1:
        raise ReportError(f"{where}: MACRO {macro} has {len(found)} SIZE statements, not one")
    w, h = found[0]
    if not (w > 0 and h > 0):
        raise ReportError(f"{where}: MACRO {macro}: SIZE {w} BY {h} is not positive")
    return w, h


def gds_size(cell: str, gds: str | os.PathLike) -> tuple[float, float]:
    """(W, H) in um of the prBoundary box of top cell CELL in the GDS file."""
    ly, top, where = gdsio.open_top(cell, gds, ReportError)
    b = gdsio.boundary(ly, top, where, ReportError)
    return b.width() * ly.dbu, b.height() * ly.dbu


def run_id() -> str:
    """'YYYY-MM-DD HH:MM:SS UTC, commit <short>[+dirty]' of this run; +dirty when `git status
    --porcelain` lists anything (changed, staged or untracked files)."""
    def git(*args):
        try:
            p = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True)
        except (OSError, subprocess.CalledProcessError) as e:
            raise ReportError(f"{ROOT.name}: git {' '.join(args)} failed: {e}") from None
        return p.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    dirty = "+dirty" if git("status", "--porcelain") else ""
    now = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")
    return f"{now}, commit {commit}{dirty}"


def area_rows(r=None, gds_dir: str | os.PathLike | None = None,
              lef_path: str | os.PathLike | None = None) -> tuple[list, list]:
    """([(cell, W, H, A)] of the rule table's cells, [(cell, W, H, A)] of KIT_CELLS)."""
    r = r if r is not None else rules_mod.load()
    gds_dir = Path(gds_dir) if gds_dir else ROOT / "build" / "gds"
    own = []
    for cell in list(r["cells.logic"]) + list(r["cells.physical"]):
        w, h = gds_size(cell, gds_dir / f"{cell}.gds")
        own.append((cell, w, h, w * h))
    if lef_path is None:
        lef_path, where = kit.pdk_root() / KIT_LEF, f"$PDK_ROOT/{r['kit.name']}/{KIT_LEF.as_posix()}"
    else:
        lef_path = Path(lef_path)
        where = gdsio.rel(lef_path)
    try:
        text = Path(lef_path).read_text()
    except OSError as e:
        raise ReportError(f"{where}: can't read the kit LEF: {e.strerror}") from None
    ref = []
    for cell in KIT_CELLS:
        w, h = lef_size(text, cell, where)
        ref.append((cell, w, h, w * h))
    return own, ref


def area_md(own: list, ref: list, run: str, r=None) -> str:
    r = r if r is not None else rules_mod.load()
    by = {c: a for c, _, _, a in own}
    if REF not in by:
        raise ReportError(f"{gdsio.rel(r.path)}: {REF} is not a cell of the rule table")
    lines = [f"Generated by `{COMMAND}`; do not edit.",
             f"Run: {run}.",
             "",
             "# Cell area",
             "",
             "Own cells: prBoundary (189/4) of build/gds/CELL.gds. Kit cells: MACRO SIZE of "
             f"$PDK_ROOT/{r['kit.name']}/{KIT_LEF.as_posix()}.",
             "",
             "| cell | source | width (um) | height (um) | area (um2) |",
             "|---|---|---:|---:|---:|"]
    for cell, w, h, a in own:
        lines.append(f"| {cell} | build/gds/{cell}.gds | {w:.3f} | {h:.3f} | {a:.4f} |")
    for cell, w, h, a in ref:
        lines.append(f"| {cell} | kit LEF | {w:.3f} | {h:.3f} | {a:.4f} |")
    lines += ["", f"| kit cell | {REF} area / kit cell area |", "|---|---:|"]
    for cell, _, _, a in ref:
        lines.append(f"| {cell} | {by[REF] / a:.2f} |")
    return "\n".join(lines) + "\n"


def area(out: str | os.PathLike | None = None, gds_dir=None, lef_path=None, r=None) -> Path:
    r = r if r is not None else rules_mod.load()
    own, ref = area_rows(r, gds_dir, lef_path)
    text = area_md(own, ref, run_id(), r)          # every error raises before anything is written
    return gdsio.write_atomic(Path(out) if out else ROOT / "reports" / "area.md", text)


# ---------------------------------------------------------------------------------------------
# delay: the buffer beside sg13g2_buf_1 at each signed corner

KIT_LIB = Path("libs.ref") / "sg13g2_stdcell" / "lib"
KIT_BUF = ("sg13g2_buf_1", "A", "X")
KIT_SLEW_NS = 0.0966          # the kit table's second slew point: an input driven by a small kit cell
LOAD_PF = 0.010               # the shmoo chain's load (rule table shmoo.load_ff)


def _arc(lib_text: str, where: str, cell: str, pin: str, related: str):
    from isophase import liberty as L
    tree = L.read(lib_text, where)
    for a in L.arcs(tree, cell, where):
        if a["pin"] == pin and a["related_pin"] == related and "cell_rise" in a["tables"]:
            return a
    raise ReportError(f"{where}: cell {cell} has no arc {related} -> {pin} with delay tables")


def delay_rows(r=None, lib_dir=None) -> list[dict]:
    """At each signed corner: isq_buf_p0 PHI -> Q and A -> Q at the top slew of its index (the
    half-cosine edge over half a period at f_op) and 10 fF, from lib/isophase_CORNER.lib; the kit's
    sg13g2_buf_1 A -> X at KIT_SLEW_NS and 10 fF from the kit's Liberty of the same corner name."""
    from isophase import liberty as L
    r = r if r is not None else rules_mod.load()
    lib_dir = Path(lib_dir) if lib_dir else ROOT / "lib"
    rows = []
    for c in r["corners.signed"]:
        own = lib_dir / f"isophase_{c}.lib"
        kitp = kit.pdk_root() / KIT_LIB / f"sg13g2_stdcell_{c}.lib"
        for p in (own, kitp):
            if not p.is_file():
                raise ReportError(f"{p}: missing")
        text = own.read_text()
        for rel in ("PHI", "A"):
            a = _arc(text, gdsio.rel(own), REF, "Q", rel)
            s = max(a["tables"]["cell_rise"].index_1)
            rows.append({"corner": c, "cell": REF, "arc": f"{rel} -> Q", "slew_ns": s,
                         "rise_ns": L.table_at(a["tables"]["cell_rise"], s, LOAD_PF),
                         "fall_ns": L.table_at(a["tables"]["cell_fall"], s, LOAD_PF),
                         "source": f"lib/isophase_{c}.lib"})
        cell, pin_in, pin_out = KIT_BUF
        a = _arc(kitp.read_text(), f"$PDK_ROOT/{r['kit.name']}/{(KIT_LIB / kitp.name).as_posix()}", cell, pin_out, pin_in)
        rows.append({"corner": c, "cell": cell, "arc": f"{pin_in} -> {pin_out}", "slew_ns": KIT_SLEW_NS,
                     "rise_ns": L.table_at(a["tables"]["cell_rise"], KIT_SLEW_NS, LOAD_PF),
                     "fall_ns": L.table_at(a["tables"]["cell_fall"], KIT_SLEW_NS, LOAD_PF),
                     "source": f"kit Liberty {kitp.name}"})
    return rows


def delay_md(rows: list[dict], run: str, r=None) -> str:
    r = r if r is not None else rules_mod.load()
    lines = ["Generated by `python -m isophase.report delay`; do not edit.", f"Run: {run}.", "",
             "# Delay of the buffer beside sg13g2_buf_1", "",
             f"Own cell: the committed Liberty lib/isophase_CORNER.lib (python -m isophase.charz on signoff's "
             f"extraction; figures re-simulated by signoff `arcs`), at the top of its slew index (the "
             f"half-cosine edge over half a period at f_op = {r['operating.f_op']:g} MHz) and {LOAD_PF * 1e3:g} fF. "
             f"Kit cell: its Liberty of the same corner, at a {KIT_SLEW_NS:g} ns input transition and "
             f"{LOAD_PF * 1e3:g} fF; bilinear interpolation in both.", "",
             "| corner | cell | arc | slew (ns) | rise (ns) | fall (ns) | source |",
             "|---|---|---|---:|---:|---:|---|"]
    for x in rows:
        lines.append(f"| {x['corner']} | {x['cell']} | {x['arc']} | {x['slew_ns']:.4g} | {x['rise_ns']:.4g} | "
                     f"{x['fall_ns']:.4g} | {x['source']} |")
    lines += ["", "The Liberty delay is that of signoff's walk: PHI and PHIB parked for a whole step before the edge, "
              "the inputs exactly at the levels. In the running half-cosine chain the same stage is faster: at tt "
              "and f_op, PHI -> Q rise of the shmoo chain's last stage 200 ns against 625 ns from the characteriser's "
              "bench, both on the schematic netlist at the top slew and 10 fF (tests/test_charz.py::"
              "test_phi_to_q_delay_against_the_shmoo_chain, issue 4 run; signoff/pending check:test:delay_vs_chain).",
              "", "| corner | isq_buf_p0 PHI -> Q (worse edge) / sg13g2_buf_1 A -> X (worse edge) |", "|---|---:|"]
    for c in r["corners.signed"]:
        own = next(x for x in rows if x["corner"] == c and x["arc"] == "PHI -> Q")
        ref = next(x for x in rows if x["corner"] == c and x["cell"] == KIT_BUF[0])
        lines.append(f"| {c} | {max(own['rise_ns'], own['fall_ns']) / max(ref['rise_ns'], ref['fall_ns']):.0f} |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    args = list(argv if argv is not None else sys.argv[1:])
    if args not in (["area"], ["delay"]):
        print(f"usage: {COMMAND} | python -m isophase.report delay", file=sys.stderr)
        return 2
    try:
        if args == ["delay"]:
            r = rules_mod.load()
            p = gdsio.write_atomic(ROOT / "reports" / "delay.md", delay_md(delay_rows(r), run_id(), r))
            print(f"isophase.report: wrote {gdsio.rel(p)}")
            return 0
        p = area()
    except (ReportError, RuleError, kit.KitError, OSError, LibertyError) as e:
        print(f"isophase.report: {e}", file=sys.stderr)
        return 1
    print(f"isophase.report: wrote {gdsio.rel(p)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
