"""Held-clock bench of isq_srff."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from isophase.rules import ROOT, level, load
from isophase.studies import spice
from isophase.studies.latch import LatchError, _expr, _pwl, judge_instants
from isophase.studies.spice import Corner, SimError

BENCH = ROOT / "benches" / "hold.sp"
RUNS = ROOT / "build" / "studies" / "hold"
OUT = "hold.txt"
NAMES = ["time", "v(q)", "v(qb)", "v(s)", "v(r)", "v(rst)", "v(phi)"]
PINS = ("PHI", "S", "R", "RST")       # columns of hold.sequence


def sequence(rules) -> list[dict]:
    """hold.sequence as rows {PHI, S, R, RST}, refused where PHI and an input move in one step."""
    out = []
    for i, row in enumerate(rules["hold.sequence"]):
        if len(row) != len(PINS) or any(v not in (0, 1) for v in row):
            raise LatchError(f"hold.sequence row {i}: {row} is not four values of 0/1 [PHI, S, R, RST]")
        out.append(dict(zip(PINS, row)))
    for i in range(1, len(out)):
        if out[i]["PHI"] != out[i - 1]["PHI"] and any(out[i][p] != out[i - 1][p] for p in PINS[1:]):
            raise LatchError(f"hold.sequence row {i}: PHI and an input move together")
    return out


def expected(seq: list[dict]) -> list[int | None]:
    """Q after each step by the flip-flop model (None: unknown before the first PHI falling edge)."""
    out, q = [], None
    for i, row in enumerate(seq):
        if i > 0 and seq[i - 1]["PHI"] == 1 and row["PHI"] == 0:
            p = seq[i - 1]
            q = int(not p["RST"] and (p["S"] or (not p["R"] and bool(q))))
        out.append(q)
    return out


def steps(rules, corner: str | None = None) -> list[float]:
    """Step lengths (s): half a period at f_op, then the corner's hold.long_step_ns where longer
    (without a corner the least, as signoff's bench takes)."""
    half = 0.5e-6 / rules["operating.f_op"]
    table = rules["hold.long_step_ns"]
    if corner is not None and corner not in table:
        raise LatchError(f"hold.long_step_ns has no entry for corner {corner}")
    long = (table[corner] if corner is not None else min(table.values())) * 1e-9
    return [half, long] if long > half * 1.001 else [half]


def timeline(rules, corner: str | None = None) -> tuple[list[dict], list[float]]:
    """The sequence once for each step length, and the start of every step with the end last."""
    one = sequence(rules)
    seq, at, t = [], [0.0], 0.0
    for step in steps(rules, corner):
        for row in one:
            seq.append(row)
            t += step
            at.append(t)
    return seq, at


def judge_times(rules, at: list[float]) -> list[tuple[int, str, float]]:
    """(step, tag, time) of every judged instant: latch.judge_at of the step ("m") and its end ("e")."""
    k = rules["latch.judge_at"]
    return [x for i in range(len(at) - 1)
            for x in ((i, "m", at[i] + k * (at[i + 1] - at[i])), (i, "e", at[i + 1]))]


SRFF_PORTS = ["S", "SB", "R", "RB", "RST", "RSTB", "Q", "QB", "PHI", "PHIB", "VDD", "VSS"]


def instance(cell: str, name: str = "xdut") -> str:
    """The instance line, each port of the cell's schematic on the bench node of its name."""
    from isophase.charz import CharzError, ports_of
    try:
        ports = ports_of(cell)
    except CharzError as e:
        raise LatchError(str(e)) from None
    if sorted(ports) != sorted(SRFF_PORTS):
        raise LatchError(f"{cell}: ports {' '.join(ports)} are not those of the SR flip-flop")
    return f"{name} {' '.join(x.lower() for x in ports)} {cell}"


def fill(rules, cell: str, vdd: str, header: str, cells: str, lo_expr: str, hi_expr: str,
         corner: str | None = None) -> str:
    """benches/hold.sp with its fields filled."""
    seq, at = timeline(rules, corner)
    edge = rules["shmoo.square_edge_ns"] * 1e-9
    model = expected(seq)

    # sources: the clock pair full swing, S and R at the levels, RST full swing
    swing = {"PHI": ("0", "{vpc}"), "S": ("{lo}", "{hi}"), "R": ("{lo}", "{hi}"), "RST": ("0", "{vpc}")}
    src = []
    for pin, (zero, one) in swing.items():
        for name, inv in ((pin, False), (pin + "B", True)):
            vals = [(zero if row[pin] else one) if inv else (one if row[pin] else zero) for row in seq]
            src.append(f"v{name.lower()} {name.lower()} 0 pwl({_pwl(vals, at, edge)})")

    # measures at the judged instants of steps with a known Q
    meas = [f"meas tran {node}_{tag}{i:02d} find v({node}) at={t:.9e}"
            for i, tag, t in judge_times(rules, at) if model[i] is not None for node in ("q", "qb")]
    fields = {
        "EDGE_NS": f"{rules['shmoo.square_edge_ns']:g}",
        "STEP_NS": " and ".join(f"{x * 1e9:g}" for x in steps(rules, corner)),
        "HEADER": header, "CELLS": cells, "VDD": vdd, "LO": lo_expr, "HI": hi_expr,
        "CL": f"{rules['latch.load_ff'] * 1e-15:g}", "SOURCES": "\n".join(src),
        "INSTANCE": instance(cell), "TSTEP": f"{min(steps(rules, corner)) / 400:.6e}",
        "TSTOP": f"{at[-1] + 0.02 * min(steps(rules, corner)):.9e}", "MEAS": "\n".join(meas),
    }
    text, left = spice.fill(BENCH, fields)
    if left:
        raise LatchError(f"{BENCH}: fields left unfilled: {', '.join(left)}")
    return text


def deck(rules, corner: Corner, subckt: str, cell: str) -> str:
    """The bench for a run at a corner on a netlist text, with the kit's diode models."""
    from isophase.studies.seqform import diodes_lib
    head = spice.header(corner) + f".include {diodes_lib()}"
    return fill(rules, cell, f"{corner.vdd:g}", head, subckt, _expr(rules, "low_max"),
                _expr(rules, "high_min"), corner.name)


def signoff_deck(rules, cell: str) -> str:
    """The bench as signoff runs it; signoff supplies models, corner and cells."""
    head = ("* GENERATED by `python -m isophase.config` (isophase.studies.hold.signoff_deck); do not edit.\n"
            "* judged by `python -m isophase.studies.hold_post` (bench post)")
    return fill(rules, cell, "{vdd}", head, "", _expr(rules, "low_max"), _expr(rules, "high_min"))


def judge(cols: dict, rules, lo: float, hi: float, corner: str | None = None):
    """Judges a run against the flip-flop model at levels lo/hi (V); a latch.Result."""
    seq, at = timeline(rules, corner)
    model = expected(seq)
    times = judge_times(rules, at)
    t = cols["time"]
    if not t or t[-1] < times[-1][2] * (1 - 1e-6):
        raise LatchError(f"run ends at {t[-1] if t else 0:.3e} s, before the last judged instant "
                         f"{times[-1][2]:.3e} s")
    if not any(e is not None for e in model):
        raise LatchError("hold.sequence: PHI never falls, nothing is judged")

    def inputs(i):
        return " ".join(f"{p}={seq[i][p]}" for p in PINS)

    return judge_instants(cols, times, model, inputs, lo, hi)


def run(rules, corner: Corner, subckt: str, folder: Path, cell: str):
    """One held-clock bench at a corner on a netlist text."""
    lo, hi = level(rules["levels.low_max"], corner.vdd), level(rules["levels.high_min"], corner.vdd)
    cols = spice.run(deck(rules, corner, subckt, cell), folder, OUT, NAMES)
    return judge(cols, rules, lo, hi, corner.name)


def post(folder: Path, rules, vdd: float) -> dict:
    """Figures of signoff's run of the bench in folder: pass, margin_mv, fails."""
    cols = spice.read_wrdata(Path(folder) / OUT, NAMES)
    lo, hi = level(rules["levels.low_max"], vdd), level(rules["levels.high_min"], vdd)
    r = judge(cols, rules, lo, hi)
    return {"pass": int(r.passed), "margin_mv": round(r.margin_v * 1e3, 2), "fails": r.fails}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m isophase.studies.hold",
                                 description="Runs the held-clock bench of isq_srff and prints its result.")
    ap.add_argument("--corner", action="append", default=None,
                    help="study corner of the rule table, repeatable (default: the signed corners)")
    ap.add_argument("--cell", default="isq_srff_p0")
    ap.add_argument("--netlist", default=None, help="netlist (default: build/extracted/CELL.spice)")
    args = ap.parse_args(argv)
    rules = load()
    corners = spice.corners(rules)
    netlist = Path(args.netlist) if args.netlist else ROOT / "build" / "extracted" / f"{args.cell}.spice"
    if not netlist.is_file():
        print(f"hold: ERROR: {netlist}: missing; run `make extracted`", file=sys.stderr)
        return 1

    # one run a corner
    bad = 0
    for c in args.corner or list(rules["corners.signed"]):
        try:
            r = run(rules, corners[c], netlist.read_text(), RUNS / c, args.cell)
        except (SimError, LatchError, KeyError) as e:
            print(f"hold: ERROR at {c}: {e}", file=sys.stderr)
            return 1
        print(f"hold: {args.cell} {c} ({netlist.name}): {'PASS' if r.passed else 'FAIL'}, margin "
              f"{r.margin_v * 1e3:.1f} mV, {r.fails} judged values on the wrong side; least at {r.worst}")
        bad += not r.passed
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
