"""Latch bench of isq_buf."""
from __future__ import annotations

import argparse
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
    """A latch bench that cannot be built or judged."""


def sequence(rules, corner: str | None = None) -> list[tuple[int, int]]:
    """latch.sequence once for each step length of steps(), one after the other."""
    # [PHI, A] a step, PHI and PHIB at the rails, A and AB at the levels
    one = [(int(p), int(a)) for p, a in rules["latch.sequence"]]
    return one * len(steps(rules, corner))


def expected(seq: list[tuple[int, int]]) -> list[int | None]:
    """Q after each step by the latch model (None: unknown before the first step with PHI high)."""
    # a single stage is a latch enabled by PHI: A while PHI is high, else the old Q
    out, q = [], None
    for phi, a in seq:
        if phi:
            q = a
        out.append(q)
    return out


def steps(rules, corner: str | None = None) -> list[float]:
    """Step lengths (s): half a period at f_op, then the corner's latch.long_step_ns where longer.

    Without a corner the least long step is taken, as the signoff bench does. Both lengths are run
    because a held node that has barely moved and one that has drifted for a long hold both have
    to flip."""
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
    for step in steps(rules, corner):
        for _ in range(n):
            t += step
            out.append(t)
    return out


def _pwl(values: list[str], at: list[float], edge: float) -> str:
    """PWL points that hold values[i] over step i, reached over `edge` from the start of the step."""
    pts = [f"0 {values[0]}"]
    for i in range(1, len(values)):
        t0 = at[i]
        pts.append(f"{t0:.9e} {values[i - 1]}")
        pts.append(f"{t0 + edge:.9e} {values[i]}")
    return " ".join(pts)


def judge_times(rules, n: int, corner: str | None = None) -> list[tuple[int, str, float]]:
    """(step, tag, time) of every judged instant: latch.judge_at of the step ("m") and its end ("e")."""
    at = starts(rules, corner)
    judge_at = rules["latch.judge_at"]
    return [t for i in range(n)
            for t in ((i, "m", at[i] + judge_at * (at[i + 1] - at[i])), (i, "e", at[i + 1]))]


def instance(cell: str) -> str:
    """The bench's instance line, each port of the cell's schematic on the bench node of its name."""
    # take the port order of cells/CELL.spice, which `signoff extract` keeps: a _p1 cell lists PHIB
    # before PHI (rail order), and its PHI pin must still see the bench's phi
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
    """benches/latch.sp with its fields filled."""
    # step the inputs with the edge that signoff logic drives (shmoo.square_edge_ns)
    seq = sequence(rules, corner)
    at, edge = starts(rules, corner), rules["shmoo.square_edge_ns"] * 1e-9
    model = expected(seq)

    # measures at the judged instants of steps with a known Q
    meas = []
    for i, tag, t in judge_times(rules, len(seq), corner):
        if model[i] is None:
            continue
        for node in ("q", "qb"):
            meas.append(f"meas tran {node}_{tag}{i:02d} find v({node}) at={t:.9e}")

    # bench fields
    fields = {
        "EDGE_NS": f"{rules['shmoo.square_edge_ns']:g}",
        "STEP_NS": " and ".join(f"{x * 1e9:g}" for x in steps(rules, corner)),
        "HEADER": header, "CELLS": cells, "VDD": vdd,
        "LO": lo_expr, "HI": hi_expr, "CL": f"{rules['latch.load_ff'] * 1e-15:g}",
        "PWL_PHI": _pwl(["{vpc}" if p else "0" for p, _ in seq], at, edge),
        "PWL_PHIB": _pwl(["0" if p else "{vpc}" for p, _ in seq], at, edge),
        "PWL_A": _pwl(["{hi}" if a else "{lo}" for _, a in seq], at, edge),
        "PWL_AB": _pwl(["{lo}" if a else "{hi}" for _, a in seq], at, edge),
        "INSTANCE": instance(cell), "TSTEP": f"{min(steps(rules, corner)) / 400:.6e}",
        "TSTOP": f"{at[-1] + 0.02 * min(steps(rules, corner)):.9e}",
        "MEAS": "\n".join(meas),
    }

    # fill the template
    text, left = spice.fill(BENCH, fields)
    if left:
        raise LatchError(f"{BENCH}: fields left unfilled: {', '.join(left)}")
    return text


def _expr(rules, key: str) -> str:
    """A level of the rule table as an ngspice expression in the deck's vpc."""
    e = rules[f"levels.{key}"]
    level(e, 1.0)                       # refuse what is no expression in vdd
    return re.sub(r"\bvdd\b", "vpc", e)


def deck(rules, corner: Corner, subckt: str, cell: str = "isq_buf_p0",
         levels: tuple[float, float] | None = None) -> str:
    """The bench for a study run at a corner, inputs at `levels` (V) or else at the rule table's."""
    lo, hi = (f"{levels[0]:.6g}", f"{levels[1]:.6g}") if levels else (_expr(rules, "low_max"), _expr(rules, "high_min"))
    return fill(rules, cell, f"{corner.vdd:g}", spice.models(corner, subckt), subckt, lo, hi, corner.name)


def signoff_deck(rules, cell: str = "isq_buf_p0") -> str:
    """The bench as signoff runs it; signoff supplies models, corner and cells."""
    head = ("* GENERATED by `python -m isophase.config` (isophase.studies.latch.signoff_deck); do not edit.\n"
            "* judged by `python -m isophase.studies.latch_post` (bench post)")
    return fill(rules, cell, "{vdd}", head, "", _expr(rules, "low_max"), _expr(rules, "high_min"))


@dataclass
class Result:
    passed: bool
    margin_v: float                 # least distance to the levels on the right side (V); < 0: a failure
    fails: int                      # judged instants (Q or QB) on the wrong side
    worst: str                      # where the least margin is
    values: dict = field(default_factory=dict)    # q_m05 -> V ...
    held0_max: float = 0.0          # greatest judged value of an output that the model says is 0 (V)
    held1_min: float = 0.0          # least judged value of an output that the model says is 1 (V)


def judge(cols: dict, rules, lo: float, hi: float, corner: str | None = None) -> Result:
    """Judges a run's columns against the latch model at levels lo/hi (V), steps of `corner` or signoff's."""
    seq = sequence(rules, corner)
    model = expected(seq)
    t, q, qb = cols["time"], cols["v(q)"], cols["v(qb)"]
    times = judge_times(rules, len(seq), corner)

    # refuse a short run
    if not t or t[-1] < times[-1][2] * (1 - 1e-6):
        raise LatchError(f"run ends at {t[-1] if t else 0:.3e} s, before the last judged instant "
                         f"{times[-1][2]:.3e} s")
    if not any(e is not None for e in model):
        raise LatchError("latch.sequence: no step with a known Q")

    return judge_instants(cols, times, model, lambda i: f"PHI={seq[i][0]} A={seq[i][1]}", lo, hi)


def judge_instants(cols: dict, times: list, model: list, inputs, lo: float, hi: float) -> Result:
    """Q and QB at every judged instant (step, tag, time) of a step whose model value is known: a 1
    at least hi, a 0 at most lo. inputs(step) names the step's inputs where the least margin lies."""
    t, q, qb = cols["time"], cols["v(q)"], cols["v(qb)"]
    worst, where, fails, values = float("inf"), "", 0, {}
    held0, held1 = float("-inf"), float("inf")
    for i, tag, at in times:
        if model[i] is None:
            continue
        for name, v in (("q", q), ("qb", qb)):
            x = _at(t, v, at)
            values[f"{name}_{tag}{i:02d}"] = x
            one = model[i] if name == "q" else 1 - model[i]
            if one:
                held1 = min(held1, x)
            else:
                held0 = max(held0, x)
            m = (x - hi) if one else (lo - x)
            if m < 0:
                fails += 1
            if m < worst:
                worst, where = m, (f"step {i} ({'middle' if tag == 'm' else 'end'}), {inputs(i)}: "
                                   f"{name.upper()} {x:.3f} V, model {one} "
                                   f"({'>=' if one else '<='} {hi if one else lo:.3f} V)")
    return Result(fails == 0, worst, fails, where, values, held0, held1)


def signoff_step_ns(lib: Path, prefix: str) -> float:
    """Signoff's logic and arcs step (ns) from a Liberty file for the cells whose names start with
    prefix: 4 delays + 5 transitions at the least slew and its rig's 2 fF load, the greatest over
    their arcs."""
    from isophase import liberty as L
    tree = L.read(Path(lib).read_text(), str(lib))
    need = 0.0
    for cell in (c for c in L.cells(tree) if c.startswith(prefix)):
        for a in L.arcs(tree, cell, str(lib)):
            t = a["tables"]
            for d, s in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
                if d in t and s in t:
                    s0 = t[d].index_1[0]
                    need = max(need, 4 * L.table_at(t[d], s0, 0.002) + 5 * L.table_at(t[s], s0, 0.002))
    if need <= 0:
        raise LatchError(f"{lib}: no delay table of a cell {prefix}*")
    return need


def _at(t: list[float], v: list[float], x: float) -> float:
    """v at time x, linear between samples, held beyond the ends."""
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
    """One latch bench at a corner on a netlist text, at levels (lo, hi) in V or the rule table's."""
    if levels is None:
        levels = (level(rules["levels.low_max"], corner.vdd), level(rules["levels.high_min"], corner.vdd))
    cols = spice.run(deck(rules, corner, subckt, cell, levels), folder, OUT, NAMES)
    return judge(cols, rules, *levels, corner.name)


def post(folder: Path, rules, vdd: float) -> dict:
    """Figures of signoff's run of the latch bench in folder: pass, margin_mv, fails."""
    cols = spice.read_wrdata(Path(folder) / OUT, NAMES)
    lo, hi = level(rules["levels.low_max"], vdd), level(rules["levels.high_min"], vdd)
    r = judge(cols, rules, lo, hi)
    return {"pass": int(r.passed), "margin_mv": round(r.margin_v * 1e3, 2), "fails": r.fails}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m isophase.studies.latch",
                                 description="Runs the latch bench on build/extracted and prints its result.")
    ap.add_argument("--corner", action="append", default=None,
                    help="study corner of the rule table, repeatable (default: the signed corners)")
    ap.add_argument("--cell", default="isq_buf_p0", help="cell to run (default: isq_buf_p0)")
    args = ap.parse_args(argv)
    rules = load()
    corners = spice.corners(rules)

    # extracted netlist
    netlist = ROOT / "build" / "extracted" / f"{args.cell}.spice"
    if not netlist.is_file():
        print(f"latch: ERROR: {netlist}: missing; run `make extracted`", file=sys.stderr)
        return 1

    # one run a corner
    bad = 0
    for c in args.corner or list(rules["corners.signed"]):
        try:
            r = run(rules, corners[c], netlist.read_text(), RUNS / c, args.cell)
        except (SimError, LatchError, KeyError) as e:
            print(f"latch: ERROR at {c}: {e}", file=sys.stderr)
            return 1
        print(f"latch: {args.cell} {c}: {'PASS' if r.passed else 'FAIL'}, margin {r.margin_v * 1e3:.1f} mV, "
              f"{r.fails} judged values on the wrong side; least at {r.worst}")
        bad += not r.passed
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
