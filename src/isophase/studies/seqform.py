"""Sequential-cell form and sizing study."""
from __future__ import annotations

import argparse
import itertools
import math
import multiprocessing as mp
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from isophase.rules import ROOT, RuleError, level, load
from isophase.studies import spice
from isophase.studies.shmoo import StudyError, _interp, _span, compare_rows, read_csv, write_csv
from isophase.studies.spice import Corner, SimError

BENCH = ROOT / "benches" / "seqform.sp"
FORMS_SPICE = ROOT / "benches" / "seqform_cells.spice"
BUFFER = ROOT / "cells" / "isq_buf_p0.spice"
RUNS = ROOT / "build" / "studies" / "seqform"
OUT = "seqform.txt"
REPORTS = ROOT / "reports"
FORMS_CSV = REPORTS / "seqform_forms.csv"
SEARCH_CSV = REPORTS / "seqform_search.csv"
MAP_CSV = REPORTS / "seqform_map.csv"
DRAWN_CSV = REPORTS / "seqform_drawn.csv"

CELLS = ("srff", "tff")
FORMS = ("latch", "plain")
ORDERS = ("data_low", "data_high")
INPUTS = {"srff": ("rst", "s", "r"), "tff": ("rst", "t")}     # sequence columns of each cell
DATA = {"srff": ("s", "r"), "tff": ("t",)}                   # inputs driven by PHIB-stage buffers

# sizing keys: widths and lengths (um), capacitor areas (um2)
SIZE_KEYS = ("net_w", "net_l", "pair_w", "pair_l", "top_w", "top_l", "bottom_w", "bottom_l", "latch_w",
             "m_area", "g_area", "out_net_w", "out_pair_w", "out_pair_l")
LENGTHS = ("net_l", "pair_l", "top_l", "bottom_l")
AREAS = ("m_area", "g_area")


# sequences and the next-state functions

def next_state(cell: str, q: int, row: dict) -> int:
    """Q+ of the SR flip-flop !RST & (S | (!R & Q)) or of the T flip-flop !RST & (T ^ Q)."""
    if cell == "srff":
        return int(not row["rst"] and (row["s"] or (not row["r"] and q)))
    if cell == "tff":
        return int(not row["rst"] and (row["t"] ^ q))
    raise StudyError(f"unknown cell {cell!r}")


def sequence(rules, cell: str) -> list[dict]:
    """The rule table's input sequence of a cell, one row of 0/1 a cycle."""
    if cell not in CELLS:
        raise StudyError(f"unknown cell {cell!r}")
    cols = INPUTS[cell]
    out = []
    for i, step in enumerate(rules[f"seqform.sequence_{cell}"]):
        if len(step) != len(cols) or any(v not in (0, 1) for v in step):
            raise StudyError(f"seqform.sequence_{cell}: cycle {i}: {step!r} is not {len(cols)} values of 0/1")
        out.append(dict(zip(cols, (int(v) for v in step))))
    if not out or not out[0]["rst"]:
        raise StudyError(f"seqform.sequence_{cell}: the first cycle must reset")
    return out


def expected(cell: str, seq: list[dict]) -> list[int]:
    """Q after each cycle; the first cycle resets, so no cycle is unknown."""
    q, out = 0, []
    for row in seq:
        q = next_state(cell, q, row)
        out.append(q)
    return out


# sizings and area

@dataclass(frozen=True)
class Sizing:
    form: str            # "latch" or "plain"
    order: str           # "data_low" or "data_high"
    sizes: tuple         # values of SIZE_KEYS

    def get(self, key: str) -> float:
        return self.sizes[SIZE_KEYS.index(key)]

    def as_dict(self) -> dict:
        return dict(zip(SIZE_KEYS, self.sizes))

    def tag(self) -> str:
        """The sizing on one line: widths and lengths of net/pair/top/bottom, latch width, the
        capacitor areas on M and G, the output stage's network width and pair w/l."""
        s = self.as_dict()
        return (f"{self.form} {self.order}, w {s['net_w']:g}/{s['pair_w']:g}/{s['top_w']:g}/{s['bottom_w']:g} "
                f"l {s['net_l']:g}/{s['pair_l']:g}/{s['top_l']:g}/{s['bottom_l']:g}, latch {s['latch_w']:g}, "
                f"area {s['m_area']:g}/{s['g_area']:g}, out {s['out_net_w']:g} {s['out_pair_w']:g}/{s['out_pair_l']:g}")


def sizing(form: str, order: str, sizes: dict) -> Sizing:
    """A Sizing from a form, a stack order and a dict of every SIZE_KEYS value."""
    if form not in FORMS:
        raise StudyError(f"unknown form {form!r}")
    if order not in ORDERS:
        raise StudyError(f"unknown stack order {order!r}")
    missing = [k for k in SIZE_KEYS if k not in sizes]
    if missing:
        raise StudyError(f"sizing lacks {', '.join(missing)}")
    vals = tuple(round(float(sizes[k]), 4) for k in SIZE_KEYS)
    for k, v in zip(SIZE_KEYS, vals):
        if not math.isfinite(v) or v < 0 or (k not in AREAS and v <= 0):
            raise StudyError(f"sizing: {k} = {v} is not a usable size")
    return Sizing(form, order, vals)


def start_sizing(rules) -> Sizing:
    """The search's starting point from the rule table (seqform.start)."""
    s = rules["seqform.start"]
    return sizing(s.get("form"), s.get("order"), s)


def chosen_sizing(rules, cell: str) -> Sizing:
    """The rule table's chosen sizing of isq_srff or isq_tff."""
    s = rules[f"sizes.isq_{cell}"]
    return sizing(s.get("form"), s.get("order"), s)


def _devices(rules, sz: Sizing) -> list[tuple[float, float, int]]:
    """(width, length, count) of the devices of one cell at a sizing."""
    s = sz.as_dict()
    out_stage = rules["sizes.isq_srff"]
    # master: diodes, pair and the networks (8 devices in the SR flip-flop, 10 in the T; the larger
    # is taken, so one area serves both cells); output stage: the flip-flop's output diodes, its pair
    # and networks
    out = [(s["top_w"], s["top_l"], 2), (s["pair_w"], s["pair_l"], 2), (s["bottom_w"], s["bottom_l"], 2),
           (s["net_w"], s["net_l"], 10),
           (out_stage["out_top_w"], out_stage["out_top_l"], 2), (out_stage["out_bottom_w"], out_stage["out_bottom_l"], 2),
           (s["out_pair_w"], s["out_pair_l"], 2), (s["out_net_w"], out_stage["out_net_l"], 2)]
    if sz.form == "latch":
        out.append((s["latch_w"], rules["devices.l"], 4))
    return out


def area_estimate(rules, sz: Sizing) -> float:
    """Estimated cell area (um2): the drawn isq_buf's area less its capacitors per device footprint,
    times the footprint of the flip-flop's devices, and its capacitors.

    A device's footprint is w (l + seqform.area_diffusion), its gate and two contacted diffusions;
    a capacitor takes seqform.area_cap_spread times its area. The capacitors are those on M/MB, on
    G/GB in the latch form, and the output stage's on Q/QB (sizes.isq_srff.out_q_area), which the
    study does not size. The estimate bounds the search; the drawn cell's area is the cell's own
    figure."""
    buf = rules["sizes.isq_buf"]
    buf_devices = [(buf["wd_top"], buf["ld_top"], 2), (buf["wp"], buf["lp"], 2),
                   (buf["wn"], buf["ln"], 2), (buf["wd_bot"], buf["ld_bot"], 2)]
    ext = rules["seqform.area_diffusion"]
    # the buffer's own capacitors counted as the flip-flop's are, the rest of its area per footprint
    spread = rules["seqform.area_cap_spread"]
    per_footprint = (buffer_area() - spread * 2 * buf["q_area"]) / _footprint(buf_devices, ext)
    caps = 2 * sz.get("m_area") + (2 * sz.get("g_area") if sz.form == "latch" else 0.0) \
        + 2 * rules["sizes.isq_srff"]["out_q_area"]
    return round(per_footprint * _footprint(_devices(rules, sz), ext) + spread * caps, 1)


def buffer_area() -> float:
    """Area of the drawn isq_buf (um2), from the committed LEF's SIZE."""
    from isophase.report import ReportError, lef_size
    path = ROOT / "lef" / "isq_buf_p0.lef"
    try:
        w, h = lef_size(path.read_text(), "isq_buf_p0", "lef/isq_buf_p0.lef")
    except (OSError, ReportError) as e:
        raise StudyError(f"{path}: no isq_buf_p0 SIZE: {e}") from None
    return w * h


def _footprint(devices: list[tuple[float, float, int]], ext: float) -> float:
    return sum(w * (l + ext) * n for w, l, n in devices)


# netlists

def cell_netlist(sz: Sizing) -> str:
    """benches/seqform_cells.spice with the master of the sizing's stack order in every form."""
    if not FORMS_SPICE.is_file():
        raise StudyError(f"{FORMS_SPICE}: missing")
    text = FORMS_SPICE.read_text()
    if sz.order == "data_high":
        # select the order: the form subcircuits name data_low's masters
        text, n = re.subn(r"^(XM\s.*\s(?:srff|tff)_master_)data_low\s*$", r"\1data_high", text,
                          flags=re.M)
        if n != 4:
            raise StudyError(f"{FORMS_SPICE}: {n} master instances to reorder, 4 expected")
    return text


# finger-count parameter -> device key of the isq_srff recipe's plan; the network PCell draws one
# finger a device
FINGERED = {"net_ng": None, "pair_ng": "MP", "top_ng": "MPD", "bottom_ng": "MND", "out_net_ng": "QN",
            "out_pair_ng": "QP", "out_top_ng": "QPD", "out_bottom_ng": "QND"}


def finger_counts(rules, sz: Sizing) -> dict[str, int]:
    """Finger count of each device as the isq_srff recipe draws it at this sizing: its plan on a
    copy of the rule table that holds the sizing. The T flip-flop is taken on the same template
    rows. A sizing that the recipe cannot draw is a StudyError."""
    import copy
    from isophase.draw import recipe
    from isophase.pcells import LayoutError
    from isophase.rules import Rules
    srff = recipe("isq_srff")
    t = copy.deepcopy(rules.t)
    # keep the output stage's diodes and capacitors, which the study does not size
    t["sizes"]["isq_srff"] = {**rules.t["sizes"]["isq_srff"], "form": sz.form, "order": sz.order, **sz.as_dict()}
    try:
        r = Rules(rules.path, t)
        fingers = srff.plan(r).fingers
        lv = srff.levels(r)
    except (LayoutError, ValueError) as e:
        raise StudyError(f"not drawable: {e}") from None
    if sz.get("net_w") > lv["n_top"] - lv["a0"] + 1e-9:
        raise StudyError(f"not drawable: net_w {sz.get('net_w')} um is one finger taller than the "
                         f"NMOS row ({lv['n_top'] - lv['a0']:.3f} um)")
    missing = [k for k in FINGERED.values() if k and k not in fingers]
    if missing:
        raise StudyError(f"the isq_srff recipe's plan lacks {', '.join(missing)}")
    return {k: fingers[dev][0] if dev else 1 for k, dev in FINGERED.items()}


def instance(cell: str, sz: Sizing, ng: dict[str, int]) -> str:
    """The flip-flop instance xff with the sizing's parameters and finger counts."""
    pins = {"srff": "s sb r rb rst rstb", "tff": "t tb rst rstb"}[cell]
    params = " ".join(f"{k}={v:g}" for k, v in sz.as_dict().items())
    fingers = " ".join(f"{k}={ng[k]}" for k in FINGERED)
    return f"xff {pins} q qb phi phib vdd vss {cell}_{sz.form}\n+ {params}\n+ {fingers}"


@dataclass
class Point:
    corner: Corner
    vpc: float
    f_mhz: float
    drivers: str = "full"      # the drivers' own inputs: "full" swing, or exactly at the "levels"

    @property
    def vdd(self) -> float:
        return max(self.corner.vdd, self.vpc)


def levels_at(rules, v: float) -> tuple[float, float]:
    """(highest 0, lowest 1) of the rule table at amplitude v (V)."""
    return level(rules["levels.low_max"], v), level(rules["levels.high_min"], v)


def _pwl(values: list[float], T: float, at: float, width: float) -> str:
    """PWL that holds values[c] from the edge centred at (c - 1 + at) T to the next one."""
    pts = [(0.0, values[0])]
    for c in range(1, len(values)):
        if values[c] == values[c - 1]:
            continue
        tc = (c - 1 + at) * T
        pts += [(tc - width * T / 2, values[c - 1]), (tc + width * T / 2, values[c])]
    return "pwl(" + " ".join(f"{x:.6e} {y:.6g}" for x, y in pts) + ")"


@dataclass(frozen=True)
class Drawn:
    """A library cell put in the form bench in place of the study's form: its name and netlist."""
    name: str                  # isq_srff_p0, isq_srff_p1
    netlist: str               # the schematic or the extracted subcircuit
    source: str                # "schematic" or "extracted"


def drawn_instance(d: Drawn) -> str:
    """The instance xff of a library cell, each port of its schematic on the bench node of its name."""
    from isophase.studies.hold import instance
    from isophase.studies.latch import LatchError
    try:
        return instance(d.name, "xff")
    except LatchError as e:
        raise StudyError(str(e)) from None


def drawn_netlist(cell: str, source: str) -> Drawn:
    """The schematic (cells/) or the extracted netlist (build/extracted/) of a library cell."""
    path = ROOT / ("cells" if source == "schematic" else "build/extracted") / f"{cell}.spice"
    if source not in ("schematic", "extracted"):
        raise StudyError(f"netlist source {source!r} is not schematic or extracted")
    if not path.is_file():
        raise StudyError(f"{path}: missing" + ("; run `make extracted`" if source == "extracted" else ""))
    return Drawn(cell, path.read_text(), source)


def deck(rules, cell: str, sz: Sizing, pt: Point, drawn: Drawn | None = None) -> tuple[str, list[str]]:
    """The form bench of a cell at a sizing and point, and the columns it writes; with `drawn`, the
    library cell's netlist stands in for the study's form."""
    seq = sequence(rules, cell)
    T = 1e-6 / pt.f_mhz
    lo, hi = levels_at(rules, pt.vpc)
    width = rules["shmoo.edge_width"]
    at = rules["shmoo.edge_at"] - 0.5          # the drivers' hold starts half a period after a _p0 stage's

    # reset pair and driver inputs
    src = []
    rst = [r["rst"] for r in seq]
    src.append("vrst rst 0 " + _pwl([pt.vdd * v for v in rst], T, rules["seqform.rst_at"], width))
    src.append("vrstb rstb 0 " + _pwl([pt.vdd * (1 - v) for v in rst], T, rules["seqform.rst_at"], width))
    drivers = []
    for d in DATA[cell]:
        # The driver takes cycle c's bit in its evaluate window just before cycle c, so its input
        # steps late in its hold, full swing as the shmoo chain's first stage is driven. A driver
        # whose input sits exactly at the levels does not flip after a held 0 (reports/seqform.md),
        # so the flip-flop normally sees what a buffer drives; "levels" runs show that case.
        bits = [r[d] for r in seq]
        if pt.drivers == "full":
            one, zero = pt.vdd, 0.0
        elif pt.drivers == "levels":
            zero, one = lo, hi
        else:
            raise StudyError(f"drivers {pt.drivers!r} is not full or levels")
        src.append(f"vin_{d} in_{d} 0 " + _pwl([one if b else zero for b in bits], T, at, width))
        src.append(f"vin_{d}b in_{d}b 0 " + _pwl([zero if b else one for b in bits], T, at, width))
        drivers.append(f"xdrive_{d} in_{d} in_{d}b {d} {d}b phi phib vdd vss isq_buf_p1")
        drivers.append(f"cl{d} {d} 0 {{cl}}\ncl{d}b {d}b 0 {{cl}}")

    # vectors written
    vecs = ["v(phi)", "v(q)", "v(qb)", "v(xff.m)", "v(xff.mb)"]
    if sz.form == "latch":
        vecs += ["v(xff.g)", "v(xff.gb)"]
    vecs += [f"v({d})" for d in DATA[cell]] + [f"v({d}b)" for d in DATA[cell]]
    vecs += [f"v(in_{d})" for d in DATA[cell]] + ["v(rst)"]
    names = ["time"] + vecs

    from isophase.variants import make_p1
    buf = BUFFER.read_text()
    fill = {
        "HEADER": spice.header(pt.corner) + f".include {diodes_lib()}\n",
        "CELLS": buf + "\n" + make_p1(buf, "isq_buf_p0") + "\n" + (drawn.netlist if drawn else cell_netlist(sz)),
        "VPC": f"{pt.vpc:g}", "F": f"{pt.f_mhz * 1e6:g}", "VDD": f"{pt.vdd:g}",
        "CL": f"{rules['shmoo.load_ff'] * 1e-15:g}",
        "SOURCES": "\n".join(src),
        "DRIVERS": "\n".join(drivers),
        "DUT": drawn_instance(drawn) if drawn else instance(cell, sz, finger_counts(rules, sz)),
        "SAVE": " ".join(vecs),
        "TSTEP": f"{T / rules['shmoo.steps_per_period']:.6e}",
        "TSTOP": f"{(len(seq) + 1) * T:.6e}",
        "VECTORS": " ".join(vecs),
    }
    text, left = spice.fill(BENCH, fill)
    if left:
        raise StudyError(f"{BENCH}: fields left unfilled: {', '.join(left)}")
    return text, names


def diodes_lib() -> Path:
    """The kit's diode models (dpantenna)."""
    return spice.diodes_lib()


# judge

def inside(bit: int, x_lo: float, x_hi: float, xb_lo: float, xb_hi: float,
           levels: tuple[float, float]) -> float:
    """How far a pair stays inside the levels for a bit (V): the least of the true rail's distance
    above the lowest 1 and the false rail's distance below the highest 0. Negative: outside."""
    lo, hi = levels
    if bit:
        return min(x_lo - hi, lo - xb_hi)
    return min(lo - x_hi, xb_lo - hi)


@dataclass
class Cycle:
    cycle: int
    bit: int
    q_margin: float        # Q/QB over the hold window (V)
    g_margin: float        # G/GB at the latch's closing (V)

    @property
    def margin(self) -> float:
        return min(self.q_margin, self.g_margin)


@dataclass
class Judgement:
    margin: float                  # least margin over the judged cycles (V)
    passed: bool
    cycles: list[Cycle] = field(default_factory=list)
    why: str = ""


def judge(cols: dict, f_hz: float, bits: list[int], judge_from: int, close: float,
          levels: tuple[float, float], state: tuple[str, str] = ("g", "gb")) -> Judgement:
    """Judges a form-bench run cycle by cycle against the expected Q after each cycle.

    Q_c (the state after cycle c) is held from (c + 1) T, the PHI trough after the output stage's
    evaluation, to (c + 1.5) T, the end of the sampling stage's evaluation: Q/QB must stay inside
    the levels over that window. The state pair (G/GB, or Q/QB in the plain form) must be inside
    them at (c + 1 + close) T, when the latch devices are at or below threshold and the master
    reads the pair."""
    for k in ("time", "q", "qb") + state:
        if k not in cols:
            raise StudyError(f"form bench output has no {k} column")
    t = cols["time"]
    if len(t) < 10 or any(b <= a for a, b in zip(t, t[1:])):
        raise StudyError("form bench output: time column short or not increasing")
    n = len(t)
    for k in ("q", "qb") + state:
        if len(cols[k]) != n:
            raise StudyError(f"form bench output: {k} and time differ in length")
    T = 1.0 / f_hz
    last = len(bits) - 1
    if (last + 1.5) * T > t[-1] * (1 + 1e-6):
        raise StudyError(f"form bench output ends at {t[-1] * 1e9:.1f} ns, before the last hold "
                         f"window ({(last + 1.5) * T * 1e9:.1f} ns): truncated")
    if judge_from > last:
        raise StudyError(f"no cycle to judge: judge_from {judge_from}, {len(bits)} cycles")

    cycles = []
    for c in range(judge_from, last + 1):
        b = bits[c]
        a, z = (c + 1) * T, (c + 1.5) * T
        q_lo, q_hi = _span(t, cols["q"], a, z)
        b_lo, b_hi = _span(t, cols["qb"], a, z)
        qm = inside(b, q_lo, q_hi, b_lo, b_hi, levels)
        tc = (c + 1 + close) * T
        g, gb = _interp(t, cols[state[0]], tc), _interp(t, cols[state[1]], tc)
        gm = inside(b, g, g, gb, gb, levels)
        cycles.append(Cycle(c, b, qm, gm))
    worst = min(cycles, key=lambda x: x.margin)
    passed = worst.margin >= 0
    why = "" if passed else (f"cycle {worst.cycle}, Q = {worst.bit}: Q/QB margin "
                             f"{worst.q_margin * 1e3:.0f} mV, state pair margin {worst.g_margin * 1e3:.0f} mV")
    return Judgement(worst.margin, passed, cycles, why)


# runs

_folder: Path | None = None        # this worker's run folder


def _init(base: str):
    global _folder
    ident = mp.current_process()._identity
    _folder = Path(base) / f"w{ident[0] if ident else 0}"


def run(rules, cell: str, sz: Sizing, pt: Point, folder: Path | None = None, drawn: Drawn | None = None) -> dict:
    """One form-bench run, judged; a row of the study's CSV files."""
    folder = folder or _folder or (RUNS / "w0")
    text, names = deck(rules, cell, sz, pt, drawn)
    t0 = time.time()
    raw = spice.run(text, folder, OUT, names)
    state = ("g", "gb") if sz.form == "latch" else ("q", "qb")
    cols = {"time": raw["time"], "q": raw["v(q)"], "qb": raw["v(qb)"]}
    if sz.form == "latch":
        cols["g"], cols["gb"] = raw["v(xff.g)"], raw["v(xff.gb)"]
    bits = expected(cell, sequence(rules, cell))
    j = judge(cols, pt.f_mhz * 1e6, bits, rules["seqform.judge_from"], rules["seqform.latch_close"],
              levels_at(rules, pt.vpc), state)
    row = {"cell": cell, "form": sz.form, "order": sz.order, **sz.as_dict(),
           **({"netlist": f"{drawn.name} {drawn.source}"} if drawn else {}),
           "corner": pt.corner.name, "vpc_v": pt.vpc, "vdd_v": pt.vdd, "f_mhz": pt.f_mhz,
           "drivers": pt.drivers, "pass": int(j.passed), "margin_mv": round(j.margin * 1e3, 1),
           "wrong_cycles": sum(1 for c in j.cycles if c.margin < 0),
           "q_margin_mv": round(min(c.q_margin for c in j.cycles) * 1e3, 1),
           "g_margin_mv": round(min(c.g_margin for c in j.cycles) * 1e3, 1),
           "why": j.why, "sim_s": round(time.time() - t0, 1)}
    row.update(input_levels(raw, cell, sequence(rules, cell), pt.f_mhz * 1e6, rules["seqform.judge_from"],
                            rules["seqform.latch_close"]))
    return row


def input_levels(raw: dict, cell: str, seq: list[dict], f_hz: float, judge_from: int, close: float) -> dict:
    """The least 1 and the greatest 0 on the data inputs of the judged cycles (V), from `close` of a
    period after the trough (PHI at Vpc/2) to the end of the master's evaluation: what the drivers
    gave the flip-flop while its networks decide. A driver still flipping at the trough is not
    counted there."""
    T = 1.0 / f_hz
    t = raw["time"]
    ones, zeros = [], []
    for d in DATA[cell]:
        x, xb = raw[f"v({d})"], raw[f"v({d}b)"]
        for c in range(judge_from, len(seq)):
            a, z = (c + close) * T, (c + 0.5) * T
            if z > t[-1]:
                break
            true, false = (x, xb) if seq[c][d] else (xb, x)
            ones.append(_span(t, true, a, z)[0])
            zeros.append(_span(t, false, a, z)[1])
    return {"input1_min_v": round(min(ones), 4), "input0_max_v": round(max(zeros), 4)}


HOLD = "hold"      # the held-clock bench's runs among a sizing's tasks


def run_hold(rules, sz: Sizing, pt: Point, folder: Path | None = None) -> dict:
    """The SR flip-flop of a sizing on the held-clock bench (isophase.studies.hold) with signoff's
    steps, inputs at the levels; a row with its margin and the judged values on the wrong side."""
    from isophase.rules import level as level_of
    from isophase.studies import hold
    from isophase.studies.latch import LatchError
    folder = folder or _folder or (RUNS / "w0")
    t0 = time.time()
    ng = finger_counts(rules, sz)
    params = " ".join(f"{k}={v:g}" for k, v in sz.as_dict().items())
    fingers = " ".join(f"{k}={ng[k]}" for k in FINGERED)
    wrapper = (cell_netlist(sz) + "\n.subckt isq_srff_p0 S SB R RB RST RSTB Q QB PHI PHIB VDD VSS\n"
               f"xform S SB R RB RST RSTB Q QB PHI PHIB VDD VSS srff_{sz.form}\n+ {params}\n+ {fingers}\n"
               ".ends isq_srff_p0\n")
    head = spice.header(pt.corner) + f".include {diodes_lib()}"
    try:
        text = hold.fill(rules, "isq_srff_p0", f"{pt.corner.vdd:g}", head, wrapper,
                         hold._expr(rules, "low_max"), hold._expr(rules, "high_min"))
        cols = spice.run(text, folder, hold.OUT, hold.NAMES)
        res = hold.judge(cols, rules, level_of(rules["levels.low_max"], pt.corner.vdd),
                         level_of(rules["levels.high_min"], pt.corner.vdd))
    except LatchError as e:
        raise StudyError(f"held-clock bench: {e}") from None
    return {"cell": HOLD, "corner": pt.corner.name, "margin_mv": round(res.margin_v * 1e3, 1),
            "wrong_cycles": res.fails, "why": "" if res.passed else res.worst,
            "sim_s": round(time.time() - t0, 1)}


def _task(args):
    rules, cell, sz, pt, *drawn = args
    d = drawn[0] if drawn else None
    try:
        if cell == HOLD:
            return run_hold(rules, sz, pt)
        return run(rules, cell, sz, pt, drawn=d)
    except (SimError, StudyError) as e:
        return {"cell": cell, "form": sz.form, "order": sz.order, **sz.as_dict(),
                **({"netlist": f"{d.name} {d.source}"} if d else {}),
                "corner": pt.corner.name, "vpc_v": pt.vpc, "f_mhz": pt.f_mhz, "error": str(e)}


def pool_map(tasks: list, workers: int | None = None, sub: str = "pool") -> list[dict]:
    """Rows of run tasks, run by workers with their folders under RUNS/sub."""
    return spice.pool_map(_task, tasks, workers, RUNS / sub, _init)


# sizing search

def signed_points(rules, f_mhz: float | None = None) -> list[Point]:
    """The signed corners at their own vdd, at f_op or f_mhz."""
    corners = spice.corners(rules)
    f = f_mhz or rules["operating.f_op"]
    return [Point(corners[c], corners[c].vdd, f) for c in rules["corners.signed"]]


def evaluate(rules, sizings: list[Sizing], workers=None, sub: str = "search") -> list[dict]:
    """Each sizing on the form bench of both cells at both signed corners at f_op, and the SR
    flip-flop on the held-clock bench at both signed corners: one row a sizing with the least
    margin over the six runs, the margin of each, and its area estimate. A sizing over the area
    bound or one that the isq_srff recipe cannot draw is listed, never run."""
    area_max = rules["seqform.area_max_um2"]
    rows, tasks, run_rows = [], [], []
    for sz in sizings:
        row = {"form": sz.form, "order": sz.order, **sz.as_dict(), "area_um2": area_estimate(rules, sz)}
        rows.append(row)
        if row["area_um2"] > area_max:
            row["note"] = f"area {row['area_um2']:g} um2 over {area_max:g}"
            continue
        try:
            finger_counts(rules, sz)
        except StudyError as e:
            row["note"] = str(e)
            continue
        for cell in CELLS + (HOLD,):
            for pt in signed_points(rules):
                tasks.append((rules, cell, sz, pt))
    if tasks:
        run_rows = pool_map(tasks, workers, sub)

    # fold the runs into their sizing's row
    by = {}
    for (_, cell, sz, pt), r in zip(tasks, run_rows):
        by.setdefault(sz, []).append((cell, pt.corner.name, r))
    for sz, row in zip(sizings, rows):
        if sz not in by:
            continue
        margins, errors, wrong = [], [], 0
        for cell, corner, r in by[sz]:
            if "error" in r:
                errors.append(f"{cell} {corner}: {r['error']}")
                continue
            row[f"{cell}_{corner}_mv"] = r["margin_mv"]
            margins.append(r["margin_mv"])
            wrong += r["wrong_cycles"]
        if errors:
            row["error"] = "; ".join(errors)
        else:
            row["margin_mv"] = min(margins)
            row["wrong_cycles"] = wrong
    return rows


def rankable(row: dict) -> bool:
    """A row with a margin from every run, within the area bound."""
    return "error" not in row and "note" not in row and row.get("margin_mv") not in (None, "")


def rank(row: dict) -> tuple:
    """Order of the search: the greater least margin; among sizings that miss, fewer cycles outside
    the levels over the four runs, which gives the search a slope where every miss is a wrong value;
    then the smaller area, then a fixed order."""
    m = float(row["margin_mv"])
    wrong = int(row["wrong_cycles"]) if m < 0 else 0
    return (m >= 0, -wrong, m, -float(row["area_um2"]), row["form"], row["order"],
            tuple(-float(row[k]) for k in SIZE_KEYS))


def best(rows: list[dict]) -> dict:
    """The best rankable row; none is an error."""
    ok = [r for r in rows if rankable(r)]
    if not ok:
        raise StudyError("search: no sizing has a margin within the area bound")
    return max(ok, key=rank)


def row_sizing(row: dict) -> Sizing:
    return sizing(row["form"], row["order"], {k: float(row[k]) for k in SIZE_KEYS})


def neighbours(rules, sz: Sizing) -> list[Sizing]:
    """Each size up and down by the search's factor, on its step and above its floor, and the
    other form and the other stack order at the same sizes."""
    space = rules["seqform.search"]
    factor = space["refine_factor"]
    out = [Sizing(f, sz.order, sz.sizes) for f in FORMS if f != sz.form]
    out += [Sizing(sz.form, o, sz.sizes) for o in ORDERS if o != sz.order]
    for i, k in enumerate(SIZE_KEYS):
        if k == "latch_w" and sz.form == "plain" or k == "g_area" and sz.form == "plain":
            continue
        if k in LENGTHS or k == "out_pair_l":
            step, floor = space["length_step"], rules["devices.l"]
        elif k in AREAS:
            step, floor = space["area_step"], 0.0
        else:
            step, floor = space["size_step"], space["size_min"]
        for m in (factor, 1 / factor):
            v = sz.sizes[i] * m if sz.sizes[i] > 0 else (space["area_step"] if m > 1 else 0.0)
            v = max(floor, round(v / step) * step)
            v = float(f"{v:.4g}")
            if v != sz.sizes[i]:
                vals = list(sz.sizes)
                vals[i] = v
                out.append(Sizing(sz.form, sz.order, tuple(vals)))
    return out


def search(rules, workers=None, log=print) -> list[dict]:
    """Coarse grid from the starting point, then moves of one size at a time from the best sizing
    until no neighbour is better or the rounds run out; returns every sizing evaluated."""
    space = rules["seqform.search"]
    start = start_sizing(rules)
    seen: dict[Sizing, dict] = {}

    def run_new(sizings):
        new = list(dict.fromkeys(s for s in sizings if s not in seen))
        t0 = time.time()
        for sz, row in zip(new, evaluate(rules, new, workers)):
            seen[sz] = row
        log(f"seqform search: {len(new)} sizings in {time.time() - t0:.0f} s")

    # coarse grid over the levers of the rule table, the other sizes at the starting point
    grid_keys = [k for k in space["grid"]]
    grid = []
    for combo in itertools.product(*(space["grid"][k] for k in grid_keys)):
        d = start.as_dict()
        form, order = start.form, start.order
        for k, v in zip(grid_keys, combo):
            if k == "form":
                form = v
            elif k == "order":
                order = v
            else:
                d[k] = float(v)
        grid.append(sizing(form, order, d))
    run_new([start] + grid)

    # refinement
    for rnd in range(space["refine_rounds"]):
        b = best(list(seen.values()))
        log(f"seqform search: round {rnd + 1}, best {row_sizing(b).tag()}: margin {b['margin_mv']} mV, "
            f"{b['area_um2']} um2")
        before = row_sizing(b)
        run_new(neighbours(rules, before))
        if row_sizing(best(list(seen.values()))) == before:
            break
    return list(seen.values())


# form table, map, CI check

def form_points(rules) -> list[Point]:
    """Both signed corners at f_op and at shmoo.margin x f_op."""
    f_op = rules["operating.f_op"]
    return signed_points(rules, f_op) + signed_points(rules, round(rules["shmoo.margin"] * f_op, 6))


def forms_table(rules, workers=None) -> list[dict]:
    """Every form of both cells at the form points, at the search's starting sizes and at each
    cell's chosen sizes (each in the sizing's stack order), and the chosen sizing in its own form
    with the drivers' inputs at the levels at f_op."""
    tasks, labels = [], []
    for cell in CELLS:
        for label, sz in (("start", start_sizing(rules)), ("chosen", chosen_sizing(rules, cell))):
            for form in FORMS:
                for pt in form_points(rules):
                    tasks.append((rules, cell, Sizing(form, sz.order, sz.sizes), pt))
                    labels.append(label)
        for pt in signed_points(rules):
            pt.drivers = "levels"
            tasks.append((rules, cell, chosen_sizing(rules, cell), pt))
            labels.append("chosen")
    rows = pool_map(tasks, workers, "forms")
    for r, label in zip(rows, labels):
        r["sizing"] = label
    return rows


def map_points(rules) -> list[Point]:
    """f on the map's ladder at each signed corner's vdd, and Vpc over the map's list at f_op."""
    corners = spice.corners(rules)
    f_op = rules["operating.f_op"]
    pts = []
    for c in rules["corners.signed"]:
        corner = corners[c]
        fs = sorted(set(rules["seqform.map_f_mhz"]) | {f_op, round(rules["shmoo.margin"] * f_op, 6)})
        pts += [Point(corner, corner.vdd, f) for f in fs]
        pts += [Point(corner, v, f_op) for v in rules["seqform.map_vpc"] if v != corner.vdd]
    return pts


def map_runs(rules, sizings: dict[str, Sizing], workers=None) -> list[dict]:
    """The map of each cell's chosen sizing."""
    tasks = [(rules, cell, sizings[cell], pt) for cell in CELLS for pt in map_points(rules)]
    return pool_map(tasks, workers, "map")


DRAWN = ("isq_srff_p0", "isq_srff_p1")     # library cells of the study's SR flip-flop


def drawn_runs(rules, workers=None) -> list[dict]:
    """The form bench of the drawn SR flip-flop, from its schematic and its extracted netlist, each
    variant, both signed corners at f_op and at shmoo.margin x f_op, in the chosen sizing's form."""
    sz = chosen_sizing(rules, "srff")
    tasks = [(rules, "srff", sz, pt, drawn_netlist(cell, source))
             for source in ("schematic", "extracted") for cell in DRAWN for pt in form_points(rules)]
    return pool_map(tasks, workers, "drawn")


COMPARE_MV = ("margin_mv", "q_margin_mv", "g_margin_mv")


def compare(new: list[dict], ref: list[dict], tol_mv: float) -> list[str]:
    """Differences between rerun rows and committed ones at the same cell, form, corner, Vpc and
    f: pass equal, margins within tol_mv. A missing point or a failed run is a difference."""
    def k(r):
        return (r["cell"], r["form"], r["corner"], float(r["vpc_v"]), float(r["f_mhz"]))
    idx = {k(r): r for r in ref if r.get("sizing") == "chosen" and r.get("drivers") == "full"}
    return compare_rows(new, idx, k, ("pass",), COMPARE_MV, tol_mv, 1.0, "mV", 1)


def check(rules, ref_path: Path = FORMS_CSV, workers=None) -> list[str]:
    """CI's reduced form: the chosen sizing of each cell in its own form, tt, f_op, against the
    committed form table."""
    ref = read_csv(ref_path)
    corners = spice.corners(rules)
    c = corners[rules["corners.signed"][0]]
    pt = Point(c, c.vdd, rules["operating.f_op"])
    tasks = [(rules, cell, chosen_sizing(rules, cell), pt) for cell in CELLS]
    rows = pool_map(tasks, workers, "check")
    for r in rows:
        print(f"seqform check: {r['cell']} {r.get('form')} {pt.corner.name} {pt.f_mhz:g} MHz: "
              + (f"margin {r['margin_mv']} mV, pass {r['pass']}" if "error" not in r else r["error"]))
    return compare(rows, ref, rules["shmoo.check_tol_v"] * 1e3)


def stale_choice(rules, search_rows: list[dict]) -> str:
    """'' when sizes.isq_srff and sizes.isq_tff are the search's best sizing, else what differs."""
    rows = []
    for r in search_rows:
        row = dict(r)
        for k in ("note", "error"):
            if not row.get(k):
                row.pop(k, None)
        if row.get("margin_mv") in (None, ""):
            row.pop("margin_mv", None)
        rows.append(row)
    b = row_sizing(best(rows))
    out = []
    for cell in CELLS:
        try:
            c = chosen_sizing(rules, cell)
        except (RuleError, StudyError) as e:        # a missing table is a stale choice too
            out.append(f"sizes.isq_{cell}: {e}")
            continue
        if c != b:
            out.append(f"sizes.isq_{cell} is {c.tag()}, the search's best is {b.tag()}")
    return "; ".join(out)


# command line

def _refuse_stale(rules):
    """Stops a run whose rule-table sizes are not the committed search's best."""
    stale = stale_choice(rules, read_csv(SEARCH_CSV))
    if stale:
        raise StudyError(f"{SEARCH_CSV.relative_to(ROOT)}: {stale}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m isophase.studies.seqform",
                                 description="Sequential-cell form and sizing study")
    ap.add_argument("command", choices=("search", "forms", "map", "drawn", "check"))
    ap.add_argument("--workers", type=int, default=None)
    a = ap.parse_args(argv)
    rules = load()
    t0 = time.time()
    try:
        if a.command == "search":
            rows = search(rules, a.workers)
            rows.sort(key=lambda r: rank(r) if rankable(r) else (float("-inf"),), reverse=True)
            write_csv(rows, SEARCH_CSV, [f"seqform sizing search, {len(rows)} sizings, form bench at f_op "
                                         "(python -m isophase.studies.seqform search)"])
            b = best(rows)
            print(f"seqform search: best {row_sizing(b).tag()}: margin {b['margin_mv']} mV, {b['area_um2']} um2")
        elif a.command == "forms":
            _refuse_stale(rules)
            rows = forms_table(rules, a.workers)
            write_csv(rows, FORMS_CSV, [f"seqform forms, {len(rows)} runs "
                                        "(python -m isophase.studies.seqform forms)"])
            bad = [r for r in rows if "error" in r]
            print(f"seqform forms: {len(rows)} runs, {len(bad)} failed to run")
            if bad:
                return 1
        elif a.command == "map":
            _refuse_stale(rules)
            rows = map_runs(rules, {c: chosen_sizing(rules, c) for c in CELLS}, a.workers)
            write_csv(rows, MAP_CSV, [f"seqform map, {len(rows)} runs (python -m isophase.studies.seqform map)"])
            bad = [r for r in rows if "error" in r]
            print(f"seqform map: {len(rows)} runs, {len(bad)} failed to run")
            if bad:
                return 1
        elif a.command == "drawn":
            _refuse_stale(rules)
            rows = drawn_runs(rules, a.workers)
            write_csv(rows, DRAWN_CSV, [f"seqform drawn cell, {len(rows)} runs "
                                        "(python -m isophase.studies.seqform drawn)"])
            for r in rows:
                print(f"seqform drawn: {r.get('netlist')} {r['corner']} {r['f_mhz']:g} MHz: "
                      + (f"margin {r['margin_mv']} mV" if "error" not in r else r["error"]))
            if any("error" in r for r in rows):
                return 1
        else:
            _refuse_stale(rules)
            diffs = check(rules, FORMS_CSV, a.workers)
            for d in diffs:
                print(f"seqform check: {d}")
            if diffs:
                print(f"seqform check: {len(diffs)} differences from {FORMS_CSV.relative_to(ROOT)}")
                return 1
            print(f"seqform check: equal to {FORMS_CSV.relative_to(ROOT)} at the reduced points")
    except (StudyError, SimError) as e:
        print(f"seqform: {e}", file=sys.stderr)
        return 1
    print(f"seqform {a.command}: {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
