"""Latch bench of isq_buf (design review R1; architecture, section 3: a single-stage cell is a latch
enabled by PHI, transparent while PHI is high).

    python -m isophase.studies.latch [--corner NAME]...    the bench on build/extracted, printed

The bench is benches/latch.sp. PHI/PHIB are held at the rails for a step each with
`shmoo.square_edge_ns` edges (signoff logic's edge), the sequence once with steps of half a period at f_op and once with steps of
latch.long_step_ns of the corner (steps()); A/AB step between the rule table's levels (the highest 0 and the
lowest 1 at the corner's vdd) following `latch.sequence` ([PHI, A] a step). The latch model gives
the expected Q after each step: A while PHI is high, the old Q while PHI is low, unknown before the
first step with PHI high. The judge holds Q and QB to the levels at `latch.judge_at` of every step
with a known value and at its end: a 1 at least high_min, a 0 at most low_max. The margin is the
least distance to the level on the right side (V; negative where a step fails).

Every number comes from the rule table ([latch], [levels], [operating] f_op, [shmoo]
square_edge_ns). A missing or short ngspice output is an error, never a pass.
"""
from __future__ import annotations

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from isophase.rules import ROOT, level, load
from isophase.studies import spice
from isophase.studies.spice import Corner, SimError

BENCH = ROOT / "benches" / "latch.sp"
RUNS = ROOT / "build" / "studies" / "latch"
OUT = "latch.txt"
NAMES = ["time", "v(q)", "v(qb)", "v(a)", "v(phi)"]


class LatchError(Exception):
    pass


def sequence(rules, corner: str | None = None) -> list[tuple[int, int]]:
    """latch.sequence once for each step length (steps()), one after the other."""
    one = [(int(p), int(a)) for p, a in rules["latch.sequence"]]
    return one * len(steps(rules, corner))


def expected(seq: list[tuple[int, int]]) -> list[int | None]:
    """Q after each step by the latch model: A while PHI is high, else the old Q (None: unknown)."""
    out, q = [], None
    for phi, a in seq:
        if phi:
            q = a
        out.append(q)
    return out


def steps(rules, corner: str | None = None) -> list[float]:
    """The step lengths (s) of the bench: half a period at f_op, then the corner's
    latch.long_step_ns where that is longer (no corner: the least of them, the signoff bench's):
    the sequence runs once at each. A held node that has barely moved and one that has drifted
    for a long hold both have to flip."""
    half = 0.5e-6 / rules["operating.f_op"]
    table = rules["latch.long_step_ns"]
    if corner is not None and corner not in table:
        raise LatchError(f"latch.long_step_ns has no entry for corner {corner}")
    long = (table[corner] if corner is not None else min(table.values())) * 1e-9
    return [half, long] if long > half * 1.001 else [half]


def starts(rules, corner: str | None = None) -> list[float]:
    """Start time (s) of every step of sequence(), and the end of the last as the last entry."""
    n = len(rules["latch.sequence"])
    out, t = [0.0], 0.0
    for st in steps(rules, corner):
        for _ in range(n):
            t += st
            out.append(t)
    return out


def _pwl(values: list[str], at: list[float], edge: float) -> str:
    """PWL points of a source that holds values[i] over step i (from at[i] to at[i + 1]) and moves
    to it over `edge` from the start of the step."""
    pts = [f"0 {values[0]}"]
    for i in range(1, len(values)):
        t0 = at[i]
        pts.append(f"{t0:.9e} {values[i - 1]}")
        pts.append(f"{t0 + edge:.9e} {values[i]}")
    return " ".join(pts)


def judge_times(rules, n: int, corner: str | None = None) -> list[tuple[int, str, float]]:
    """(step, tag, time) of every judged instant: judge_at of the step and its end."""
    at = starts(rules, corner)
    ja = rules["latch.judge_at"]
    return [t for i in range(n) for t in ((i, "m", at[i] + ja * (at[i + 1] - at[i])), (i, "e", at[i + 1]))]


def instance(cell: str) -> str:
    """The bench's instance line, each port of the cell's schematic (cells/CELL.spice: its port
    order, which `signoff extract` keeps) on the bench node of the same name: a _p1 cell lists
    PHIB before PHI (rail order), and its PHI pin must still see the bench's phi."""
    from isophase.charz import CharzError, ports_of
    try:
        ports = ports_of(cell)
    except CharzError as e:
        raise LatchError(str(e)) from None
    if sorted(x.upper() for x in ports) != sorted(["A", "AB", "Q", "QB", "PHI", "PHIB", "VDD", "VSS"]):
        raise LatchError(f"{p}: ports {' '.join(ports)} are not those of a buffer")
    return f"xdut {' '.join(x.lower() for x in ports)} {cell}"


def fill(rules, cell: str, vdd: str, header: str, cells: str, lo_expr: str, hi_expr: str,
         corner: str | None = None) -> str:
    seq = sequence(rules, corner)
    at, edge = starts(rules, corner), rules["shmoo.square_edge_ns"] * 1e-9
    exp = expected(seq)
    meas = []
    for i, tag, t in judge_times(rules, len(seq), corner):
        if exp[i] is None:
            continue
        for node in ("q", "qb"):
            meas.append(f"meas tran {node}_{tag}{i:02d} find v({node}) at={t:.9e}")
    f = {
        "EDGE_NS": f"{rules['shmoo.square_edge_ns']:g}", "STEP_NS": " and ".join(f"{x * 1e9:g}" for x in steps(rules, corner)), "HEADER": header, "CELLS": cells, "VDD": vdd,
        "LO": lo_expr, "HI": hi_expr, "CL": f"{rules['latch.load_ff'] * 1e-15:g}",
        "PWL_PHI": _pwl(["{vpc}" if p else "0" for p, _ in seq], at, edge),
        "PWL_PHIB": _pwl(["0" if p else "{vpc}" for p, _ in seq], at, edge),
        "PWL_A": _pwl(["{hi}" if a else "{lo}" for _, a in seq], at, edge),
        "PWL_AB": _pwl(["{lo}" if a else "{hi}" for _, a in seq], at, edge),
        "INSTANCE": instance(cell), "TSTEP": f"{min(steps(rules, corner)) / 400:.6e}",
        "TSTOP": f"{at[-1] + 0.02 * min(steps(rules, corner)):.9e}",
        "MEAS": "\n".join(meas),
    }
    text = BENCH.read_text()
    for k, v in f.items():
        text = text.replace(f"@{k}@", v)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise LatchError(f"{BENCH}: fields left unfilled: {', '.join(sorted(set(left)))}")
    return text


def _expr(rules, key: str) -> str:
    """A level of the rule table as an ngspice expression in the deck's vpc."""
    e = rules[f"levels.{key}"]
    level(e, 1.0)                       # refuses what is no expression in vdd
    return re.sub(r"\bvdd\b", "vpc", e)


def deck(rules, corner: Corner, subckt: str, cell: str = "isq_buf_p0",
         levels: tuple[float, float] | None = None) -> str:
    """The bench for a study run: models of the corner, the cell's netlist text, vdd = the corner's,
    inputs at `levels` (V) or at the rule table's levels."""
    lo, hi = (f"{levels[0]:.6g}", f"{levels[1]:.6g}") if levels else (_expr(rules, "low_max"), _expr(rules, "high_min"))
    return fill(rules, cell, f"{corner.vdd:g}", spice.header(corner), subckt, lo, hi, corner.name)


def signoff_deck(rules, cell: str = "isq_buf_p0") -> str:
    """The bench as signoff runs it ([[bench]] latch): signoff supplies models, corner and cells."""
    head = ("* GENERATED by `python -m isophase.config` (isophase.studies.latch.signoff_deck); do not edit.\n"
            "* judged by `python -m isophase.studies.latch_post` (bench post)")
    return fill(rules, cell, "{vdd}", head, "", _expr(rules, "low_max"), _expr(rules, "high_min"))


@dataclass
class Result:
    passed: bool
    margin_v: float                 # least distance to the levels on the right side; < 0: a failure
    fails: int                      # judged instants (Q or QB) on the wrong side
    worst: str                      # where the least margin is
    values: dict = field(default_factory=dict)    # q_m05 -> V ...
    held0_max: float = 0.0          # greatest judged value of an output that the model says is 0 (V)
    held1_min: float = 0.0          # least judged value of an output that the model says is 1 (V)


def judge(cols: dict, rules, lo: float, hi: float, corner: str | None = None) -> Result:
    """Judges a run's wrdata columns (time, v(q), v(qb)) against the latch model at the levels
    lo/hi (V), with the steps of `corner` (None: the signoff bench's). A run that ends before the
    last judged instant is an error."""
    seq = sequence(rules, corner)
    exp = expected(seq)
    t, q, qb = cols["time"], cols["v(q)"], cols["v(qb)"]
    times = judge_times(rules, len(seq), corner)
    if not t or t[-1] < times[-1][2] * (1 - 1e-6):
        raise LatchError(f"run ends at {t[-1] if t else 0:.3e} s, before the last judged instant "
                         f"{times[-1][2]:.3e} s")
    if not any(e is not None for e in exp):
        raise LatchError("latch.sequence: no step with a known Q")
    worst, where, fails, vals = float("inf"), "", 0, {}
    h0, h1 = float("-inf"), float("inf")
    for i, tag, at in times:
        if exp[i] is None:
            continue
        for name, v in (("q", q), ("qb", qb)):
            x = _at(t, v, at)
            vals[f"{name}_{tag}{i:02d}"] = x
            one = exp[i] if name == "q" else 1 - exp[i]
            if one:
                h1 = min(h1, x)
            else:
                h0 = max(h0, x)
            m = (x - hi) if one else (lo - x)
            if m < 0:
                fails += 1
            if m < worst:
                worst, where = m, (f"step {i} ({'middle' if tag == 'm' else 'end'}), PHI={seq[i][0]} "
                                   f"A={seq[i][1]}: {name.upper()} {x:.3f} V, model {one} "
                                   f"({'>=' if one else '<='} {hi if one else lo:.3f} V)")
    return Result(fails == 0, worst, fails, where, vals, h0, h1)


def _at(t: list[float], v: list[float], x: float) -> float:
    lo, hi = 0, len(t) - 1
    if x <= t[0]:
        return v[0]
    if x >= t[-1]:
        return v[-1]
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= x:
            lo = mid
        else:
            hi = mid
    f = (x - t[lo]) / (t[hi] - t[lo]) if t[hi] > t[lo] else 0.0
    return v[lo] + f * (v[hi] - v[lo])


def run(rules, corner: Corner, subckt: str, folder: Path, cell: str = "isq_buf_p0",
        levels: tuple[float, float] | None = None) -> Result:
    """One latch bench at a corner on a netlist text (extracted or schematic). Levels: (lo, hi) in V,
    default the rule table's at the corner's vdd."""
    if levels is None:
        levels = (level(rules["levels.low_max"], corner.vdd), level(rules["levels.high_min"], corner.vdd))
    cols = spice.run(deck(rules, corner, subckt, cell, levels), folder, OUT, NAMES)
    return judge(cols, rules, *levels, corner.name)


def post(folder: Path, rules, vdd: float) -> dict:
    """Signoff's run of benches/latch.sp in folder, judged: pass, margin_mv, fails."""
    cols = spice.read_wrdata(Path(folder) / OUT, NAMES)
    lo, hi = level(rules["levels.low_max"], vdd), level(rules["levels.high_min"], vdd)
    r = judge(cols, rules, lo, hi)
    return {"pass": int(r.passed), "margin_mv": round(r.margin_v * 1e3, 2), "fails": r.fails}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m isophase.studies.latch")
    ap.add_argument("--corner", action="append", default=None)
    ap.add_argument("--cell", default="isq_buf_p0")
    a = ap.parse_args(argv)
    rules = load()
    C = spice.corners(rules)
    p = ROOT / "build" / "extracted" / f"{a.cell}.spice"
    if not p.is_file():
        print(f"latch: ERROR: {p}: missing; run `make extracted`", file=sys.stderr)
        return 1
    bad = 0
    for c in a.corner or list(rules["corners.signed"]):
        try:
            r = run(rules, C[c], p.read_text(), RUNS / c, a.cell)
        except (SimError, LatchError, KeyError) as e:
            print(f"latch: ERROR at {c}: {e}", file=sys.stderr)
            return 1
        print(f"latch: {a.cell} {c}: {'PASS' if r.passed else 'FAIL'}, margin {r.margin_v * 1e3:.1f} mV, "
              f"{r.fails} judged values on the wrong side; least at {r.worst}")
        bad += not r.passed
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
