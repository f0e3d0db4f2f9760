"""Shmoo and sizing study of isq_buf."""
from __future__ import annotations

import argparse
import csv
import math
import multiprocessing as mp
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from isophase.rules import ROOT, level, load
from isophase.studies import spice
from isophase.studies.spice import Corner, SimError

BENCH = ROOT / "benches" / "shmoo_chain.sp"
EXTRACTED = ROOT / "build" / "extracted"
RUNS = ROOT / "build" / "studies" / "shmoo"
REPORT_CSV = ROOT / "reports" / "shmoo.csv"
SCHEMATIC = ROOT / "cells" / "isq_buf_p0.spice"
PROBE_STAGE = 3                    # the stage whose devices give R_CH (a _p0 stage)

# schematic device name -> size key of the rule table (cells/isq_buf_p0.spice)
ROLE = {"XMPDQ": "wd_top", "XMPDQB": "wd_top", "XMPQ": "wp", "XMPQB": "wp",
        "XMNQ": "wn", "XMNQB": "wn", "XMNDQ": "wd_bot", "XMNDQB": "wd_bot"}
# width key -> gate length key (cells/isq_buf.recipe.py LENGTH)
LENGTH = {"wn": "ln", "wp": "lp", "wd_top": "ld_top", "wd_bot": "ld_bot"}
WIDTHS = ("wn", "wp", "wd_top", "wd_bot")
AREAS = ("q_area",)                                   # dpantenna on each of Q/QB (um2), 0 for none
KEYS = WIDTHS + tuple(LENGTH[k] for k in WIDTHS) + AREAS   # a sizing: widths, gate lengths (um), capacitor area (um2)
CAPACITORS = ("XCQ", "XCQB")                          # schematic capacitors of Q and QB (roles.isq_buf)


def tag(sizes: dict) -> str:
    """A sizing as 'wn/wp/wd_top/wd_bot' um, ' L ln/lp/ld_top/ld_bot' um, then ' C q_area' um2."""
    return ("/".join(f"{float(sizes[k]):g}" for k in WIDTHS) + " L "
            + "/".join(f"{float(sizes[LENGTH[k]]):g}" for k in WIDTHS)
            + f" C {float(sizes.get('q_area', 0)):g}")


class StudyError(Exception):
    """A study run that cannot be built, read or judged."""


# chain judge

@dataclass
class Window:
    stage: int
    cycle: int
    bit: int
    t_end: float           # sampling point (s)
    diff: float            # Q - QB at the sampling point (V)
    q_min: float           # over the hold window
    q_max: float
    qb_min: float
    qb_max: float
    ok_sign: bool
    ok_levels: bool


@dataclass
class Judgement:
    passed: bool                   # every stage's judged windows pass (sign, and levels if given)
    cascade: bool                  # every stage's judged windows have the right sign and diff_min
    depth: int                     # leading stages that pass
    held1_min: float               # least held 1 over all judged windows of all stages (V)
    held0_max: float               # greatest held 0 (V)
    diff_min: float                # least |Q - QB| with the right sign at a sampling point (negative: wrong sign)
    windows: list[Window] = field(default_factory=list)
    why: str = ""


def _interp(t: list[float], v: list[float], x: float) -> float:
    """v at time x, linear between samples; a time past the end of the run is an error."""
    import bisect
    i = bisect.bisect_left(t, x)
    if i <= 0:
        return v[0]
    if i >= len(t):
        if x <= t[-1] * (1 + 1e-9):
            return v[-1]
        raise StudyError(f"sampling point {x:.4g} s past the end of the run ({t[-1]:.4g} s)")
    t0, t1 = t[i - 1], t[i]
    return v[i - 1] + (v[i] - v[i - 1]) * (x - t0) / (t1 - t0) if t1 > t0 else v[i]


def _span(t: list[float], v: list[float], a: float, b: float) -> tuple[float, float]:
    """Least and greatest v from a to b, both ends included."""
    import bisect
    i, j = bisect.bisect_left(t, a), bisect.bisect_right(t, b)
    xs = v[i:j] + [_interp(t, v, a), _interp(t, v, b)]
    return min(xs), max(xs)


def bits_for(cycles: int) -> list[int]:
    """The input of stage 1, one bit a cycle, toggling every cycle: 0, 1, 0, 1, ..."""
    return [c % 2 for c in range(cycles)]


def judge(cols: dict, f_hz: float, vpc: float, stages: int, bits: list[int], judged: int,
          diff_min: float, levels: tuple[float, float] | None) -> Judgement:
    """Judges a chain run. cols holds 'time' and q1, q1b ... q<stages>, q<stages>b (V)."""
    # time column
    if "time" not in cols:
        raise StudyError("chain output has no time column")
    t = cols["time"]
    if len(t) < 10 or any(b <= a for a, b in zip(t, t[1:])):
        raise StudyError("chain output: time column short or not increasing")
    T = 1.0 / f_hz

    # windows of each stage
    windows: list[Window] = []
    for k in range(1, stages + 1):
        q, qb = cols.get(f"q{k}"), cols.get(f"q{k}b")
        if q is None or qb is None:
            raise StudyError(f"chain output has no q{k}/q{k}b: a stage is missing")
        if len(q) != len(t) or len(qb) != len(t):
            raise StudyError(f"chain output: q{k} and time differ in length")

        # Stage k evaluates while its PHI rises, and in cycle c (0-based) holds from t_e to t_s
        # the bit that stage 1 took in that cycle, as a buffer carries its input (Q = A). The
        # sampling point t_s is the end of the next stage's evaluate window.
        done = []
        for c, bit in enumerate(bits):
            t_e = (c + 0.5) * T + (k - 1) * T / 2
            t_s = t_e + T / 2
            if t_s > t[-1] + 1e-3 * T:
                continue
            t_s = min(t_s, t[-1])          # a run may stop a rounding short of its end
            done.append((c, bit, t_e, t_s))
        if len(done) < judged:
            raise StudyError(f"stage {k}: {len(done)} complete hold windows, {judged} to judge")

        # Judge the last complete windows. Q - QB at t_s needs the bit's sign and diff_min x Vpc,
        # and with levels Q and QB stay on their side of them over the whole hold.
        for c, bit, t_e, t_s in done[-judged:]:
            d = _interp(t, q, t_s) - _interp(t, qb, t_s)
            sgn = d if bit else -d
            q_lo, q_hi = _span(t, q, t_e, t_s)
            b_lo, b_hi = _span(t, qb, t_e, t_s)
            ok_sign = sgn >= diff_min * vpc
            if levels is None:
                ok_lv = True
            else:
                lo, hi = levels
                ok_lv = (q_lo >= hi and b_hi <= lo) if bit else (q_hi <= lo and b_lo >= hi)
            windows.append(Window(k, c, bit, t_s, d, q_lo, q_hi, b_lo, b_hi, ok_sign, ok_lv))

    # depth, held envelope, first failure
    depth = 0
    for k in range(1, stages + 1):
        if all(w.ok_sign and w.ok_levels for w in windows if w.stage == k):
            depth += 1
        else:
            break
    held1 = min([w.q_min for w in windows if w.bit] + [w.qb_min for w in windows if not w.bit])
    held0 = max([w.qb_max for w in windows if w.bit] + [w.q_max for w in windows if not w.bit])
    dmin = min((w.diff if w.bit else -w.diff) for w in windows)
    cascade = all(w.ok_sign for w in windows)
    passed = cascade and all(w.ok_levels for w in windows)
    why = ""
    if not passed:
        w = next(w for w in windows if not (w.ok_sign and w.ok_levels))
        why = (f"stage {w.stage}, cycle {w.cycle}, bit {w.bit}: Q - QB = {w.diff:.3f} V at "
               f"{w.t_end * 1e9:.1f} ns" + ("" if w.ok_levels else
                                             f"; Q {w.q_min:.3f}-{w.q_max:.3f} V, QB {w.qb_min:.3f}-{w.qb_max:.3f} V over the hold window"))
    return Judgement(passed, cascade, depth, held1, held0, dmin, windows, why)


# netlists

def read_sizes(rules) -> dict:
    """The rule table's sizing of isq_buf (um)."""
    return {k: float(rules[f"sizes.isq_buf.{k}"]) for k in KEYS}


def sized_schematic(text: str, sizes: dict, fingers: dict | None = None,
                    capacitor: tuple[float, float] | None = None) -> str:
    """cells/isq_buf_p0.spice with each device's w, l (and ng where fingers is given) set by its ROLE,
    and the capacitors on Q/QB drawn w x l um as `capacitor` gives, or left out where it is None."""
    seen = set()
    out = []
    for line in text.splitlines(keepends=True):
        toks = line.split()
        if toks and toks[0].upper() in CAPACITORS:
            continue
        if toks and toks[0].lower() == ".ends" and capacitor is not None:
            w, l = capacitor
            out.append(f"XCQ    Q   VDD dpantenna w={w:.6g}u l={l:.6g}u\n"
                       f"XCQB   QB  VDD dpantenna w={w:.6g}u l={l:.6g}u\n")
        if toks and toks[0].upper() in ROLE:
            name = toks[0].upper()
            key = ROLE[name]
            if name in seen:
                raise StudyError(f"{SCHEMATIC.name}: device {name} twice")
            seen.add(name)
            line, k = re.subn(r"\bw=[0-9.eE+-]+u?", f"w={sizes[key]:.6g}u", line)
            if k != 1:
                raise StudyError(f"{SCHEMATIC.name}: device {name}: no single w=")
            line, k = re.subn(r"\bl=[0-9.eE+-]+u?", f"l={sizes[LENGTH[key]]:.6g}u", line)
            if k != 1:
                raise StudyError(f"{SCHEMATIC.name}: device {name}: no single l=")
            if fingers is not None:
                line, k = re.subn(r"\bng=\d+", f"ng={int(fingers[key])}", line)
                if k != 1:
                    raise StudyError(f"{SCHEMATIC.name}: device {name}: no single ng=")
        out.append(line)
    missing = set(ROLE) - seen
    if missing:
        raise StudyError(f"{SCHEMATIC.name}: devices missing: {', '.join(sorted(missing))}")
    return "".join(out)


def _strip_comments(text: str) -> str:
    """Netlist text without its '*' comment lines."""
    return "".join(l for l in text.splitlines(keepends=True) if not l.lstrip().startswith("*"))


@dataclass
class Device:
    name: str
    kind: str          # "nmos" or "pmos"
    d: str
    g: str
    s: str


def devices(subckt_text: str) -> list[Device]:
    """Transistors of a flat subcircuit (extracted or schematic): X lines with a kit MOS model."""
    out = []
    for line in subckt_text.splitlines():
        toks = line.split()
        if not toks or not toks[0][0] in "xX" or len(toks) < 6:
            continue
        model = toks[5]
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        out.append(Device(toks[0].lower(), "nmos" if "nmos" in model else "pmos",
                          toks[1].lower(), toks[2].lower(), toks[3].lower()))
    if not out:
        raise StudyError("no sg13_lv_nmos/sg13_lv_pmos devices in the netlist")
    return out


def node_caps(subckt_text: str, node: str) -> float:
    """Sum of the extracted capacitors (C lines) on a node of a flat subcircuit (F)."""
    tot = 0.0
    for line in subckt_text.splitlines():
        toks = line.split()
        if toks and toks[0][0] in "cC" and len(toks) >= 4:
            if node.lower() in (toks[1].lower(), toks[2].lower()):
                tot += _num(toks[3])
    return tot


_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def _num(s: str) -> float:
    """A SPICE number with its scale suffix."""
    m = re.match(r"^([0-9.eE+-]+)([fpnumk]?)", s.lower())
    if not m:
        raise StudyError(f"not a number: {s!r}")
    return float(m.group(1)) * _SUFFIX.get(m.group(2), 1.0)


@dataclass
class Cells:
    """The two variants' subcircuits as text, and where they came from."""
    p0: str
    p1: str
    source: str            # "extracted" or "schematic w/p/dt/db"


def extracted_cells() -> Cells:
    """The two variants as build/extracted holds them."""
    txt = []
    for v in ("p0", "p1"):
        p = EXTRACTED / f"isq_buf_{v}.spice"
        if not p.is_file():
            raise StudyError(f"{p}: missing; run `signoff extract signoff/isophase.toml isq_buf_p0 isq_buf_p1`")
        txt.append(p.read_text())
    return Cells(txt[0], txt[1], "extracted")


def schematic_cells(sizes: dict, fingers: dict | None = None) -> Cells:
    """The two variants as schematics at `sizes`, with the capacitors the recipe draws for them,
    comment lines stripped."""
    from isophase.variants import make_p1
    p0 = sized_schematic(SCHEMATIC.read_text(), sizes, fingers, capacitor_of(load(), sizes))
    p1 = make_p1(p0, "isq_buf_p0")
    return Cells(_strip_comments(p0), _strip_comments(p1), f"schematic {tag(sizes)}")


# chain bench

@dataclass
class Point:
    corner: Corner
    vpc: float
    f_mhz: float
    vin: tuple[float, float] | None = None    # input 0 and 1 (V); None: 0 and Vpc (full swing)
    edge_ns: float | None = None              # None: half-cosine clock; else trapezoids with edges this long

    @property
    def vdd(self) -> float:
        return max(self.corner.vdd, self.vpc)


# PHI = Vpc/2 (1 - cos 2 pi f t) and PHIB = Vpc - PHI
HALF_COSINE = ("sin({vpc/2} {-vpc/2} {f} 0 0 90)", "sin({vpc/2} {vpc/2} {f} 0 0 90)")


def trapezoid(T: float, cycles: int, edge: float, vpc: float, inverted: bool) -> str:
    """PHI (or PHIB, inverted) as a square clock with linear edges of `edge` s.

    The edges are centred where the half-cosine crosses Vpc/2: PHI is 0 at c T and Vpc at
    (c + 1/2) T, so it rises at (c + 1/4) T and falls at (c + 3/4) T."""
    lo, hi = (vpc, 0.0) if inverted else (0.0, vpc)
    pts = [(0.0, lo)]
    for c in range(cycles + 1):
        for centre, a, b in (((c + 0.25) * T, lo, hi), ((c + 0.75) * T, hi, lo)):
            pts += [(centre - edge / 2, a), (centre + edge / 2, b)]
    return "pwl(" + " ".join(f"{x:.6e} {y:g}" for x, y in pts) + ")"


def _pwl(bits: list[int], T: float, at: float, width: float, lo, hi, inv: bool) -> str:
    """Input of stage 1: bit c is stable over cycle c's evaluate window [c T, (c + 1/2) T]; the
    change to it is centred at (c - 1 + at) T, inside the previous hold window."""
    pts = [(0.0, (hi if bits[0] != inv else lo))]
    for c in range(1, len(bits)):
        if bits[c] == bits[c - 1]:
            continue
        tc = (c - 1 + at) * T
        a = hi if bits[c - 1] != inv else lo
        b = hi if bits[c] != inv else lo
        pts += [(tc - width * T / 2, a), (tc + width * T / 2, b)]
    return " ".join(f"{x:.6e} {y:.6g}" if not isinstance(y, str) else f"{x:.6e} {y}" for x, y in pts)


def probe_devices(cells: Cells) -> dict[str, list[tuple[str, str]]]:
    """Stage-3 devices whose currents give R_CH: for each output O in (q, qb), the fingers of its
    pair device MP_O (pmos, gate the other output, channel to O) and of its network device MN_O
    (nmos, gate an input, channel to O); each finger as (device name, its terminal on O: d or s)."""
    devs = devices(cells.p0)
    out: dict[str, list[tuple[str, str]]] = {}
    for o, other in (("q", "qb"), ("qb", "q")):
        mp_, mn_ = [], []
        for d in devs:
            if o not in (d.d, d.s):
                continue
            term = "d" if d.d == o else "s"
            if d.kind == "pmos" and d.g == other:
                mp_.append((d.name, term))
            if d.kind == "nmos" and d.g in ("a", "ab"):
                mn_.append((d.name, term))
        if not mp_ or not mn_:
            raise StudyError(f"{cells.source}: no pair or network device found on {o.upper()}")
        out[f"mp_{o}"], out[f"mn_{o}"] = mp_, mn_
    return out


def probe_subckt(cells: Cells) -> str:
    """isq_buf_probe: the _p0 subcircuit with a 0 V source in series with each probed finger, on
    its terminal at Q or QB (vprb_DEV from the finger's side to the output): i(vprb_DEV) is the
    current from the finger into the output."""
    probes = {name: term for fingers in probe_devices(cells).values() for name, term in fingers}
    out, found = [], set()
    for line in cells.p0.splitlines():
        toks = line.split()
        if toks and toks[0].lower() == ".subckt":
            if toks[1] != "isq_buf_p0":
                raise StudyError(f"{cells.source}: .subckt {toks[1]}, not isq_buf_p0")
            line = " ".join([toks[0], "isq_buf_probe"] + toks[2:])
        elif toks and toks[0].lower() == ".ends":
            line = ".ends isq_buf_probe"
        elif toks and toks[0].lower() in probes:
            name = toks[0].lower()
            i = 1 if probes[name] == "d" else 3
            node = toks[i]
            toks[i] = f"{node}_prb_{name}"
            line = " ".join(toks) + f"\nvprb_{name} {node}_prb_{name} {node} 0"
            found.add(name)
        out.append(line)
    if found != set(probes):
        raise StudyError(f"{cells.source}: probed devices not found: {sorted(set(probes) - found)}")
    return "\n".join(out) + "\n"


def deck(rules, cells: Cells, pt: Point, probes: bool = True) -> tuple[str, list[str]]:
    """The chain bench at a point, and the names of the columns it writes."""
    n = rules["shmoo.stages"]
    cyc = rules["shmoo.cycles"]
    T = 1e-6 / pt.f_mhz
    lo, hi = pt.vin if pt.vin is not None else (0.0, pt.vpc)
    bits = bits_for(cyc)
    at, width = rules["shmoo.edge_at"], rules["shmoo.edge_width"]

    # stages, _p0 and _p1 alternating, a load on every rail
    stages = []
    for k in range(1, n + 1):
        a, ab = ("a0", "a0b") if k == 1 else (f"q{k - 1}", f"q{k - 1}b")
        cell = "isq_buf_p0" if k % 2 else "isq_buf_p1"
        if probes and k == PROBE_STAGE:
            cell = "isq_buf_probe"
        stages.append(f"x{k} {a} {ab} q{k} q{k}b phi phib vdd vss {cell}")
        stages.append(f"cl{k} q{k} 0 {{cl}}\ncl{k}b q{k}b 0 {{cl}}")

    # vectors written, and the probe stage's nodes and currents
    vecs = ["v(phi)", "v(phib)", "v(a0)", "v(a0b)"] + [f"v(q{k})" for k in range(1, n + 1)] + \
           [f"v(q{k}b)" for k in range(1, n + 1)]
    names = ["time", "v(phi)", "v(phib)"] + [f"v(q{k})" for k in range(1, n + 1)] + \
            [f"v(q{k}b)" for k in range(1, n + 1)]
    save, lets = list(vecs), []
    if probes:
        s = PROBE_STAGE
        for node in ("pq", "pqb", "nq", "nqb"):
            save.append(f"v(x{s}.{node})")
        for key, fingers in probe_devices(cells).items():
            terms = []
            for dev, _ in fingers:
                vec = f"i(v.x{s}.vprb_{dev})"
                save.append(vec)
                # into the output through MP; out of it through MN
                terms.append(("+ " if key.startswith("mp") else "- ") + vec)
            lets.append(f"let i_{key} = 0 {' '.join(terms)}")
        extra = [f"v(x{s}.{n_})" for n_ in ("pq", "pqb", "nq", "nqb")] + \
                [f"i_{k}" for k in ("mp_q", "mp_qb", "mn_q", "mn_qb")]
        vecs += extra
        names += extra

    # bench fields
    fill = {
        "HEADER": spice.models(pt.corner, cells.p0 + cells.p1),
        "CELLS": cells.p0 + "\n" + cells.p1 + ("\n" + probe_subckt(cells) if probes else ""),
        "VPC": f"{pt.vpc:g}", "F": f"{pt.f_mhz * 1e6:g}", "VDD": f"{pt.vdd:g}",
        "PHI": HALF_COSINE[0] if pt.edge_ns is None else trapezoid(T, cyc, pt.edge_ns * 1e-9, pt.vpc, False),
        "PHIB": HALF_COSINE[1] if pt.edge_ns is None else trapezoid(T, cyc, pt.edge_ns * 1e-9, pt.vpc, True),
        "CL": f"{rules['shmoo.load_ff'] * 1e-15:g}",
        "PWL_A": _pwl(bits, T, at, width, lo, hi, False),
        "PWL_AB": _pwl(bits, T, at, width, lo, hi, True),
        "STAGES": "\n".join(stages),
        "SAVE": " ".join(save),
        "TSTEP": f"{T / rules['shmoo.steps_per_period']:.6e}",
        "TSTOP": f"{cyc * T:.6e}",
        "LETS": "\n".join(lets),
        "VECTORS": " ".join(vecs),
    }

    # fill the template
    text, left = spice.fill(BENCH, fill)
    if left:
        raise StudyError(f"{BENCH}: fields left unfilled: {', '.join(left)}")
    return text, names


def signoff_deck(rules, name: str) -> str:
    """The chain bench NAME as signoff runs it, written to benches/NAME.sp by isophase.config."""
    # Leave out models and cells, which signoff supplies with the corner. Vpc = VDD = the corner's
    # vdd, full-swing input, no probes; f_op for shmoo_fop, margin x f_op for shmoo_fop15.
    f_op = rules["operating.f_op"]
    f_mhz = f_op if name == "shmoo_fop" else round(rules["shmoo.margin"] * f_op, 6)
    n, cyc = rules["shmoo.stages"], rules["shmoo.cycles"]
    T = 1e-6 / f_mhz
    bits = bits_for(cyc)
    stages = []
    for k in range(1, n + 1):
        a, ab = ("a0", "a0b") if k == 1 else (f"q{k - 1}", f"q{k - 1}b")
        stages.append(f"x{k} {a} {ab} q{k} q{k}b phi phib vdd vss {'isq_buf_p0' if k % 2 else 'isq_buf_p1'}")
        stages.append(f"cl{k} q{k} 0 {{cl}}\ncl{k}b q{k}b 0 {{cl}}")
    vecs = ["v(phi)", "v(phib)"] + [f"v(q{k})" for k in range(1, n + 1)] + [f"v(q{k}b)" for k in range(1, n + 1)]
    at, width = rules["shmoo.edge_at"], rules["shmoo.edge_width"]

    # bench fields
    fill = {"HEADER": f"* GENERATED by `python -m isophase.config` (isophase.studies.shmoo.signoff_deck); do not edit.\n"
                      f"* {name}: f = {f_mhz:g} MHz; judged by `python -m isophase.studies.shmoo_post` (bench post)",
            "CELLS": "", "VPC": "{vdd}", "F": f"{f_mhz * 1e6:g}", "VDD": "{vdd}",
            "PHI": HALF_COSINE[0], "PHIB": HALF_COSINE[1],
            "CL": f"{rules['shmoo.load_ff'] * 1e-15:g}",
            "PWL_A": _pwl(bits, T, at, width, "0", "{vpc}", False),
            "PWL_AB": _pwl(bits, T, at, width, "0", "{vpc}", True),
            "STAGES": "\n".join(stages), "SAVE": " ".join(vecs),
            "TSTEP": f"{T / rules['shmoo.steps_per_period']:.6e}", "TSTOP": f"{cyc * T:.6e}",
            # Echo the frequency into the log. post() reads it there, as signoff gives it only the
            # run folder and vdd.
            "LETS": f"echo f_mhz = {f_mhz:g}",
            "VECTORS": " ".join(vecs)}

    # fill the template
    text = BENCH.read_text()
    for k, v in fill.items():
        text = text.replace(f"@{k}@", v)
    return text


def post(folder: Path, rules, vpc: float) -> dict:
    """Figures of a signoff run of the chain bench: pass, depth, least held 1, greatest held 0."""
    # frequency that the deck echoed
    deck_f = None
    for line in (folder / "run.log").read_text(errors="replace").splitlines() if (folder / "run.log").is_file() else []:
        m = re.match(r"^\s*f_mhz\s*=\s*([0-9.eE+-]+)\s*$", line)
        if m:
            deck_f = float(m.group(1))
    if deck_f is None:
        raise StudyError(f"{folder}/run.log: no 'f_mhz = ' line from the deck")

    # judge at the levels at vdd := Vpc
    n = rules["shmoo.stages"]
    names = ["time", "v(phi)", "v(phib)"] + [f"v(q{k})" for k in range(1, n + 1)] + [f"v(q{k}b)" for k in range(1, n + 1)]
    cols = _cols(spice.read_wrdata(folder / "chain.txt", names), n)
    j = judge(cols, deck_f * 1e6, vpc, n, bits_for(rules["shmoo.cycles"]), rules["shmoo.judged"],
              rules["shmoo.diff_min"], levels_at(rules, vpc))
    return {"pass": int(j.passed), "depth": j.depth, "held1_min_v": round(j.held1_min, 4),
            "held0_max_v": round(j.held0_max, 4), "diff_min_v": round(j.diff_min, 4)}


def _cols(raw: dict, n: int) -> dict:
    """Columns by node: time, phi, phib, q1, q1b ..., the probe stage's nodes and i_ currents."""
    c = {"time": raw["time"], "phi": raw["v(phi)"], "phib": raw["v(phib)"]}
    for k in range(1, n + 1):
        c[f"q{k}"] = raw[f"v(q{k})"]
        c[f"q{k}b"] = raw[f"v(q{k}b)"]
    for key in list(raw):
        m = re.match(r"v\(x\d+\.(\w+)\)$", key)
        if m:
            c[m.group(1)] = raw[key]
        elif key.startswith("i_"):
            c[key] = raw[key]
    return c


# R_CH at the evaluate crossing

@dataclass
class Rch:
    t: float               # crossing time (s)
    rising: str            # the output that rises ("q" or "qb")
    r_up_path: float       # (V(PHI) - V(rising)) / I(MP of rising)   (ohm)
    r_up_dev: float        # (V(pX) - V(rising)) / I(MP)
    r_dn_path: float       # (V(falling) - V(PHIB)) / I(MN of falling)
    r_dn_dev: float        # (V(falling) - V(nX)) / I(MN)
    vgs_mn: float          # MN of the falling output at the crossing: gate - source (V)
    vds_mn: float
    vs_mn: float           # its source (the nX node) (V)
    vg_mn: float
    c_l: float             # extracted capacitance on the rising output + load (F)


def crossings(cols: dict, f_hz: float, stage: int, judged_from: float) -> list[tuple[float, str]]:
    """Times where Q - QB of `stage` changes sign inside its evaluate windows after judged_from."""
    t, q, qb = cols["time"], cols[f"q{stage}"], cols[f"q{stage}b"]
    T = 1.0 / f_hz
    out = []
    for i in range(1, len(t)):
        d0, d1 = q[i - 1] - qb[i - 1], q[i] - qb[i]
        if t[i] < judged_from or (d0 > 0) == (d1 > 0):
            continue
        x = t[i - 1] + (t[i] - t[i - 1]) * d0 / (d0 - d1)
        phase = ((x / T) - (stage - 1) / 2) % 1.0       # 0 at this stage's PHI trough
        if phase <= 0.5:
            out.append((x, "q" if d1 > 0 else "qb"))
    return out


def rch(cols: dict, f_hz: float, cells: Cells, load_f: float, judged_from: float) -> Rch:
    """R_CH figures of the probe stage at its last evaluate crossing after judged_from."""
    s = PROBE_STAGE
    xs = crossings(cols, f_hz, s, judged_from)
    if not xs:
        raise StudyError(f"stage {s}: no output crossing inside an evaluate window")

    # currents at the crossing
    x, up = xs[-1]
    dn = "qb" if up == "q" else "q"
    t = cols["time"]
    V = lambda name: _interp(t, cols[name], x)  # noqa: E731
    vq = {"q": V(f"q{s}"), "qb": V(f"q{s}b")}
    i_mp = V(f"i_mp_{up}")
    i_mn = V(f"i_mn_{dn}")
    if not (i_mp > 0 and i_mn > 0):
        raise StudyError(f"stage {s} crossing at {x:.4g} s: pair or network current not positive "
                         f"(MP {i_mp:.3g} A, MN {i_mn:.3g} A)")

    # node voltages and the load
    p_up, n_dn = ("pq" if up == "q" else "pqb"), ("nq" if dn == "q" else "nqb")
    vphi, vphib = V("phi"), V("phib")       # stage 3 is a _p0 stage: PHI on phi
    vin = V(f"q{s - 1}b") if dn == "q" else V(f"q{s - 1}")   # gate of MN_Q is AB, of MN_QB is A
    c_l = node_caps(cells.p0, "Q" if up == "q" else "QB") + load_f
    return Rch(x, up, (vphi - vq[up]) / i_mp, (V(p_up) - vq[up]) / i_mp,
               (vq[dn] - vphib) / i_mn, (vq[dn] - V(n_dn)) / i_mn,
               vin - V(n_dn), vq[dn] - V(n_dn), V(n_dn), vin, c_l)


# runs

_folder: Path | None = None        # this worker's run folder: one folder a worker, one ngspice thread a run


def _init(base: str):
    """Pool initializer: the worker's run folder, base/wN."""
    global _folder
    ident = mp.current_process()._identity
    _folder = Path(base) / f"w{ident[0] if ident else 0}"


def run_point(rules, cells: Cells, pt: Point, levels: tuple[float, float] | None,
              probes: bool = True, folder: Path | None = None) -> dict:
    """One chain run, judged. Returns a row; a failed simulation raises SimError."""
    folder = folder or _folder or (RUNS / "w0")

    # run and judge
    text, names = deck(rules, cells, pt, probes)
    t0 = time.time()
    raw = spice.run(text, folder, "chain.txt", names)
    n = rules["shmoo.stages"]
    cols = _cols(raw, n)
    f = pt.f_mhz * 1e6
    j = judge(cols, f, pt.vpc, n, bits_for(rules["shmoo.cycles"]), rules["shmoo.judged"],
              rules["shmoo.diff_min"], levels)
    row = {"corner": pt.corner.name, "process": pt.corner.process, "temp_c": pt.corner.temp,
           "clock": "half-cosine" if pt.edge_ns is None else f"trapezoid {pt.edge_ns:g} ns",
           "vpc_v": pt.vpc, "vdd_v": pt.vdd, "f_mhz": pt.f_mhz, "cells": cells.source,
           "pass": int(j.passed), "cascade": int(j.cascade), "depth": j.depth,
           "held1_min_v": round(j.held1_min, 4), "held0_max_v": round(j.held0_max, 4),
           "diff_min_v": round(j.diff_min, 4), "why": j.why, "sim_s": round(time.time() - t0, 1)}

    # R_CH over the judged cycles; a run without a crossing keeps its row, with a note
    if probes:
        try:
            T = 1.0 / f
            r = rch(cols, f, cells, rules["shmoo.load_ff"] * 1e-15,
                    (rules["shmoo.cycles"] - rules["shmoo.judged"]) * T)
            ratio = max(r.r_up_path, r.r_dn_path) * r.c_l / (T / 2)
            row.update({"rch_up_kohm": round(r.r_up_path / 1e3, 3),
                        "rch_dn_kohm": round(r.r_dn_path / 1e3, 3),
                        "rch_mp_kohm": round(r.r_up_dev / 1e3, 3),
                        "rch_mn_kohm": round(r.r_dn_dev / 1e3, 3),
                        "cl_ff": round(r.c_l * 1e15, 3), "rch_cl_t2": round(ratio, 4)})
        except StudyError as e:
            row.update({"rch_up_kohm": "", "rch_dn_kohm": "", "rch_mp_kohm": "", "rch_mn_kohm": "",
                        "cl_ff": "", "rch_cl_t2": "", "rch_note": str(e)})
    return row


def _task(args):
    """run_point in a pool; a failed run becomes a row with its error."""
    rules, cells, pt, levels, probes = args
    try:
        return run_point(rules, cells, pt, levels, probes)
    except (SimError, StudyError) as e:
        return {"corner": pt.corner.name, "vpc_v": pt.vpc, "f_mhz": pt.f_mhz, "error": str(e)}


def pool_map(tasks: list, workers: int | None = None, sub: str = "pool") -> list[dict]:
    """Rows of run_point tasks, run by workers with their folders under RUNS/sub."""
    return spice.pool_map(_task, tasks, workers, RUNS / sub, _init)


def levels_at(rules, vdd: float) -> tuple[float, float]:
    """The rule table's levels (V) at vdd."""
    return level(rules["levels.low_max"], vdd), level(rules["levels.high_min"], vdd)


# f_max search and f_op

def fmax_on_ladder(passes, ladder: list[float], steps: int) -> tuple[float, int]:
    """Highest rung of `ladder` at which passes(f) is true, by bisection, assuming one pass/fail
    boundary (passes below it, fails above). Returns (f_max, runs); f_max 0.0 when the lowest rung
    fails. More than `steps` probes is an undecided search and raises StudyError."""
    runs = 0
    if not passes(ladder[0]):
        return 0.0, 1
    runs += 1
    lo, hi = 0, len(ladder)         # ladder[lo] passes; ladder[hi:] not known to pass
    while hi - lo > 1:
        if runs >= steps + 1:
            raise StudyError(f"f_max undecided after {runs} runs (between {ladder[lo]:g} and "
                             f"{ladder[hi - 1]:g} MHz)")
        mid = (lo + hi) // 2
        runs += 1
        if passes(ladder[mid]):
            lo = mid
        else:
            hi = mid
    return ladder[lo], runs


def ladder(rules) -> list[float]:
    """The f_max search ladder (MHz): ladder_lo_mhz x 2^(i / ladder_per_octave), three digits."""
    lo, k, n = rules["shmoo.ladder_lo_mhz"], rules["shmoo.ladder_per_octave"], rules["shmoo.ladder_octaves"]
    return [float(f"{lo * 2 ** (i / k):.3g}") for i in range(k * n + 1)]


def choose_f_op(fmax: dict[str, float], margin: float) -> float:
    """f_op: the least f_max over the given corners divided by the margin, rounded down to two
    significant digits. A corner with no f_max (0) gives 0: no operating point."""
    if not fmax:
        raise StudyError("f_op: no corner given")
    least = min(fmax.values())
    if not least > 0:
        return 0.0
    x = least / margin
    e = math.floor(math.log10(x)) - 1
    return math.floor(x / 10 ** e + 1e-9) * 10 ** e


def run_tag() -> str:
    """When, at which commit and on how many cores a run was made; a tree with uncommitted
    changes in the study's inputs (src, cells, rules, benches) says so."""
    import subprocess
    from datetime import datetime, timezone
    try:
        h = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "src", "cells", "rules", "benches"],
                               cwd=ROOT, capture_output=True, text=True).stdout.strip()
        commit = h + (" with uncommitted changes in src/cells/rules/benches" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        commit = "unknown commit"
    return f"{datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC, commit {commit}, {os.cpu_count()} cores"


def write_csv(rows: list[dict], path: Path, header_lines: list[str]):
    """Rows as CSV, after the header lines as '#' comments and the run line last."""
    from isophase.gds import write_atomic
    header_lines = list(header_lines) + [f"run: {run_tag()}"]
    keys: list[str] = []
    for r in rows:
        for k in r:
            if k not in keys:
                keys.append(k)
    import io
    buf = io.StringIO()
    for h in header_lines:
        buf.write(f"# {h}\n")
    w = csv.DictWriter(buf, fieldnames=keys, lineterminator="\n")
    w.writeheader()
    for r in rows:
        w.writerow(r)
    write_atomic(path, buf.getvalue())


def read_csv(path: Path) -> list[dict]:
    """Rows of a CSV from write_csv, its comment lines skipped; a short row is an error."""
    if not path.is_file():
        raise StudyError(f"{path}: missing")
    lines = [l for l in path.read_text().splitlines() if not l.startswith("#")]
    if not lines:
        raise StudyError(f"{path}: empty")
    rows = list(csv.DictReader(lines))
    for i, r in enumerate(rows, start=2):
        if None in r or any(v is None for v in r.values()):
            raise StudyError(f"{path}: row {i}: wrong number of fields")
    return rows


# sizing search, each sizing drawn and extracted

SIGNED = tuple(load()["corners.signed"])     # the signed corners, from the rule table


def closure_probe(rules, cells: Cells, corner: Corner, f_mhz: float, log: list | None = None) -> bool:
    """Level closure at one corner (Vpc = vdd) and frequency.

    True when a level pair exists that the chain keeps and that a stage resolves from: the chain
    (full-swing input) cascades, its held envelope (greatest held 0, least held 1) separates, and
    a chain whose first stage is driven exactly at that envelope (the worse polarity each way,
    flipping every cycle) still cascades."""
    # chain, full swing
    a = run_point(rules, cells, Point(corner, corner.vdd, f_mhz), None, probes=False)
    a["bench"] = "chain"
    if log is not None:
        log.append(a)
    if not a["cascade"]:
        return False
    lv = (a["held0_max_v"], a["held1_min_v"])
    if not lv[0] < lv[1]:
        return False

    # level bench, driven at the envelope
    b = run_point(rules, cells, Point(corner, corner.vdd, f_mhz, lv), lv, probes=False)
    b["bench"] = "levels"
    if log is not None:
        log.append(b)
    return bool(b["cascade"])


def fmax_closure(rules, cells: Cells, corner: Corner) -> tuple[float, int, list]:
    """f_max by level closure on the ladder: (f_max, runs, the rows of the runs)."""
    log: list = []
    fm, runs = fmax_on_ladder(lambda f: closure_probe(rules, cells, corner, f, log), ladder(rules),
                              rules["shmoo.search_steps"])
    return fm, runs, log


def extract_sizing(rules, sizes: dict, work: Path) -> Cells:
    """Draws isq_buf_p0/p1 at `sizes` in a scratch project in `work` and extracts them there."""
    import shutil
    import subprocess
    from isophase.draw import draw
    from isophase.variants import make_p1
    work = Path(work)

    # scratch project
    for sub in ("signoff", "verilog", "benches", "cells"):
        if not (work / sub).is_dir():
            shutil.copytree(ROOT / sub, work / sub)

    # draw as `make cells` would, with matching schematics
    sized_rules = with_sizes(rules, sizes)
    for cell in ("isq_buf_p0", "isq_buf_p1"):
        draw(cell, work / "build" / "gds", rules=sized_rules)
    p0 = sized_schematic(SCHEMATIC.read_text(), sizes, fingers_of(rules, sizes), capacitor_of(rules, sizes))
    (work / "cells" / "isq_buf_p0.spice").write_text(p0)
    (work / "cells" / "isq_buf_p1.spice").write_text(make_p1(p0, "isq_buf_p0"))

    # extract with signoff, so that the search simulates signoff's own extraction of the drawn cells
    out = work / "build" / "extracted"
    for v in ("p0", "p1"):
        (out / f"isq_buf_{v}.spice").unlink(missing_ok=True)
    p = subprocess.run(["signoff", "extract", "signoff/isophase.toml", "isq_buf_p0", "isq_buf_p1"],
                       cwd=work, capture_output=True, text=True)
    if p.returncode != 0:
        raise StudyError(f"signoff extract in {work}: exit {p.returncode}: {(p.stdout + p.stderr)[-300:]}")
    txt = []
    for v in ("p0", "p1"):
        f = out / f"isq_buf_{v}.spice"
        if not f.is_file():
            raise StudyError(f"{f}: not written by signoff extract")
        txt.append(f.read_text())
    return Cells(txt[0], txt[1], f"extracted {tag(sizes)}")


def _sizing_task(args):
    """One sizing on its own extraction: the latch bench, the held-run chains where every latch run
    passes, then f_max where the held-run chains pass as well."""
    from isophase.studies import heldrun, latch
    rules, sizes = args
    row = dict(sizes)
    try:
        cells = extract_sizing(rules, sizes, (_folder or RUNS / "w0") / "x")
        corners = spice.corners(rules)

        # latch bench, each variant and signed corner, at the rule table's levels
        margins = []
        for c in SIGNED:
            for v, text in (("p0", cells.p0), ("p1", cells.p1)):
                r = latch.run(rules, corners[c], text, (_folder or RUNS / "w0") / "latch", f"isq_buf_{v}")
                margins.append(r.margin_v)
        row["latch_margin_mv"] = round(min(margins) * 1e3, 1)
        row["latch_pass"] = int(min(margins) * 1e3 >= rules["latch.margin_min_mv"])

        # held-run chains, light and heavy, each signed corner
        if row["latch_pass"]:
            row.update(held_runs(rules, cells, corners, (_folder or RUNS / "w0") / "heldrun"))
        else:
            row.update({"heldrun_pass": 0, "heldrun_wrong": "", "heldrun_margin_mv": "",
                        "mismatch_fails": "", "mismatch_margin_mv": ""})

        # f_max by level closure
        runs = 0
        for c in SIGNED:
            if row["latch_pass"] and row["heldrun_pass"]:
                fm, n, _ = fmax_closure(rules, cells, corners[c])
            else:
                fm, n = 0.0, 0
            row[f"fmax_{c}"] = fm
            runs += n
        row["runs"] = runs
        row["fmax_least"] = min(row[f"fmax_{c}"] for c in SIGNED)
    except (SimError, StudyError, latch.LatchError, heldrun.HeldRunError) as e:
        row["error"] = str(e)
        row["fmax_least"] = ""
    return row


def held_runs(rules, cells: Cells, corners: dict, folder: Path) -> dict:
    """The held-run chains (isophase.studies.heldrun, light and heavy) on a sizing's buffers at each
    signed corner, then the light chains in the mismatch samples of shmoo.search.mismatch_seeds:
    heldrun_pass, the wrong decisions of the nominal runs, their least margin (mV), and the samples
    with a wrong decision and the least margin over the samples (mV).

    The chains' followers are the flip-flops of build/extracted, and the heavy wires come from the
    committed Liberty's pin capacitances, as the signoff benches take them."""
    from isophase.studies import heldrun
    folder = Path(folder)
    nets = folder / "netlists"
    nets.mkdir(parents=True, exist_ok=True)
    (nets / "isq_buf_p0.spice").write_text(cells.p0)
    (nets / "isq_buf_p1.spice").write_text(cells.p1)
    for ff in ("isq_srff_p0", "isq_srff_p1"):
        src = EXTRACTED / f"{ff}.spice"
        if not src.is_file():
            raise StudyError(f"{src}: missing; the held-run chains take it as their follower")
        (nets / f"{ff}.spice").write_text(src.read_text())

    # one judged run of a bench, nominal or in one mismatch sample
    def run(name, corner, seed=None):
        cols = spice.run(heldrun.deck(rules, name, corner, nets, seed), folder / "run", heldrun.OUT, ["time"])
        return heldrun.judge(cols, heldrun.points(rules, name), heldrun.threshold(rules, corner.vdd))

    # nominal runs
    wrong, margin = 0, float("inf")
    for name in ("heldrun_light", "heldrun_heavy"):
        for c in SIGNED:
            j = run(name, corners[c])
            wrong += j.wrong
            margin = min(margin, j.margin)
    row = {"heldrun_pass": int(wrong == 0), "heldrun_wrong": wrong, "heldrun_margin_mv": round(margin * 1e3, 1),
           "mismatch_fails": "", "mismatch_margin_mv": ""}
    if wrong:
        return row

    # mismatch samples of the light chains
    corner = corners[rules["shmoo.search.mismatch_corner"]]
    fails, least = 0, float("inf")
    for seed in rules["shmoo.search.mismatch_seeds"]:
        j = run("heldrun_light", corner, seed)
        fails += int(j.wrong > 0)
        least = min(least, j.margin)
    row.update({"heldrun_pass": int(fails == 0), "mismatch_fails": fails, "mismatch_margin_mv": round(least * 1e3, 1)})
    return row


def fmax_many(rules, sizings: list[dict], workers=None) -> list[dict]:
    """f_max (level closure) of each sizing at each signed corner (Vpc = the corner's vdd), each
    sizing drawn and extracted in its worker's folder."""
    if not sizings:
        return []
    workers = workers or os.cpu_count() or 1
    with mp.get_context("fork").Pool(workers, initializer=_init, initargs=(str(RUNS / "search"),)) as p:
        return p.map(_sizing_task, [(rules, s) for s in sizings], chunksize=1)


def _recipe():
    """The isq_buf recipe module."""
    from isophase.draw import recipe
    return recipe("isq_buf")


def with_sizes(rules, sizes: dict):
    """A copy of the rule table with sizes.isq_buf replaced."""
    import copy
    sized_rules = copy.deepcopy(rules)
    for k, v in sizes.items():
        if k in KEYS:
            sized_rules.t["sizes"]["isq_buf"][k] = float(v)
    return sized_rules


def fingers_of(rules, sizes: dict) -> dict:
    """Finger counts of a sizing as the recipe draws them, so that a schematic has the drawn devices."""
    drawn = _recipe().finger_plan(with_sizes(rules, sizes))
    return {k: ng for k, (ng, _) in drawn.items()}


def capacitor_of(rules, sizes: dict) -> tuple[float, float] | None:
    """(w, l) um of the dpantenna on each of Q/QB as the recipe draws a sizing, None without one."""
    cap = _recipe().capacitor(with_sizes(rules, sizes))
    return None if cap is None else (cap["w"], cap["l"])


def area_of(rules, sizes: dict) -> float:
    """Cell area (um2) of a sizing as the recipe would draw it (recipe width x rule table height)."""
    return _recipe().width(with_sizes(rules, sizes)) * rules.height


def _key(s: dict) -> tuple:
    """A sizing as rounded numbers, to find it again and to order equals; a row of a search before
    the capacitor was a dimension has none."""
    return tuple(round(float(s[k] if k not in AREAS else s.get(k, 0.0)), 4) for k in KEYS)


def rank(r: dict) -> tuple:
    """Order of the search: a sizing that passes the latch bench and the held-run chains first;
    among those the least f_max of the signed corners, then the greatest; among those that fail
    the greater latch margin, then the greater held-run margin; then the smaller area, then the
    smaller sizes (a fixed order among equals)."""
    fm = [float(r[f"fmax_{c}"]) for c in SIGNED]
    ok = int(r.get("latch_pass", 0)) and int(r.get("heldrun_pass", 0))
    held = r.get("heldrun_margin_mv")
    held = float(held) if held not in (None, "") else float("-inf")
    if ok:
        return (1, min(fm), max(fm), -float(r["area_um2"]), tuple(-x for x in _key(r)))
    return (0, float(r.get("latch_margin_mv", float("-inf"))) if not int(r.get("latch_pass", 0)) else float("inf"),
            held, -float(r["area_um2"]), tuple(-x for x in _key(r)))


def search(rules, workers=None, log=print, resume: list[dict] | None = None) -> list[dict]:
    """Sizing search on extracted cells at the signed corners, Vpc = vdd; returns every sizing evaluated.

    Each sizing runs the latch bench at the rule table's levels, then the held-run chains
    (held_runs), and where both pass f_max by level closure. `resume` holds the rows of an earlier
    search of the same rule table, which are not evaluated again; their latch pass is judged again
    against latch.margin_min_mv."""
    space = rules["shmoo.search"]
    area_max = rules["shmoo.area_max_um2"]

    # rows of an earlier search
    seen: dict[tuple, dict] = {}
    for r in resume or []:
        row = dict(r)
        for k in KEYS:
            row[k] = float(row[k])
        for k in ("area_um2", "fmax_least", "latch_margin_mv") + tuple(f"fmax_{c}" for c in SIGNED):
            if row.get(k) not in (None, ""):
                row[k] = float(row[k])
        if row.get("latch_margin_mv") not in (None, ""):
            row["latch_pass"] = int(row["latch_margin_mv"] >= rules["latch.margin_min_mv"])
            if not row["latch_pass"] and isinstance(row.get("fmax_least"), float):
                for c in SIGNED:
                    row[f"fmax_{c}"] = 0.0
                row["fmax_least"] = 0.0
        if not row.get("error"):
            row.pop("error", None)
        # a row from before the mismatch gate is evaluated again where it passed the nominal runs
        if str(row.get("heldrun_pass", "")) == "1" and row.get("mismatch_fails") in (None, ""):
            continue
        seen[_key(row)] = row

    def evaluate(sizings):
        """Evaluates the sizings not seen yet; one over the area bound is listed, never simulated."""
        new = [s for s in sizings if _key(s) not in seen]
        rows = []
        for s in new:
            try:
                a = area_of(rules, s)
            except Exception as e:       # the recipe cannot draw it: listed, never simulated
                seen[_key(s)] = dict(s, area_um2="", fmax_least="", note=f"not drawable: {e}")
                continue
            s_row = dict(s, area_um2=round(a, 2))
            if a > area_max:
                s_row.update({"fmax_least": "", "note": f"area {a:.1f} um2 over {area_max:g}"})
                seen[_key(s)] = s_row
            else:
                rows.append(s)
        t0 = time.time()
        for res in fmax_many(rules, rows, workers=workers):
            res["area_um2"] = round(area_of(rules, res), 2)
            seen[_key(res)] = res
        log(f"search: {len(rows)} sizings in {time.time() - t0:.0f} s ({len(new) - len(rows)} over the area bound or not drawable)")

    def best():
        """The best sizing with an f_max by rank()."""
        ok = [r for r in seen.values() if isinstance(r.get("fmax_least"), float) and "error" not in r]
        if not ok:
            raise StudyError("search: no sizing gave an f_max")
        return max(ok, key=rank)

    # coarse grid of widths and gate lengths
    import itertools
    evaluate([dict(zip(KEYS, v)) for v in itertools.product(*(space[k] for k in KEYS))])

    # Refine: move each size up and down by refine_factor around the best sizing, until the best stays.
    factor = space["refine_factor"]
    for rnd in range(space["refine_rounds"]):
        b = best()
        log(f"search: round {rnd + 1}, best {tag(b)} latch margin {b.get('latch_margin_mv')} mV, "
            f"f_max {b['fmax_least']} MHz, {b['area_um2']} um2")
        neighbours = []
        for k in KEYS:
            for m in (factor, 1 / factor):
                s = {x: float(b[x]) for x in KEYS}
                if k in WIDTHS:
                    step, floor = space["size_step"], space["size_min"]
                elif k in AREAS:
                    step, floor = space["area_step"], 0.0
                else:
                    step, floor = space["length_step"], rules["devices.l"]
                s[k] = max(floor, round(s[k] * m / step) * step)
                s[k] = float(f"{s[k]:.4g}")
                neighbours.append(s)
        before = _key(b)
        evaluate(neighbours)
        if _key(best()) == before:
            break
    return list(seen.values())


# grid, confirmation, CI check

def grid_points(rules, reduced: bool = False) -> list[Point]:
    """The study's points. Full: shmoo.vpc x shmoo.f_mhz x shmoo.corners, plus f_op and
    margin x f_op at each signed corner's own vdd. Reduced (CI): the typical corner at its vdd,
    at f_op and margin x f_op."""
    corners = spice.corners(rules)
    f_op, m = rules["operating.f_op"], rules["shmoo.margin"]
    extra = [f_op, round(m * f_op, 6)]
    if reduced:
        c = corners[SIGNED[0]]
        return [Point(c, c.vdd, f) for f in extra]
    pts = [Point(corners[c], v, f) for c in rules["shmoo.corners"] for v in rules["shmoo.vpc"]
           for f in rules["shmoo.f_mhz"]]
    have = {(p.corner.name, p.vpc, p.f_mhz) for p in pts}
    for c in SIGNED:
        for f in extra:
            if (c, corners[c].vdd, f) not in have:
                pts.append(Point(corners[c], corners[c].vdd, f))
    return pts


def grid(rules, points: list[Point], cells: Cells, workers=None) -> list[dict]:
    """Runs of the points with probes, judged at the levels at vdd := Vpc."""
    tasks = [(rules, cells, p, levels_at(rules, p.vpc), True) for p in points]
    t0 = time.time()
    rows = pool_map(tasks, workers, "grid")
    print(f"shmoo: {len(rows)} runs in {time.time() - t0:.0f} s")
    return rows


# CI check: fields equal, and voltages within TOL_V
COMPARE = ("pass", "cascade", "depth")
COMPARE_VOLTAGES = ("held1_min_v", "held0_max_v", "diff_min_v")
TOL_V = load()["shmoo.check_tol_v"]     # rule table: held levels of a rerun against the committed CSV


def compare(new: list[dict], ref: list[dict]) -> list[str]:
    """Differences between rows of a reduced run and the committed CSV at the same points
    (corner, vpc, f): pass, cascade and depth equal, held levels and margin within TOL_V. A point
    missing from the CSV, or a row with an error, is a difference."""
    def k(r):
        return (r["corner"], float(r["vpc_v"]), float(r["f_mhz"]))
    return compare_rows(new, {k(r): r for r in ref}, k, COMPARE, COMPARE_VOLTAGES, TOL_V, 1.0, "V", 4)


def compare_rows(new: list[dict], idx: dict, key, equal: tuple, numbers: tuple, tol: float,
                 scale: float, unit: str, digits: int) -> list[str]:
    """Differences of rerun rows from committed rows idx (by key(row)): the `equal` fields equal,
    the `numbers` within tol. A missing point, a failed run or an unreadable number is a
    difference. Numbers print times scale in unit with `digits` decimals."""
    out = []
    for r in new:
        if "error" in r:
            out.append(f"{key(r)}: run failed: {r['error']}")
            continue
        old = idx.get(key(r))
        if old is None:
            out.append(f"{key(r)}: not in the committed CSV")
            continue
        for c in equal:
            if str(r[c]) != str(old.get(c)):
                out.append(f"{key(r)}: {c} {r[c]} here, {old.get(c)} in the CSV")
        for c in numbers:
            try:
                a, b = float(r[c]), float(old[c])
            except (KeyError, TypeError, ValueError):
                out.append(f"{key(r)}: {c} unreadable ({r.get(c)!r} / {old.get(c)!r})")
                continue
            if not abs(a - b) <= tol:
                out.append(f"{key(r)}: {c} {a * scale:.{digits}f} {unit} here, {b * scale:.{digits}f} {unit} in the CSV")
    return out


def _fmax_extracted(args):
    """fmax_closure in a pool; a failed search becomes a row with its error."""
    rules, cells, corner = args
    try:
        fm, runs, log = fmax_closure(rules, cells, corner)
        return {"corner": corner.name, "fmax_mhz": fm, "runs": runs, "log": log}
    except (SimError, StudyError) as e:
        return {"corner": corner.name, "error": str(e), "log": []}


def common_levels(h0: float, h1: float, step: float) -> tuple[float, float]:
    """Level pair (shares of vdd) from a held envelope: the greatest held 0 rounded up and the
    least held 1 rounded down to `step`. Refuses a pair that does not separate."""
    lo = math.ceil(round(h0 / step, 6)) * step
    hi = math.floor(round(h1 / step, 6)) * step
    lo, hi = round(lo, 6), round(hi, 6)
    if not lo < hi:
        raise StudyError(f"levels: highest 0 {lo:g} vdd is not below lowest 1 {hi:g} vdd")
    return lo, hi


def held_envelope(rows: list[dict]) -> tuple[float, float]:
    """The greatest held 0 and the least held 1 over chain runs, each as a share of its run's
    vdd (the measured margin to the levels). Refuses no runs or a run with an error."""
    if not rows:
        raise StudyError("held envelope: no runs")
    for r in rows:
        if "error" in r:
            raise StudyError(f"held envelope: run at {r.get('corner')} {r.get('f_mhz')} MHz failed: {r['error']}")
    h0 = max(float(r["held0_max_v"]) / float(r["vdd_v"]) for r in rows)
    h1 = min(float(r["held1_min_v"]) / float(r["vdd_v"]) for r in rows)
    return h0, h1


def confirm(rules, workers=None) -> dict:
    """f_max, f_op and the level pair on build/extracted, with the runs behind them.

    The result is ok when every chain run cascades, every level run cascades and every latch run
    passes."""
    cells = extracted_cells()
    corners = spice.corners(rules)

    # f_max by level closure at each signed corner (Vpc = vdd), and f_op
    t0 = time.time()
    with mp.get_context("fork").Pool(len(SIGNED), initializer=_init, initargs=(str(RUNS / "confirm"),)) as p:
        res = p.map(_fmax_extracted, [(rules, cells, corners[c]) for c in SIGNED], chunksize=1)
    for r in res:
        if "error" in r:
            raise StudyError(f"f_max at {r['corner']}: {r['error']}")
    fmax = {r["corner"]: r["fmax_mhz"] for r in res}
    f_op = choose_f_op(fmax, rules["shmoo.margin"])
    print(f"confirm: f_max {fmax} MHz -> f_op {f_op:g} MHz ({time.time() - t0:.0f} s)")
    if not f_op > 0:
        raise StudyError("confirm: no f_op: a signed corner has no f_max on the ladder")

    # level pair from the chain's held envelope at f_op and margin x f_op, rounded outward
    fs = [f_op, round(rules["shmoo.margin"] * f_op, 6)]
    runs = pool_map([(rules, cells, Point(corners[c], corners[c].vdd, f), None, True) for c in SIGNED for f in fs],
                    workers, "confirm")
    for r in runs:
        r["bench"] = "chain"
    h0, h1 = held_envelope(runs)
    lo, hi = common_levels(h0, h1, rules["shmoo.level_step"])
    print(f"confirm: held envelope 0 <= {h0:.4f} vdd, 1 >= {h1:.4f} vdd -> levels {lo:g}/{hi:g} x vdd")

    # Widen the pair until the latch bench, driven at it, holds its values latch.margin_min_mv
    # inside it, for at most latch.closure_rounds rounds.
    from isophase.studies import latch
    for rnd in range(rules["latch.closure_rounds"] + 1):
        l0, l1 = float("-inf"), float("inf")
        for c in SIGNED:
            for v, text in (("p0", cells.p0), ("p1", cells.p1)):
                lr = latch.run(rules, corners[c], text, RUNS / "confirm" / "latch", f"isq_buf_{v}",
                               (lo * corners[c].vdd, hi * corners[c].vdd))
                m = rules["latch.margin_min_mv"] * 1e-3
                l0 = max(l0, (lr.held0_max + m) / corners[c].vdd)
                l1 = min(l1, (lr.held1_min - m) / corners[c].vdd)
        n0, n1 = common_levels(max(h0, l0), min(h1, l1), rules["shmoo.level_step"])
        print(f"confirm: latch bench at {lo:g}/{hi:g} x vdd holds 0 <= {l0:.4f} vdd, 1 >= {l1:.4f} vdd "
              f"(latch.margin_min_mv added)")
        if (n0, n1) == (lo, hi):
            break
        if rnd == rules["latch.closure_rounds"]:
            raise StudyError(f"confirm: levels not closed after {rnd} rounds of the latch bench "
                             f"(last {lo:g}/{hi:g}, asked {n0:g}/{n1:g} x vdd)")
        lo, hi = n0, n1
        print(f"confirm: levels widened to {lo:g}/{hi:g} x vdd")

    # level bench, stage 1 driven at the pair
    level_rows = pool_map([(rules, cells, Point(corners[c], corners[c].vdd, f, (lo * corners[c].vdd, hi * corners[c].vdd)),
                            (lo * corners[c].vdd, hi * corners[c].vdd), True) for c in SIGNED for f in fs],
                          workers, "confirm")
    for r in level_rows:
        r["bench"] = "levels"

    # Run the level bench again with a square clock of signoff logic's edge (shmoo.square_edge_ns).
    # It is compared only and decides nothing.
    sq = pool_map([(rules, cells, Point(corners[c], corners[c].vdd, f_op, (lo * corners[c].vdd, hi * corners[c].vdd),
                                        rules["shmoo.square_edge_ns"]), None, False) for c in SIGNED],
                  workers, "confirm")
    for r in sq:
        r["bench"] = "levels_square_clock"

    # latch bench at the pair, each variant and signed corner
    latch_rows = []
    for c in SIGNED:
        for v, text in (("p0", cells.p0), ("p1", cells.p1)):
            row = {"bench": "latch", "corner": c, "cells": f"isq_buf_{v}"}
            try:
                lr = latch.run(rules, corners[c], text, RUNS / "confirm" / "latch", f"isq_buf_{v}",
                               (lo * corners[c].vdd, hi * corners[c].vdd))
                row.update({"pass": int(lr.passed), "cascade": int(lr.passed),
                            "latch_margin_mv": round(lr.margin_v * 1e3, 1), "why": lr.worst})
            except (SimError, latch.LatchError) as e:
                row.update({"pass": 0, "cascade": 0, "error": str(e)})
            latch_rows.append(row)
    ok = all(str(r.get("cascade")) == "1" for r in runs + level_rows + latch_rows)

    # schematic against extracted: f_max by level closure and by the cascade alone, same sizing
    sch = schematic_cells(read_sizes(rules), fingers_of(rules, read_sizes(rules)))
    tasks = [(rules, cl, corners[c], kind) for cl in (sch, cells) for c in SIGNED for kind in ("closure", "cascade")]
    with mp.get_context("fork").Pool(min(len(tasks), workers or os.cpu_count() or 1), initializer=_init,
                                     initargs=(str(RUNS / "confirm"),)) as p:
        cmp_rows = p.map(_fmax_kind, tasks, chunksize=1)
    return {"fmax": fmax, "f_op": f_op, "levels": (lo, hi), "envelope": (h0, h1), "runs": runs,
            "level_runs": level_rows, "ok": ok, "fmax_log": {r["corner"]: r["log"] for r in res},
            "compare": cmp_rows, "square": sq, "latch": latch_rows}


def _fmax_kind(args):
    """f_max of a netlist at a corner by level closure or by the cascade alone (no levels)."""
    rules, cells, corner, kind = args
    row = {"bench": "fmax_" + kind, "cells": cells.source.split(" ")[0], "corner": corner.name}
    try:
        if kind == "closure":
            row["fmax_mhz"] = fmax_closure(rules, cells, corner)[0]
        else:
            row["fmax_mhz"] = fmax_on_ladder(
                lambda f: bool(run_point(rules, cells, Point(corner, corner.vdd, f), None, probes=False)["cascade"]),
                ladder(rules), rules["shmoo.search_steps"])[0]
    except (SimError, StudyError) as e:
        row["error"] = str(e)
    return row


def write_operating(path: Path, f_op: float, lo: float, hi: float) -> str:
    """Rule table text at path with f_op, provisional, low_max and high_min replaced.

    Each key must appear exactly once, and its line is replaced whole, comment included."""
    text = path.read_text()
    repl = {
        "f_op": f"f_op = {f_op:g}" + " " * max(1, 39 - len(f"f_op = {f_op:g}")) +
                "# from `python -m isophase.studies.shmoo confirm`: least f_max of the signed corners / shmoo.margin (reports/shmoo.md)",
        "provisional": "provisional = false                    # f_op and levels come from the shmoo study (reports/shmoo.md)",
        "low_max": f'low_max = "{lo:g} * vdd"' + " " * max(1, 39 - len(f'low_max = "{lo:g} * vdd"')) +
                   "# highest 0: `shmoo confirm`, greatest held 0 of the chain at f_op and margin x f_op, signed corners, rounded up to shmoo.level_step; the level bench resolves from it (reports/shmoo.md)",
        "high_min": f'high_min = "{hi:g} * vdd"' + " " * max(1, 39 - len(f'high_min = "{hi:g} * vdd"')) +
                    "# lowest 1: as above, least held 1 rounded down",
    }
    out = []
    count = {k: 0 for k in repl}
    for line in text.splitlines():
        key = line.split("=", 1)[0].strip()
        if key in repl and "=" in line:
            count[key] += 1
            line = repl[key]
        out.append(line)
    bad = [k for k, n in count.items() if n != 1]
    if bad:
        raise StudyError(f"{path}: keys {', '.join(bad)} not found exactly once")
    return "\n".join(out) + "\n"


REPORT_CONFIRM = ROOT / "reports" / "shmoo_confirm.csv"
# confirm run's first line: f_op, levels and sizes
_HEAD = re.compile(r"f_op ([0-9.eE+-]+) MHz, levels ([0-9.]+)/([0-9.]+) x vdd, sizes ([0-9.]+)/([0-9.]+)/([0-9.]+)/([0-9.]+)"
                   r" L ([0-9.]+)/([0-9.]+)/([0-9.]+)/([0-9.]+) C ([0-9.]+) um")


SIGNOFF_SPEC = ROOT / "build" / "signoff" / "isophase" / "spec"      # signoff's runs of the spec benches


def check_signoff(rules, ref: list[dict], spec: Path = SIGNOFF_SPEC) -> list[str]:
    """Signoff's runs of shmoo_fop and shmoo_fop15 against reports/shmoo.csv at the same points.

    Their post.log figures are a second simulation of the committed rows: pass and depth must be
    equal, held levels within TOL_V. A missing post.log is a difference, as signoff must have run
    first (`make signoff`)."""
    corners = spice.corners(rules)
    f_op = rules["operating.f_op"]
    out = []
    for bench, f in (("shmoo_fop", f_op), ("shmoo_fop15", round(rules["shmoo.margin"] * f_op, 6))):
        for c in SIGNED:
            p = spec / bench / c / "post.log"
            if not p.is_file():
                out.append(f"{p}: missing (run signoff first)")
                continue

            # figures of the post-script
            figures = {}
            for line in p.read_text(errors="replace").splitlines():
                m = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
                if m:
                    figures[m.group(1)] = m.group(2)

            # Compare with the committed row, cascade taken from it as the post-script has none.
            row = [r for r in ref if r["corner"] == c and abs(float(r["vpc_v"]) - corners[c].vdd) < 1e-9
                   and abs(float(r["f_mhz"]) - f) < 1e-9]
            if len(row) != 1:
                out.append(f"{bench} {c}: {len(row)} rows in the committed CSV at {f:g} MHz")
                continue
            out += [f"{bench} {c}: {d}" for d in compare(
                [dict(figures, corner=c, vpc_v=corners[c].vdd, f_mhz=f, cascade=row[0]["cascade"])], row)
                if "cascade" not in d]
    return out


def check_operating(rules, path: Path = REPORT_CONFIRM) -> list[str]:
    """The rule table's f_op, levels and sizes against the confirm run's header in the committed
    CSV: a rule table edited after the run, or a run not committed, is a difference."""
    if not path.is_file():
        return [f"{path}: missing"]
    first = path.read_text().splitlines()[:1]
    m = _HEAD.search(first[0]) if first else None
    if not m:
        return [f"{path}: first line does not name f_op, levels and sizes"]
    out = []
    f_op, lo, hi = float(m.group(1)), float(m.group(2)), float(m.group(3))
    if abs(f_op - rules["operating.f_op"]) > 1e-9:
        out.append(f"f_op {rules['operating.f_op']:g} MHz in the rule table, {f_op:g} in the confirm run")
    for key, v in (("low_max", lo), ("high_min", hi)):
        expr = rules[f"levels.{key}"]
        if "vdd" not in expr or abs(level(expr, 1.0) - v) > 1e-9 or abs(level(expr, 2.0) - 2 * v) > 1e-9:
            out.append(f"levels.{key} {expr!r} in the rule table, '{v:g} * vdd' in the confirm run")
    sz = read_sizes(rules)
    for k, g in zip(KEYS, m.groups()[3:]):
        if abs(sz[k] - float(g)) > 1e-9:
            out.append(f"sizes.isq_buf.{k} {sz[k]:g} um in the rule table, {g} um in the confirm run")
    if rules["operating.provisional"]:
        out.append("operating.provisional is still true")
    return out


# R_CH = 1 / (K ((V_GS - V_th) - V_DS)) of the thesis "Methods for Designing Digital Circuits with
# Low-Power, High-Speed Structures", section 3.1.3, equation 3.4

def k_vth(rules, corner: Corner, kind: str, w_um: float, ng: int, vs: float, vds: float = 0.01,
          folder: Path | None = None) -> tuple[float, float]:
    """K (A/V2) and V_th (V) of one kit device from a DC run: V_GS swept at V_DS = vds with the
    source at vs and the body at 0 (as the network device sits in the cell), V_th by linear
    extrapolation at the greatest g_m, K = g_m,max / V_DS."""
    model = rules[f"devices.{kind}"]
    l_um = rules["devices.l"]
    sgn = 1 if kind == "nmos" else -1
    text = (f"* k_vth: DC run of {model} w={w_um:g}u ng={ng}\n" + spice.header(corner) +
            f"vs s 0 {sgn * vs:g}\nvd d s {sgn * vds:g}\nvg g s 0\n"
            f"xm d g s 0 {model} w={w_um:g}u l={l_um:g}u ng={ng}\n"
            ".control\nsave i(vd) v(g) v(s)\n"
            f"dc vg 0 {sgn * 1.5:g} {sgn * 0.005:g}\n"
            "let id = abs(i(vd))\nlet vgs = abs(v(g) - v(s))\n"
            "set wr_singlescale\nset wr_vecnames\nwrdata dc.txt vgs id\nquit\n.endc\n.end\n")
    raw = spice.run(text, folder or (RUNS / "dc"), "dc.txt", ["vgs", "id"])
    vg, i = raw["vgs"], raw["id"]
    gm = [(i[k + 1] - i[k - 1]) / (vg[k + 1] - vg[k - 1]) for k in range(1, len(vg) - 1)]
    k = max(range(len(gm)), key=lambda j: gm[j]) + 1
    g = gm[k - 1]
    if not g > 0:
        raise StudyError(f"k_vth: no positive g_m for {model}")
    vth = vg[k] - i[k] / g - vds / 2
    return g / vds, vth


def r_formula(K: float, vth: float, vgs: float, vds: float) -> float:
    """R_CH (ohm) by the thesis's formula; refuses a device out of triode."""
    ov = (vgs - vth) - vds
    if not ov > 0:
        raise StudyError(f"R_CH formula: (V_GS - V_th) - V_DS = {ov:.3f} V, not in triode")
    return 1.0 / (K * ov)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(
        prog="python -m isophase.studies.shmoo", formatter_class=argparse.RawDescriptionHelpFormatter,
        description="Shmoo and sizing study of the single self-bias QSECRL buffer.",
        epilog="grid      the Vpc x f x corner grid on build/extracted\n"
               "search    sizing search, each sizing drawn and extracted; f_max per signed corner\n"
               "confirm   f_max, f_op, levels and R_CH on build/extracted; f_op and levels into the rule table when all pass\n"
               "check     the reduced grid against reports/shmoo.csv and signoff's chain runs (CI)")
    ap.add_argument("what", choices=["grid", "search", "confirm", "check"], help="the study step, below")
    ap.add_argument("--reduced", action="store_true", help="grid: the reduced points of the CI check")
    ap.add_argument("--workers", type=int, default=None, help="worker processes (default: the cores)")
    ap.add_argument("--out", default=None, help="grid, search, confirm: the CSV to write (default: under build/studies/shmoo)")
    ap.add_argument("--resume", default=None, help="search: an earlier search CSV, not evaluated again")
    args = ap.parse_args(argv)
    rules = load()
    try:
        # grid
        if args.what == "grid":
            rows = grid(rules, grid_points(rules, args.reduced), extracted_cells(), args.workers)
            out = Path(args.out) if args.out else (RUNS / "grid.csv")
            write_csv(rows, out, [f"shmoo grid, {len(rows)} runs on build/extracted (python -m isophase.studies.shmoo grid)"])
            print(f"shmoo: wrote {out}")
            bad = [r for r in rows if "error" in r]
            for r in bad:
                print(f"shmoo: ERROR {r['corner']} {r['vpc_v']} V {r['f_mhz']} MHz: {r['error']}")
            return 1 if bad else 0

        # sizing search
        if args.what == "search":
            rows = search(rules, args.workers, resume=read_csv(Path(args.resume)) if args.resume else None)
            out = Path(args.out) if args.out else (RUNS / "search.csv")
            write_csv(rows, out, ["shmoo sizing search (python -m isophase.studies.shmoo search)"])
            print(f"shmoo: wrote {out}")
            return 0

        # confirm
        if args.what == "confirm":
            res = confirm(rules, args.workers)
            rows = [dict(r, fmax_probe=1) for c in res["fmax_log"].values() for r in c]
            for r in rows:
                r["bench"] = "probe_" + r["bench"]
            rows += res["runs"] + res["level_runs"] + res["latch"] + res["square"] + res["compare"]
            out = Path(args.out) if args.out else (RUNS / "confirm.csv")
            lo, hi = res["levels"]
            sz = read_sizes(rules)
            write_csv(rows, out, [f"shmoo confirm on build/extracted: f_max {res['fmax']} MHz, "
                                  f"f_op {res['f_op']:g} MHz, levels {lo:g}/{hi:g} x vdd, sizes "
                                  + tag(sz) + " um, "
                                  f"held envelope {res['envelope'][0]:.4f}/{res['envelope'][1]:.4f} x vdd"])
            print(f"shmoo: wrote {out}")
            bad = [r for r in res["runs"] + res["level_runs"] + res["latch"] if str(r.get("cascade")) != "1"]
            for r in bad:
                print(f"shmoo: {r['bench']} run FAILS at {r['corner']} {r.get('f_mhz')} MHz: {r.get('why') or r.get('error')}")
            if bad:
                print("shmoo: f_op and levels are not written into the rule table")
                return 1

            # operating point into the rule table
            from isophase.gds import write_atomic
            from isophase.rules import DEFAULT
            write_atomic(DEFAULT, write_operating(DEFAULT, res["f_op"], lo, hi))
            load()                  # check that the written table still loads
            print(f"shmoo: wrote f_op and levels into {DEFAULT.relative_to(ROOT)}; run python -m isophase.config")
            return 0

        # CI check
        if args.what == "check":
            rows = grid(rules, grid_points(rules, True), extracted_cells(), args.workers)
            ref = read_csv(REPORT_CSV)
            diffs = compare(rows, ref) + check_operating(rules) + check_signoff(rules, ref)
            for r in rows:
                print(f"shmoo check: {r.get('corner')} Vpc {r.get('vpc_v')} V f {r.get('f_mhz')} MHz: "
                      f"pass {r.get('pass')}, depth {r.get('depth')}, held 1 >= {r.get('held1_min_v')} V, "
                      f"held 0 <= {r.get('held0_max_v')} V" + (f", ERROR {r['error']}" if 'error' in r else ""))
            for d in diffs:
                print(f"shmoo check: DIFFERS {d}")
            print("shmoo check: " + ("FAIL: reports/shmoo.csv is stale, the cell changed, or signoff's runs differ" if diffs
                                     else "equal to reports/shmoo.csv at the reduced points, and signoff's chain runs equal to it"))
            return 1 if diffs else 0
    except (StudyError, SimError) as e:
        print(f"shmoo: ERROR: {e}", file=sys.stderr)
        return 1
    return 2


if __name__ == "__main__":
    sys.exit(main())
