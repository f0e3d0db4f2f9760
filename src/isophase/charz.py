"""Liberty characteriser."""
from __future__ import annotations

import argparse
import itertools
import math
import multiprocessing as mp
import os
import re
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from isophase.rules import ROOT, level, load
from isophase.studies import spice
from isophase.studies.spice import Corner, SimError

RUNS = ROOT / "build" / "studies" / "charz"
EXTRACTED = ROOT / "build" / "extracted"
SIGNOFF_CONFIG = ROOT / "signoff" / "isophase.toml"
# Use the options of signoff's own cell runs (its FINE set), so that both integrate alike
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
POINTS = 20                        # output points over the watched window (tmax = window / POINTS)


class CharzError(Exception):
    """A figure that cannot be had: a failed run, a threshold never crossed, an undecided bisection."""


# Waveform measurement

def crossings(t: list[float], v: list[float], level_v: float, rising: bool) -> list[float]:
    """Times at which v crosses level_v in the given sense, linear between samples.

    A rising crossing goes from below to at-or-above, a falling one from above to at-or-below."""
    out = []
    s = 1.0 if rising else -1.0
    for i in range(len(t) - 1):
        a, b = (v[i] - level_v) * s, (v[i + 1] - level_v) * s
        if a < 0 <= b:
            out.append(t[i] + (t[i + 1] - t[i]) * a / (a - b))
    return out


def delay(t, v, t_event: float, level_v: float, rising: bool) -> float:
    """Time from t_event to the first crossing of level_v after it; no crossing is an error."""
    c = [x for x in crossings(t, v, level_v, rising) if x >= t_event - 1e-15]
    if not c:
        raise CharzError(f"output never crosses {level_v:.4g} V {'rising' if rising else 'falling'} "
                         f"after {t_event:.4e} s")
    return c[0] - t_event


def transition(t, v, lo_v: float, hi_v: float, rising: bool, after: float = 0.0) -> float:
    """20-80% (or any lo/hi pair) time of the first full edge in the given sense after `after`."""
    a, b = (lo_v, hi_v) if rising else (hi_v, lo_v)
    ca = [x for x in crossings(t, v, a, rising) if x >= after]
    if not ca:
        raise CharzError(f"output never crosses {a:.4g} V {'rising' if rising else 'falling'}")
    cb = [x for x in crossings(t, v, b, rising) if x >= ca[0]]
    if not cb:
        raise CharzError(f"output never crosses {b:.4g} V {'rising' if rising else 'falling'}")
    return cb[0] - ca[0]


def charge(t: list[float], i: list[float], t0: float, t1: float) -> float:
    """Charge (C) a source delivers from t0 to t1, by the trapezoid rule.

    The current at the last sample is taken as the standing current and subtracted throughout."""
    stand = i[-1]
    q = 0.0
    for k in range(len(t) - 1):
        a, b = max(t[k], t0), min(t[k + 1], t1)
        if b <= a:
            continue
        fa = _lin(t[k], t[k + 1], i[k], i[k + 1], a) - stand
        fb = _lin(t[k], t[k + 1], i[k], i[k + 1], b) - stand
        q += (fa + fb) / 2 * (b - a)
    return q


def _lin(ta, tb, ya, yb, x):
    return ya if tb == ta else ya + (yb - ya) * (x - ta) / (tb - ta)


def bisect(works, lo: float, hi: float, steps: int, tol: float) -> tuple[float, int]:
    """Least x in [lo, hi] at which works(x) holds: (x on the working side, runs).

    One boundary is assumed, so works(hi) must hold and works(lo) must fail. The probes are limited
    by count, and a bracket still wider than tol after `steps` probes is an error."""
    runs = 2
    if not works(hi):
        raise CharzError(f"bisection: fails even at the upper end {hi:.4g}")
    if works(lo):
        raise CharzError(f"bisection: works already at the lower end {lo:.4g} (no boundary inside)")
    n = 0
    while hi - lo > tol:
        if n >= steps:
            raise CharzError(f"bisection undecided after {steps} probes: between {lo:.4g} and {hi:.4g}")
        mid = (lo + hi) / 2
        n += 1
        runs += 1
        if works(mid):
            hi = mid
        else:
            lo = mid
    return hi, runs


# Input edge

def waveform(config: Path = SIGNOFF_CONFIG) -> tuple[list[float], list[float]]:
    """[models] waveform of the sign-off configuration: (times, shares), rising from 0 to 1."""
    if not config.is_file():
        raise CharzError(f"{config}: missing")
    try:
        pts = tomllib.loads(config.read_text())["models"]["waveform"]
    except (KeyError, tomllib.TOMLDecodeError) as e:
        raise CharzError(f"{config}: no [models] waveform ({e})") from None
    t = [float(p[0]) for p in pts]
    s = [float(p[1]) for p in pts]
    if s[0] != 0 or s[-1] != 1 or any(b <= a for a, b in zip(t, t[1:])):
        raise CharzError(f"{config}: [models] waveform must rise from share 0 to 1 in time order")
    return t, s


def _interp(x, xs, ys):
    for k in range(len(xs) - 1):
        if xs[k] <= x <= xs[k + 1]:
            return _lin(xs[k], xs[k + 1], ys[k], ys[k + 1], x)
    raise CharzError(f"{x} outside {xs[0]}..{xs[-1]}")


def edge(wave, slew: float, lower: float = 0.2, upper: float = 0.8) -> tuple[list[float], list[float]]:
    """(times relative to the 50% point, shares) of a rising edge whose lower-upper time is slew.

    Every input edge of a run has this shape, so that its 20-80% time is the slew and its 50% point
    the event time."""
    t, s = wave
    tl, tm, tu = (_interp(m, s, t) for m in (lower, 0.5, upper))
    k = slew / (tu - tl)
    return [(x - tm) * k for x in t], list(s)


def ramp(wave, slew: float) -> float:
    times, _ = edge(wave, slew)
    return times[-1] - times[0]


def slew_of_period(wave, half_period: float) -> float:
    """20-80% time of an edge of the waveform's shape lasting half_period."""
    t, s = wave
    return (_interp(0.8, s, t) - _interp(0.2, s, t)) / (t[-1] - t[0]) * half_period


# Cell descriptions

# Liberty function of each base cell over its data pins: data_in of a latch, next_state of an ff,
# where IQ is the stored state
FUNCTIONS = {"isq_buf": "A",
             "isq_srff": "!RST & (S | (!R & IQ))"}
OUTPUTS = ("Q", "QB")                  # the output pair, functions IQ and IQN
CLOCKS = ("PHI", "PHIB")               # the power-clock pair, the input stage's first
SUFFIX = re.compile(r"_p[01]$")
DPANTENNA = re.compile(r"^[^*\n].*\bdpantenna\b", re.M | re.I)


@dataclass(frozen=True)
class Description:
    """What the characteriser drives and reads in a cell.

    A latch has one stage, open while PHI is high. An ff has a master stage on PHI and an output
    stage on PHIB, so it stores as PHI falls. A data vector holds one value for each true data pin,
    in port order, and a path vector adds PHI."""
    cell: str
    kind: str                          # latch or ff
    function: str                      # Liberty data_in or next_state
    data: tuple[str, ...]              # true pin of each data pair
    pair: dict                         # complement of each true input pin
    full_swing: frozenset              # pins driven 0..vdd, the other data pins at the levels
    clock: str = CLOCKS[0]

    @property
    def inputs(self) -> tuple[str, ...]:
        return self.data + (self.clock,)


def describe(rules, cell: str, ports: list[str]) -> Description:
    """A cell's description from its ports, the rule table and FUNCTIONS.

    The kind comes from [phases.BASE]: outputs on the phase of the inputs make a latch, outputs
    on the other phase an ff. A port that can't be placed is an error that names it."""
    base = SUFFIX.sub("", cell)
    if base not in FUNCTIONS:
        raise CharzError(f"{cell}: no function of {base} in the characteriser (charz.FUNCTIONS)")
    use, full = rules["pins.use"], set(rules["pins.full_swing"])
    phases = rules.t.get("phases", {}).get(base)
    if not isinstance(phases, dict):
        raise CharzError(f"{cell}: no [phases.{base}] in the rule table")

    # Fixed pins
    for pin in OUTPUTS + CLOCKS + ("VDD", "VSS"):
        if pin not in ports:
            raise CharzError(f"{cell}: ports {' '.join(ports)}: no {pin}")

    # Data pairs
    data, pair = [], {CLOCKS[0]: CLOCKS[1]}
    complements = {p + "B" for p in ports if p + "B" in ports}
    for p in ports:
        if p in OUTPUTS + CLOCKS + ("VDD", "VSS") or p in complements:
            continue
        if use.get(p) != ["INPUT", "SIGNAL"]:
            raise CharzError(f"{cell}: port {p}: not an input signal in the rule table's pins.use")
        if p + "B" not in ports:
            raise CharzError(f"{cell}: port {p}: no complement {p}B among the ports")
        if (p in full) != (p + "B" in full):
            raise CharzError(f"{cell}: port {p}: only one of {p} and {p}B in pins.full_swing")
        if phases.get(p) != CLOCKS[0] or phases.get(p + "B") != CLOCKS[0]:
            got = "/".join(str(phases.get(x, "none")) for x in (p, p + "B"))
            raise CharzError(f"{cell}: port {p}: phases {got} in [phases.{base}], not the input stage's "
                             f"{CLOCKS[0]}")
        data.append(p)
        pair[p] = p + "B"
    if not data:
        raise CharzError(f"{cell}: ports {' '.join(ports)}: no data pair")

    # Kind from the output phase
    out = {phases.get(p) for p in OUTPUTS}
    if len(out) != 1 or not out <= set(CLOCKS):
        raise CharzError(f"{cell}: outputs driven by {sorted(map(str, out))} in [phases.{base}]")
    kind = "latch" if out == {CLOCKS[0]} else "ff"

    # Function over the data pins
    function = FUNCTIONS[base]
    names = set(re.findall(r"[A-Za-z_]\w*", function))
    if not re.fullmatch(r"[\w\s!&|()]*", function) or not names <= set(data) | {"IQ"} \
            or (kind == "latch" and "IQ" in names):
        raise CharzError(f"{cell}: function {function!r} is not one of its data pins under ! & | ( )")
    unused = [p for p in data if p not in names]
    if unused:
        raise CharzError(f"{cell}: port {unused[0]}: not in the function {function!r}")
    return Description(cell, kind, function, tuple(data), pair, frozenset(full))


def evaluate(d: Description, values: tuple, iq: int) -> int:
    """The function at a data vector and stored state."""
    env = dict(zip(d.data, values), IQ=iq)
    return eval(d.function.replace("!", "~"), {"__builtins__": {}}, env) & 1


def vectors(d: Description) -> list[tuple]:
    return list(itertools.product((0, 1), repeat=len(d.data)))


def setter(d: Description, iq: int, near: tuple) -> tuple:
    """The data vector nearest `near` that stores iq whatever the state."""
    found = [v for v in vectors(d) if evaluate(d, v, 0) == evaluate(d, v, 1) == iq]
    if not found:
        raise CharzError(f"{d.cell}: no data vector stores {iq} whatever the state")
    return min(found, key=lambda v: sum(a != b for a, b in zip(v, near)))


def walk(d: Description, iq: int, v: tuple, phi: int) -> list[tuple]:
    """Path vectors to the state with Q = iq, data v and PHI = phi, each held a step.

    It is the shortest walk from the operating point of a vector that stores iq whatever the
    state, as signoff's checks walk to a state. Walk it, because a held node's history moves the
    delay. The same change differs by 45% from such an operating point and after a step of PHI
    high (the buffer's PHI -> Q fall at tt, 47 ns slew, 20 fF, 249 ns and 136 ns in scratch runs
    of this bench, not kept). An ff's master evaluates the data for a step before PHI falls."""
    if d.kind == "latch" and phi:
        if evaluate(d, v, iq) != iq:
            raise CharzError(f"{d.cell}: an open latch can't hold {iq} at data {v}")
        return [v + (1,)]
    s = setter(d, iq, v)
    path = [s + (1,), s + (0,), v + (0,)] + ([v + (1,)] if phi else [])
    return [p for k, p in enumerate(path) if k == 0 or p != path[k - 1]]


def arc_list(d: Description) -> list[tuple[str, int]]:
    """(related pin, new Q) of each delay arc: the clock's, and a latch's data pins'."""
    out = [(d.clock, 1), (d.clock, 0)]
    if d.kind == "latch":
        out += [(p, q) for p in d.data for q in (1, 0)]
    return out


def sides(d: Description, related: str, q_new: int) -> list[tuple[tuple, tuple]]:
    """(data before, data after) of each side state in which an event on `related` moves Q to q_new."""
    out, iq = [], 1 - q_new
    for v in vectors(d):
        if related == d.clock:
            if evaluate(d, v, iq) == q_new:
                out.append((v, v))
            continue
        k = d.data.index(related)
        after = v[:k] + (1 - v[k],) + v[k + 1:]
        if evaluate(d, v, iq) == iq and evaluate(d, after, iq) == q_new:
            out.append((v, after))
    if not out:
        raise CharzError(f"{d.cell}: no side state moves Q to {q_new} from {related}")
    return out


def arc_path(d: Description, related: str, q_new: int, side: tuple) -> list[tuple]:
    """The walk to the state before an arc's event.

    A latch's clock arc starts with PHI low, where it holds, and an ff's with PHI high, where its
    master has evaluated the data."""
    phi = 0 if related == d.clock and d.kind == "latch" else 1
    return walk(d, 1 - q_new, side[0], phi)


def arc_trial(d: Description, related: str, q_new: int, side: tuple, slew: float, load: float) -> "Trial":
    """The run of one arc: the walk, then `related` moves at `slew`."""
    return Trial(arc_path(d, related, q_new, side), [(related, 0.0, slew)], load)


def constraint_state(d: Description, pin: str, d_new: int) -> tuple[int, tuple, tuple]:
    """(Q, data before, data after) in which `pin` moving to d_new changes what is stored.

    A state where the old value keeps Q is taken first, so that a hold is judged on a Q that
    stands; else one where the new value keeps it."""
    k = d.data.index(pin)
    found = []
    for v in vectors(d):
        if v[k] == d_new:
            continue
        after = v[:k] + (d_new,) + v[k + 1:]
        for iq in ((evaluate(d, v, 0),) if d.kind == "latch" else (0, 1)):
            if evaluate(d, v, iq) != evaluate(d, after, iq):
                found.append((evaluate(d, v, iq) != iq, iq, v, after))
    if not found:
        raise CharzError(f"{d.cell}: {pin} never changes what is stored")
    _, iq, before, after = min(found, key=lambda x: x[0])
    return iq, before, after


def cap_events(d: Description) -> list[tuple[str, list[tuple]]]:
    """(pin, path) of each capacitance run: the pin moves once at the quick slew after the path.

    Each data pin moves both ways with PHI high, and an ff's with PHI low too. PHI takes both of
    its arcs' edges and the other edge."""
    out = []
    for phi in ((1,) if d.kind == "latch" else (1, 0)):
        for p in d.data:
            for x in (1, 0):
                iq, before, _ = constraint_state(d, p, x)
                out.append((p, walk(d, iq, before, phi)))
    for q in (1, 0):
        out.append((d.clock, arc_path(d, d.clock, q, sides(d, d.clock, q)[0])))
    zero = vectors(d)[0]
    if d.kind == "latch":
        out.append((d.clock, walk(d, evaluate(d, zero, 0), zero, 1)))
    else:
        out.append((d.clock, walk(d, 0, zero, 0)))
    return out


def leak_states(d: Description) -> list[tuple[str, list[tuple]]]:
    """(when, path) of the three leakage states: PHI high storing 1 and 0, PHI low storing 1.

    An ff's states name Q too, since its inputs alone don't give the state."""
    def first(q):
        return next(v for v in vectors(d) if evaluate(d, v, 0) == evaluate(d, v, 1) == q)
    out = []
    for phi, q in ((1, 1), (1, 0), (0, 1)):
        v = first(q)
        terms = [("" if phi else "!") + d.clock] + [("" if x else "!") + p for p, x in zip(d.data, v)]
        if d.kind == "ff":
            terms.append(("" if q else "!") + OUTPUTS[0])
        out.append((" & ".join(terms), walk(d, q, v, phi)))
    return out


# Simulation runs

@dataclass
class Bench:
    """One cell at one corner: what every run shares."""
    cell: str
    corner: Corner
    netlist: str                 # the extracted subcircuit text
    ports: list[str]
    lo: float                    # highest 0 (V), inputs and outputs
    hi: float                    # lowest 1 (V)
    wave: tuple
    step: float                  # s
    quick: float                 # slew of the edges that only lead up to an event (s)
    rig_load: float              # signoff's cell rig load (rule table latch.load_ff): abstol and quick edges
    description: Description | None = None

    def rails(self, pin: str) -> tuple[float, float]:
        """Swing of a pin: the levels for the data pairs, 0..vdd for full-swing pairs and the power clocks."""
        if pin in CLOCKS or pin in self.description.full_swing:
            return 0.0, self.corner.vdd
        return self.lo, self.hi


@dataclass
class Trial:
    """Path vectors (data, PHI), then the events of one run.

    The run starts from the operating point at the first vector and holds each vector for a step.
    Events (pin, time after the first event's 50% point, slew) start at the end of the last step
    plus a ramp, and the run ends a step after the last event's ramp."""
    path: list[tuple[int, ...]]
    events: list[tuple[str, float, float]]
    load: float                          # F, on Q and on QB
    tail: float | None = None            # s after the last event's ramp (default: a step)


def _sources(b: Bench, tr: Trial) -> tuple[dict, float, float]:
    """{pin: PWL text}, first event time, end time."""
    # Edges of the path, then of the events
    st = b.step
    inputs = b.description.inputs
    edges = {pin: [] for pin in inputs}  # (50% time, slew)
    for k in range(1, len(tr.path)):
        for j, pin in enumerate(inputs):
            if tr.path[k][j] != tr.path[k - 1][j]:
                edges[pin].append((k * st, b.quick))
    r = max([ramp(b.wave, s) for _, _, s in tr.events] or [0.0])
    t_ev = watch_of(b, tr) + r
    for pin, dt, s in tr.events:
        edges[pin].append((t_ev + dt, s))
    last = max([t_ev + dt for _, dt, _ in tr.events] or [t_ev])
    end = last + r + (b.step if tr.tail is None else tr.tail)

    # PWL of each pin and its complement
    start = dict(zip(inputs, tr.path[0]))
    out = {}
    for pin in inputs:
        shapes = []
        lvl = start[pin]
        for t0, s in sorted(edges[pin]):
            rising = (lvl + len(shapes)) % 2 == 0
            times, shares = edge(b.wave, s)
            shapes.append(([x + t0 for x in times], shares if rising else [-x for x in shares]))
        pts = sorted({0.0, end * 1.001, *(x for ts, _ in shapes for x in ts)})
        for name, inv in ((pin, False), (b.description.pair[pin], True)):
            lo, hi = b.rails(name)
            vals = []
            for x in pts:
                sh = lvl + sum(_shape_at(ts, ss, x) for ts, ss in shapes)
                sh = min(1.0, max(0.0, sh))
                if inv:
                    sh = 1.0 - sh
                vals.append(lo + (hi - lo) * sh)
            out[name] = " ".join(f"{x:.12g} {v:.9g}" for x, v in zip(pts, vals))
    return out, t_ev, end


def _shape_at(ts, ss, x):
    if x <= ts[0]:
        return ss[0]
    if x >= ts[-1]:
        return ss[-1]
    return _interp(x, ts, ss)


def vectors_of(d: Description) -> list[str]:
    """The saved vectors of a run: outputs, true inputs, then every source's current."""
    names = [f"v({p.lower()})" for p in OUTPUTS + d.inputs]
    names += [f"i(v{x.lower()})" for p in d.inputs for x in (p, d.pair[p])]
    return names + ["i(vvdd)", "i(vvss)"]


def header(b: Bench) -> str:
    """Model lines of a run, with the kit's diode models for a cell that holds a dpantenna."""
    text = spice.header(b.corner).rstrip()
    if DPANTENNA.search(b.netlist):
        from isophase.studies.seqform import diodes_lib
        text += f"\n.include {diodes_lib()}"
    return text


def watch_of(b: Bench, tr: Trial) -> float:
    """Start of the watched window: the end of the path's last step.

    A path of its start vector alone starts at 2% of a step, as signoff's rig does when it runs
    from that vector's operating point."""
    return len(tr.path) * b.step if len(tr.path) > 1 else 0.02 * b.step


def deck(b: Bench, tr: Trial) -> tuple[str, float, float]:
    src, t_ev, end = _sources(b, tr)
    watch = watch_of(b, tr)
    longest = (end - watch) / POINTS
    amps = b.rig_load * b.corner.vdd / b.step       # signoff's abstol rule, at its rig's load
    inst = "xdut " + " ".join(p.lower() for p in b.ports) + f" {b.cell}"

    # Circuit and sources
    lines = [f"* charz {b.cell} {b.corner.name}", header(b), b.netlist.strip(), inst,
             f"vvdd vdd 0 {b.corner.vdd:g}", "vvss vss 0 0"]
    for pin in b.description.inputs:
        for name in (pin, b.description.pair[pin]):
            lines.append(f"v{name.lower()} {name.lower()} 0 pwl({src[name]})")

    # Loads and analysis
    lines += [f"cq q 0 {tr.load:.6g}", f"cqb qb 0 {tr.load:.6g}",
              f".option noinit {OPTIONS} abstol={amps / 1000:.3g}",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {longest / 10:.6g} {end:.12g} {max(0.0, watch - longest):.12g} {longest:.6g}",
              "wrdata run.txt " + " ".join(vectors_of(b.description)), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", t_ev, end


_folder: Path | None = None


def _init(base: str):
    """Give each pool worker a run folder of its own."""
    global _folder
    ident = mp.current_process()._identity
    _folder = Path(base) / f"w{ident[0] if ident else 0}"


def simulate(b: Bench, tr: Trial, folder: Path | None = None) -> tuple[dict, float]:
    """One run: (columns, first event time)."""
    text, t_ev, end = deck(b, tr)
    cols = spice.run(text, folder or _folder or RUNS / "w0", "run.txt", ["time"] + vectors_of(b.description))
    if cols["time"][-1] < end * 0.9999:
        raise CharzError(f"{b.cell} {b.corner.name}: run ended at {cols['time'][-1]:.4e} s of {end:.4e} s")
    return cols, t_ev


# Reading a run

def edge_figures(b: Bench, cols: dict, t_ev: float, out: str, rising: bool) -> tuple[float, float]:
    """(delay, transition) of output `out` after the event at t_ev, over the watched window.

    The delay runs from the related pin's 50% point (t_ev) to the output's 50% crossing, the
    transition is 20-80%. Each is taken against two swings, 0..vdd and the output's own swing
    (its values at the window's start and end), at the first and the last crossing in the edge's
    sense. The figure is the middle of the least and the greatest of these values, because
    signoff's arcs check accepts any value between them."""
    t, v = cols["time"], cols[f"v({out})"]
    v0, v1 = v[0], v[-1]
    if (v1 > v0) != rising or abs(v1 - v0) < 0.05 * b.corner.vdd:
        raise CharzError(f"{b.cell} {b.corner.name}: {out.upper()} does not "
                         f"{'rise' if rising else 'fall'} ({v0:.3f} V -> {v1:.3f} V)")
    delays, slews = [], []
    for lo, hi in ((0.0, b.corner.vdd), (min(v0, v1), max(v0, v1))):
        mid = crossings(t, v, (lo + hi) / 2, rising)
        delays += [x - t_ev for x in mid[:1] + mid[-1:]]
        low = crossings(t, v, lo + 0.2 * (hi - lo), rising)
        high = crossings(t, v, lo + 0.8 * (hi - lo), rising)
        if low and high:
            slews += [abs(high[k] - low[k]) for k in (0, -1)]
    if not delays or not slews:
        raise CharzError(f"{b.cell} {b.corner.name}: {out.upper()} crosses no threshold after the event")
    return (min(delays) + max(delays)) / 2, (min(slews) + max(slews)) / 2


def supply_energy(b: Bench, cols: dict, t0: float) -> float:
    """Energy (J) the VDD/VSS pg_pins deliver from t0 to the end, less their standing current.

    This is internal power as Liberty defines it. The energy drawn from PHI and PHIB belongs to
    the energy study, not to Liberty. VSS is at 0 V, so vdd times the VDD charge is the energy."""
    t = cols["time"]
    # Negate i(vvdd), since ngspice gives the current into the source's + node
    return b.corner.vdd * charge(t, [-x for x in cols["i(vvdd)"]], t0, t[-1])


def works(b: Bench, cols: dict, q_final: int, stand: bool) -> bool:
    """True where the run stored the value as signoff reads one.

    Q and QB must end within 30% of the level swing of the right level. Where the output should
    stand, it must never move half the swing away (a glitch)."""
    t = cols["time"]
    sw = b.hi - b.lo
    ok = True
    for out, val in (("q", q_final), ("qb", 1 - q_final)):
        v = cols[f"v({out})"]
        away = [(b.hi - x) / sw if val else (x - b.lo) / sw for x in v]
        ok &= away[-1] < 0.3
        if stand:
            ok &= max(away) < 0.5
    return ok


# Tasks of a cell and corner

def _delay_task(args):
    """Delays, transitions and supply energy of one event at one slew and load.

    args: bench, related pin, new Q, slew, load and optionally the side state (data before,
    data after), by default the first of sides()."""
    b, related, q_new, slew, load_f = args[:5]
    t0 = time.time()
    side = args[5] if len(args) > 5 else None
    try:
        side = side or sides(b.description, related, q_new)[0]
        cols, t_ev = simulate(b, arc_trial(b.description, related, q_new, side, slew, load_f))

        # Both outputs, then the energy from the edge's start
        q_rise = bool(q_new)
        dq, sq = edge_figures(b, cols, t_ev, "q", q_rise)
        dqb, sqb = edge_figures(b, cols, t_ev, "qb", not q_rise)
        r = ramp(b.wave, slew)
        e = supply_energy(b, cols, t_ev - r)
        return {"ok": True, "dq": dq, "sq": sq, "dqb": dqb, "sqb": sqb, "e": e, "s": time.time() - t0}
    except (CharzError, SimError) as err:
        state = " ".join(f"{p}={x}" for p, x in zip(b.description.data, side[0])) if side else ""
        return {"ok": False, "error": f"{related} arc, Q -> {q_new} from {state}, slew {slew * 1e9:.4g} ns, "
                                      f"load {load_f * 1e15:.4g} fF: {err}"}


def _constraint_task(args):
    """Setup or hold of a data pin (rising when d_new = 1) against PHI falling, by bisection.

    Setup is the least data-to-clock time and hold the least clock-to-data time at which the cell
    still stores the right value. The state is constraint_state's, and where the stored value
    keeps Q, Q must also stand."""
    b, kind, pin, d_new, steps, tol, load_f = args
    t0 = time.time()
    d = b.description

    def probe(gap):
        if kind == "setup":       # the pin moves, PHI falls `gap` later: the new value must be stored
            ev = [(pin, 0.0, b.quick), (d.clock, gap, b.quick)]
            q = q_after
        else:                     # PHI falls, the pin moves `gap` later: the old value must be stored
            ev = [(d.clock, 0.0, b.quick), (pin, gap, b.quick)]
            q = q_before
        return works(b, simulate(b, Trial(path, ev, load_f))[0], q, q == iq)

    try:
        iq, before, after = constraint_state(d, pin, d_new)
        path = walk(d, iq, before, 1)
        q_before, q_after = evaluate(d, before, iq), evaluate(d, after, iq)
        lo, hi = (-b.step / 2, b.step) if kind == "setup" else (-b.step, b.step)
        x, runs = bisect(probe, lo, hi, steps, tol)
        return {"ok": True, "value": x, "runs": runs, "s": time.time() - t0}
    except (CharzError, SimError) as err:
        return {"ok": False, "error": f"{kind} of {pin} {'rising' if d_new else 'falling'}: {err}"}


def _pulse_task(args):
    """Least PHI high pulse after which a latch holds a new value (Q held 0, data storing 1)."""
    b, steps, tol, load_f = args
    t0 = time.time()
    d = b.description

    def probe(w):
        ev = [(d.clock, 0.0, b.quick), (d.clock, w, b.quick)]
        return works(b, simulate(b, Trial(path, ev, load_f))[0], 1, False)

    try:
        path = walk(d, 0, sides(d, d.clock, 1)[0][0], 0)
        x, runs = bisect(probe, ramp(b.wave, b.quick), b.step, steps, tol)
        return {"ok": True, "value": x, "runs": runs, "s": time.time() - t0}
    except (CharzError, SimError) as err:
        return {"ok": False, "error": f"{d.clock} pulse width: {err}"}


def _cap_task(args):
    """Charge over swing of each input's source in one event at the quick slew.

    The pin and its pair move together, each over its swing (Bench.rails)."""
    b, pin, path, load_f = args
    t0 = time.time()
    try:
        cols, t_ev = simulate(b, Trial(path, [(pin, 0.0, b.quick)], load_f))
        r = ramp(b.wave, b.quick)
        out = {}
        for p in (pin, b.description.pair[pin]):
            lo, hi = b.rails(p)
            q = charge(cols["time"], [-x for x in cols[f"i(v{p.lower()})"]], t_ev - r, cols["time"][-1])
            out[p] = abs(q) / (hi - lo)
        return {"ok": True, "cap": out, "s": time.time() - t0}
    except (CharzError, SimError) as err:
        return {"ok": False, "error": f"capacitance of {pin}: {err}"}


def _leak_task(args):
    """Leakage (W) from the VDD/VSS pg_pins in one state.

    A run walks to the state, then a DC operating point starts from the run's node voltages
    (.nodeset) at gmin = charz.leakage_gmin."""
    b, when, path, gmin = args
    t0 = time.time()
    folder = _folder or RUNS / "w0"
    try:
        # Walk to the state, no event
        text, _, end = deck(b, Trial(path, [], b.rig_load, tail=b.step))
        text = text.replace("wrdata run.txt", "wrnodev nodes.txt\nwrdata run.txt")
        spice.run(text, folder, "run.txt", ["time"] + vectors_of(b.description))
        nodes = (folder / "nodes.txt").read_text(errors="replace")
        sets = re.findall(r"v\((xdut\.[^)]+|q|qb)\)\s*=\s*(\S+)", nodes)
        if not sets:
            raise CharzError(f"{folder / 'nodes.txt'}: no node voltages")

        # Operating point deck
        lines = [f"* charz leakage {b.cell} {b.corner.name} {when}", header(b),
                 b.netlist.strip(), "xdut " + " ".join(p.lower() for p in b.ports) + f" {b.cell}",
                 f"vvdd vdd 0 {b.corner.vdd:g}", "vvss vss 0 0"]
        for pin, x in zip(b.description.inputs, path[-1]):
            for name, lv in ((pin, x), (b.description.pair[pin], 1 - x)):
                lo, hi = b.rails(name)
                lines.append(f"v{name.lower()} {name.lower()} 0 {hi if lv else lo:.9g}")
        lines += [f".nodeset v({n})={v}" for n, v in sets]
        lines += [f".option klu gmin={gmin:g} abstol=1e-15 vntol=1e-7 itl1=1000", ".control", "op",
                  f"let pw = -{b.corner.vdd:g} * i(vvdd)", "print pw", "print v(q) v(qb)",
                  "quit", ".endc", ".end"]

        # Run and read
        log = _run_text(folder / "leak", "\n".join(lines) + "\n")
        m = re.search(r"^\s*pw\s*=\s*(\S+)", log, re.M)
        qv = re.search(r"^\s*v\(q\)\s*=\s*(\S+)", log, re.M)
        qbv = re.search(r"^\s*v\(qb\)\s*=\s*(\S+)", log, re.M)
        if not (m and qv and qbv):
            raise CharzError(f"{folder / 'leak'}: no operating point printed")
        return {"ok": True, "when": when, "w": float(m.group(1)), "q": float(qv.group(1)),
                "qb": float(qbv.group(1)), "s": time.time() - t0}
    except (CharzError, SimError, OSError, ValueError) as err:
        return {"ok": False, "error": f"leakage when {when}: {err}"}


def _phys_cap_task(args):
    """Charge over swing of PHI and of PHIB of a physical cell (tap, fill).

    Each pin in turn ramps 0 -> vdd over 10 ns while the other is held at 0 V, VDD at vdd, VSS at 0."""
    rules, cell, corner = args
    t0 = time.time()
    folder = _folder or RUNS / "w0"
    try:
        p = EXTRACTED / f"{cell}.spice"
        if not p.is_file():
            raise CharzError(f"{p}: missing; run `make extracted`")
        ports = ports_of(cell)
        out = {}
        for pin in ("PHI", "PHIB"):
            other = "PHIB" if pin == "PHI" else "PHI"
            lines = [f"* charz pin capacitance {cell} {pin}", spice.header(corner).rstrip(), p.read_text().strip(),
                     "xdut " + " ".join(x.lower() for x in ports) + f" {cell}",
                     f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0",
                     f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 10n 0 20n {corner.vdd:g} 100n {corner.vdd:g})",
                     f"v{other.lower()} {other.lower()} 0 0",
                     ".option klu method=gear reltol=1e-4", ".control", "set wr_singlescale", "set wr_vecnames",
                     "tran 0.1n 100n", f"wrdata run.txt i(v{pin.lower()})", "quit", ".endc", ".end"]
            cols = spice.run("\n".join(lines) + "\n", folder / "phys", "run.txt", ["time", f"i(v{pin.lower()})"])
            q = charge(cols["time"], [-x for x in cols[f"i(v{pin.lower()})"]], 0.0, cols["time"][-1])
            out[pin] = abs(q) / corner.vdd
        return {"ok": True, "cap": out, "s": time.time() - t0}
    except (CharzError, SimError) as err:
        return {"ok": False, "error": f"{cell} pin capacitance: {err}"}


def _run_text(folder: Path, text: str) -> str:
    """Run a deck whose results are printed to the log; returns the log."""
    import shutil
    import subprocess
    exe = shutil.which("ngspice")
    if exe is None:
        raise SimError("ngspice: not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit())
    (folder / "deck.sp").write_text(text)

    # Run ngspice on one thread, since the pool of workers gives the parallelism
    p = subprocess.run([exe, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                       env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = p.stdout + p.stderr
    (folder / "run.log").write_text(log)
    if p.returncode != 0 or spice._first_error(log):
        raise SimError(f"{folder}: ngspice exit {p.returncode}: {spice._first_error(log)}")
    return log


# Characterising one corner

def _task(args):
    kind = args[0]
    fn = {"delay": _delay_task, "constraint": _constraint_task, "pulse": _pulse_task,
          "cap": _cap_task, "leak": _leak_task, "phys": _phys_cap_task}[kind]
    return fn(args[1:])


def _pool_map(tasks, workers):
    """Results of the tasks, in order, from a pool of `workers` processes with a run folder each."""
    if workers <= 1 or len(tasks) <= 1:
        _init(str(RUNS / "serial"))
        return [_task(t) for t in tasks]
    with mp.get_context("fork").Pool(workers, initializer=_init, initargs=(str(RUNS),)) as p:
        return p.map(_task, tasks, chunksize=1)


def _fail(results):
    """Raise on any failed task, so that a failed or unparsed run never becomes a zero in a table."""
    bad = [r["error"] for r in results if not r.get("ok")]
    if bad:
        raise CharzError("; ".join(bad[:3]) + (f" (and {len(bad) - 3} more)" if len(bad) > 3 else ""))


def ports_of(cell: str) -> list[str]:
    p = ROOT / "cells" / f"{cell}.spice"
    if not p.is_file():
        raise CharzError(f"{p}: missing")
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", p.read_text(), re.M | re.I)
    if not m:
        raise CharzError(f"{p}: no .subckt {cell}")
    return m.group(1).split()


def bench(rules, cell: str, corner: Corner, step: float, netlist: str | None = None) -> Bench:
    """What every run of a cell at a corner shares.

    The netlist is build/extracted/CELL.spice unless a netlist text is given (a test's schematic)."""
    p = EXTRACTED / f"{cell}.spice"
    if netlist is None and not p.is_file():
        raise CharzError(f"{p}: missing; run `make extracted`")
    ports = ports_of(cell)
    description = describe(rules, cell, ports)
    wave = waveform()
    return Bench(cell, corner, p.read_text() if netlist is None else netlist, ports, level(rules["levels.low_max"], corner.vdd),
                 level(rules["levels.high_min"], corner.vdd), wave, step,
                 max(50e-12, step / 200), rules["latch.load_ff"] * 1e-15, description)


def index(rules) -> tuple[list[float], list[float]]:
    """(slews in s, loads in F) of the tables: index_1 is the related pin's 20-80% transition.

    The slews are the half-cosine edge over half a period at f_op and charz.slew_octaves octaves
    under it. The loads are charz.load_pf."""
    half = 0.5e-6 / rules["operating.f_op"]
    top = slew_of_period(waveform(), half)
    n = rules["charz.slew_octaves"]
    slews = [top / 2 ** (n - k) for k in range(n + 1)]
    return [float(f"{s:.4g}") for s in slews], [x * 1e-12 for x in rules["charz.load_pf"]]


@dataclass
class CellResult:
    cell: str
    description: Description | None = None
    ports: list = field(default_factory=list)
    delay: dict = field(default_factory=dict)     # (related pin, new Q, i_slew, i_load) -> row
    side: dict = field(default_factory=dict)      # (related pin, new Q, q or qb) -> side state of its tables
    setup: dict = field(default_factory=dict)     # (data pin, new value) -> s
    hold: dict = field(default_factory=dict)
    pulse: float | None = None                    # a latch's least PHI high pulse
    cap: dict = field(default_factory=dict)       # pin -> F
    leak: list = field(default_factory=list)      # (when, W)
    seconds: float = 0.0
    runs: int = 0
    step: float = 0.0
    steps: list = field(default_factory=list)
    quick: float = 0.0


def _steps(results: dict, loads: list[float], base: float, rig_load: float) -> tuple[list[float], float]:
    """signoff's step for each load of the index, and its quick slew.

    signoff's rig takes the longer of step_ns (base) and 4 delays + 5 transitions at the least
    slew and that load, over every arc and edge. Its quick slew is the step at the rig's load
    (latch.load_ff) / 200. results maps (kind, a, j) to the delay row at the least slew."""
    need = []
    for j in range(len(loads)):
        need.append(max([base] + [4 * r[d] + 5 * r[sl] for (kind, a, jj), r in results.items() if jj == j
                                  for d, sl in (("dq", "sq"), ("dqb", "sqb"))]))
    rig_step = _interp_loads(loads, need, rig_load)
    return need, max(50e-12, rig_step / 200)


def steps_path(lib: Path) -> Path:
    """The file beside a Liberty file that records the walk's steps each cell was measured at."""
    return Path(lib).with_suffix(".steps")


def write_steps(results: list, lib: Path):
    """Records the steps of each cell (ns, one per load, then the quick slew) beside the Liberty."""
    lines = ["# walk steps (ns) at each load of the index, then the quick slew, that each cell's tables were",
             "# measured at; GENERATED by python -m isophase.charz beside its Liberty; do not edit"]
    lines += [" ".join([r.cell] + [f"{x * 1e9:.6f}" for x in r.steps + [r.quick]]) for r in results]
    steps_path(lib).write_text("\n".join(lines) + "\n")


def recorded_steps(cell: str, lib: Path, n: int) -> tuple[list[float], float] | None:
    """The steps that the committed tables of a cell were measured at, from the file beside the
    Liberty; None where it holds no line for the cell with n loads."""
    p = steps_path(lib)
    if not p.is_file():
        return None
    for line in p.read_text().splitlines():
        w = line.split()
        if w and w[0] == cell and not line.startswith("#"):
            try:
                xs = [float(x) * 1e-9 for x in w[1:]]
            except ValueError:
                raise CharzError(f"{p}: line of {cell} unreadable: {line!r}") from None
            return (xs[:-1], xs[-1]) if len(xs) == n + 1 and all(x > 0 for x in xs) else None
    return None


def committed_steps(rules, cell: str, corner: Corner, loads: list[float], base: float) -> tuple[list[float], float]:
    """The walk's steps to start from: those that the committed lib/isophase_CORNER.lib was measured
    at (recorded beside it), else those its tables ask for.

    Starting at the recorded steps makes a rerun of unchanged netlists measure at the same steps, so
    that the tables come out equal; the step of a held node's walk moves energy and leakage by
    percents. The committed tables are used where they hold the cell with the same load index, else
    the base step. They only start the rounds, and the steps are still those the new tables ask for."""
    from isophase import liberty
    p = ROOT / "lib" / f"isophase_{corner.name}.lib"
    fallback = ([base] * len(loads), max(50e-12, base / 200))
    recorded = recorded_steps(cell, p, len(loads))
    if recorded is not None:
        return recorded
    try:
        tree = liberty.read(p.read_text(), str(p))
        rows = {}
        for a in liberty.arcs(tree, cell, str(p)):
            t = a["tables"]
            for k, (d, sl) in enumerate((("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))):
                if d not in t or sl not in t:
                    continue
                ix = t[d].index_2 or []
                if len(ix) != len(loads) or any(abs(x * 1e-12 - y) > 1e-6 * y for x, y in zip(ix, loads)):
                    return fallback
                for j in range(len(loads)):
                    rows[(a["related_pin"], a["pin"], k, j)] = {"dq": t[d].values[0][j] * 1e-9,
                                                                 "sq": t[sl].values[0][j] * 1e-9,
                                                                 "dqb": 0.0, "sqb": 0.0}
        if not rows:
            return fallback
        return _steps({(key[:3], 0, key[3]): r for key, r in rows.items()}, loads, base, rules["latch.load_ff"] * 1e-15)
    except (OSError, liberty.LibertyError, KeyError, IndexError):
        return fallback


def _interp_loads(loads, ys, x):
    if x <= loads[0]:
        k = 0
    else:
        k = min(len(loads) - 2, max(i for i in range(len(loads)) if loads[i] <= x))
    return ys[k] + (ys[k + 1] - ys[k]) * (x - loads[k]) / (loads[k + 1] - loads[k])


def next_steps(rnd: int, used: list[float], quick: float, asked: list[float], asked_quick: float):
    """The walk's steps for the next round: the asked ones after the first round, then the mean of
    the used and the asked steps.

    At some cells a longer step asks for a shorter one (a held node drifts further and the delays
    move), and the plain iteration then swings about the step it should settle on."""
    if rnd == 0:
        return list(asked), asked_quick
    return [(a + b) / 2 for a, b in zip(used, asked)], (quick + asked_quick) / 2


def characterise(rules, cells: list[str], corner: Corner, workers: int, log=print) -> list[CellResult]:
    """Every figure of each cell at a corner.

    Each load's tables are measured at the walk's step that signoff's checks will take from them.
    Its rig takes the longer of step_ns, half a period at f_op, and 4 delays + 5 transitions at the
    least slew."""
    import dataclasses
    slews, loads = index(rules)
    base = 0.5e-6 / rules["operating.f_op"]
    out = []
    for cell in cells:
        t0 = time.time()
        res = CellResult(cell)
        b0 = bench(rules, cell, corner, base)
        d, res.description, res.ports = b0.description, b0.description, b0.ports
        need, quick = committed_steps(rules, cell, corner, loads, base)
        arcs = arc_list(d)
        candidates = {a: sides(d, *a) for a in arcs}

        # Side states of the tables
        # Each output takes the side state of its slowest delay at the least slew and load, the one
        # that signoff's arcs check holds a table to. The flip-flop's side states of a Q fall differ
        # by 3% in delay and by 15% in transition (schematic, tt, scratch runs of this bench, not kept).
        chosen = {(a, output): candidates[a][0] for a in arcs for output in ("q", "qb") if len(candidates[a]) == 1}
        several = [(a, side) for a in arcs if len(candidates[a]) > 1 for side in candidates[a]]
        if several:
            tasks = [("delay", dataclasses.replace(b0, step=need[0], quick=quick), a[0], a[1], slews[0], loads[0], side)
                     for a, side in several]
            rows = _pool_map(tasks, workers)
            _fail(rows)
            res.runs += len(rows)
            got = dict(zip(several, rows))
            for a in arcs:
                for output in ("q", "qb"):
                    chosen.setdefault((a, output), max(candidates[a], key=lambda side: got[(a, side)][f"d{output}"]))
        run_sides = {a: list(dict.fromkeys(chosen[(a, output)] for output in ("q", "qb"))) for a in arcs}

        def table_row(got, a, i, j):
            """The tables' entries of one grid point: each output from its own side state."""
            q, qb = got[(a, chosen[(a, "q")], i, j)], got[(a, chosen[(a, "qb")], i, j)]
            return {"dq": q["dq"], "sq": q["sq"], "dqb": qb["dqb"], "sqb": qb["sqb"], "e": q["e"]}

        # Settle the walk's step on the least-slew points, which are all that the step rule reads
        moved = 1.0
        for rnd in range(rules["charz.step_rounds"]):
            keys = [(a, side, 0, j) for a in arcs for side in run_sides[a] for j in range(len(loads))]
            tasks = [("delay", dataclasses.replace(b0, step=need[j], quick=quick), a[0], a[1], slews[0], loads[j], side)
                     for a, side, _, j in keys]
            rows = _pool_map(tasks, workers)
            _fail(rows)
            res.runs += len(rows)
            got = dict(zip(keys, rows))
            first = {(a[0], a[1], j): table_row(got, a, 0, j) for a in arcs for j in range(len(loads))}
            new, new_quick = _steps(first, loads, base, b0.rig_load)
            moved = max(abs(x / y - 1) for x, y in zip(new + [new_quick], need + [quick]))
            log(f"charz: {cell} {corner.name}: steps {', '.join(f'{x * 1e9:.0f}' for x in need)} ns used, "
                f"the tables ask for {', '.join(f'{x * 1e9:.0f}' for x in new)} ns ({moved * 100:.1f}% apart)")
            if moved < rules["charz.step_tol"]:
                break

            need, quick = next_steps(rnd, need, quick, new, new_quick)
        if moved >= rules["charz.step_tol"]:
            raise CharzError(f"{cell} {corner.name}: the walk's step did not settle in "
                             f"{rules['charz.step_rounds']} rounds ({moved * 100:.1f}% apart)")
        res.steps, res.side = list(need), {(a[0], a[1], output): side for (a, output), side in chosen.items()}

        # Constraints, pulse width, capacitance and leakage, and the rest of the tables
        # The figures other than the tables take the least load's step. The last round gave the
        # least-slew rows. Put the long bisections first, so that the pool ends on short runs.
        step = need[0]
        b = dataclasses.replace(b0, step=step, quick=quick)
        res.step = step
        res.quick = quick
        light = loads[0]
        bisect_steps, bisect_tol = rules["charz.bisect_steps"], rules["charz.bisect_tol_ns"] * 1e-9
        constraints = [(kind, p, x) for p in d.data for kind in ("setup", "hold") for x in (1, 0)]
        tasks = [("constraint", b, kind, p, x, bisect_steps, bisect_tol, light) for kind, p, x in constraints]
        if d.kind == "latch":
            tasks.append(("pulse", b, bisect_steps, bisect_tol, light))
        table = [(a, side, i, j) for a in arcs for side in run_sides[a] for i in range(1, len(slews)) for j in range(len(loads))]
        tasks += [("delay", dataclasses.replace(b0, step=need[j], quick=quick), a[0], a[1], slews[i], loads[j], side)
                  for a, side, i, j in table]
        caps = cap_events(d)
        tasks += [("cap", b, p, path, light) for p, path in caps]
        states = leak_states(d)
        tasks += [("leak", b, w, path, rules["charz.leakage_gmin"]) for w, path in states]
        done = _pool_map(tasks, workers)
        _fail(done)
        rows = iter(done)

        # Collect the figures
        for kind, p, x in constraints:
            r = next(rows)
            getattr(res, kind)[(p, x)] = r["value"]
            res.runs += r["runs"]
        if d.kind == "latch":
            r = next(rows)
            res.pulse = r["value"]
            res.runs += r["runs"]
        got.update((key, next(rows)) for key in table)
        res.delay = {(a[0], a[1], i, j): table_row(got, a, i, j)
                     for a in arcs for i in range(len(slews)) for j in range(len(loads))}
        by_pin = {}
        for p, _ in caps:
            for pin, c in next(rows)["cap"].items():
                by_pin.setdefault(pin, []).append(c)
        # Take the geometric mean of the least and the greatest charge over swing of the events
        res.cap = {p: math.sqrt(min(v) * max(v)) for p, v in by_pin.items()}
        res.leak = [(r["when"], r["w"]) for r in rows]
        res.runs += len(table) + len(caps) + len(states)
        res.seconds = time.time() - t0
        log(f"charz: {cell} {corner.name}: {res.runs} runs in {res.seconds:.1f} s on {workers} workers "
            f"(step {step * 1e9:.1f} ns)")
        out.append(res)
    return out


# Liberty library

def physical(rules, corner: Corner, workers: int) -> dict:
    """{cell: {PHI: F, PHIB: F}} of the rule table's physical cells (rails and ties only)."""
    cells = list(rules["cells.physical"])
    rows = _pool_map([("phys", rules, c, corner) for c in cells], workers)
    _fail(rows)
    return {c: r["cap"] for c, r in zip(cells, rows)}


def widen(setup: dict, hold: dict, window_setup: float, window_hold: float) -> tuple[dict, dict]:
    """Each setup and hold (s, by new value) at least the window's."""
    return ({x: max(v, window_setup) for x, v in setup.items()},
            {x: max(v, window_hold) for x, v in hold.items()})


def window_constraints(rules) -> tuple[float, float]:
    """(setup, hold) in s against PHI falling of a full-swing pin of an ff, from the RST window of a
    running clock (heldrun.rst_window): the edge to cycle c's value may come from (c - 1 + first) T
    to (c - 1 + last) T after the PHI troughs, and the ff stores cycle c as PHI falls through its
    half at (c + 0.75) T."""
    from isophase.studies.heldrun import HeldRunError, rst_window
    try:
        first, last = rst_window(rules)
    except HeldRunError as e:
        raise CharzError(str(e)) from None
    T = 1e-6 / rules["operating.f_op"]
    return (1.75 - last) * T, (first - 0.75) * T


def library(rules, corner: Corner, results: list[CellResult], phys: dict | None = None):
    """The Liberty library of a corner, in its units (ns, pF, pJ, pW)."""
    from isophase import liberty
    slews, loads = index(rules)
    i1 = [s * 1e9 for s in slews]
    i2 = [x * 1e12 for x in loads]
    cells = []
    for res in results:
        d = res.description

        def tab(related, q, key):
            return liberty.Table(i1, i2, [[res.delay[(related, q, i, j)][key] * 1e9 for j in range(len(loads))]
                                          for i in range(len(slews))])

        def etab(related, q):
            # Give each output half of the supplies' energy, since both switch in each event
            return liberty.Table(i1, i2, [[res.delay[(related, q, i, j)]["e"] / 2 * 1e12 for j in range(len(loads))]
                                          for i in range(len(slews))])

        # Inputs in port order, with the constraints against PHI falling, when the latch closes or the ff stores
        pins = []
        for name in _inputs(res):
            p = liberty.Pin(name, "input", capacitance=res.cap[name] * 1e12, clock=name == d.clock)
            if name in d.data:
                setup = {x: res.setup[(name, x)] for x in (1, 0)}
                hold = {x: res.hold[(name, x)] for x in (1, 0)}

                # Widen a full-swing pin's constraints of an ff to the RST window. The parked-clock
                # bisection allows RST edges in the master's hold, which lose the output of a cycle
                # in which it flips (RST-edge benches).
                if d.kind == "ff" and name in d.full_swing:
                    setup, hold = widen(setup, hold, *window_constraints(rules))
                p.arcs = [liberty.Arc(d.clock, "setup_falling", rise_constraint=setup[1] * 1e9,
                                      fall_constraint=setup[0] * 1e9),
                          liberty.Arc(d.clock, "hold_falling", rise_constraint=hold[1] * 1e9,
                                      fall_constraint=hold[0] * 1e9)]
            if name == d.clock and res.pulse is not None:
                p.min_pulse_width_high = res.pulse * 1e9
            pins.append(p)

        # Outputs, with the arcs while the latch is open or as the ff stores
        edge_type = "rising_edge" if d.kind == "latch" else "falling_edge"
        for out, fn in zip(OUTPUTS, ("IQ", "IQN")):
            dk, sk = ("dq", "sq") if out == "Q" else ("dqb", "sqb")
            rise, fall = (1, 0) if out == "Q" else (0, 1)        # new Q of the events that make out rise / fall
            arcs = [liberty.Arc(d.clock, edge_type, "non_unate", cell_rise=tab(d.clock, rise, dk),
                                rise_transition=tab(d.clock, rise, sk), cell_fall=tab(d.clock, fall, dk),
                                fall_transition=tab(d.clock, fall, sk))]
            power = [liberty.Power(d.clock, None, etab(d.clock, rise), etab(d.clock, fall))]
            if d.kind == "latch":
                for pin in d.data:
                    arcs.append(liberty.Arc(pin, "combinational", _sense(d, pin, out), cell_rise=tab(pin, rise, dk),
                                            rise_transition=tab(pin, rise, sk), cell_fall=tab(pin, fall, dk),
                                            fall_transition=tab(pin, fall, sk)))
                    power.append(liberty.Power(pin, None, etab(pin, rise), etab(pin, fall)))
            pins.append(liberty.Pin(out, "output", function=fn, arcs=arcs, power=power,
                                    max_capacitance=loads[-1] * 1e12))

        # Cell, a latch enabled by PHI or an ff clocked on PHI falling
        leak = [(w, x * 1e12) for w, x in res.leak]
        area = _area(rules, res.cell)
        state = {"latch": (d.clock, d.function)} if d.kind == "latch" else {"ff": ("!" + d.clock, d.function)}
        cells.append(liberty.Cell(res.cell, area, pins, leakage=leak,
                                  cell_leakage_power=sum(x for _, x in leak) / len(leak), **state))

    # Physical cells
    for name, caps in (phys or {}).items():
        # Rails and ties only, no function and no arc, but the power-clock pins load their rails
        pins = [liberty.Pin(p, "input", capacitance=caps[p] * 1e12) for p in ("PHI", "PHIB")]
        cells.append(liberty.Cell(name, _area(rules, name), pins, leakage=[], cell_leakage_power=0.0))

    proc = {"tt": "typ", "ss": "slow", "ff": "fast"}[corner.process]
    comment = (f"isophase-sync-cells, {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C; "
               f"characterised by python -m isophase.charz on build/extracted (signoff extract); "
               f"levels {rules['levels.low_max']} / {rules['levels.high_min']}, f_op {rules['operating.f_op']:g} MHz")
    return liberty.Library(f"isophase_{corner.name}", proc, corner.vdd, corner.temp, cells, None, comment)


def _area(rules, cell: str) -> float:
    """Cell area (um2) from the built LEF's SIZE, the LEF that signoff holds the Liberty to."""
    from isophase.report import ReportError, lef_size
    p = ROOT / "build" / "lef" / f"{cell}.lef"
    if not p.is_file():
        raise CharzError(f"{p}: missing; run `make lefs`")
    try:
        w, h = lef_size(p.read_text(), cell, str(p))
    except ReportError as e:
        raise CharzError(str(e)) from None
    return round(w * h, 4)


def _inputs(res: CellResult) -> list[str]:
    """Input pins of a cell in port order."""
    d = res.description
    inputs = set(d.inputs) | {d.pair[p] for p in d.inputs}
    return [p for p in res.ports if p in inputs]


def _sense(d: Description, pin: str, out: str) -> str:
    """timing_sense of a latch's data arc: the way the pin moves in every side state that moves Q."""
    ways = {after[d.data.index(pin)] == q for q in (1, 0) for _, after in sides(d, pin, q)}
    if len(ways) != 1:
        return "non_unate"
    positive = ways.pop() == (out == OUTPUTS[0])
    return "positive_unate" if positive else "negative_unate"


def required(results: list[CellResult]) -> tuple[dict, dict]:
    """Arcs {cell: [(pin, related pin)]} and constraint pins {cell: [data pin]} that the Liberty must hold."""
    arcs = {r.cell: [(o, a) for o in OUTPUTS for a in dict.fromkeys(x for x, _ in arc_list(r.description))]
            for r in results}
    return arcs, {r.cell: list(r.description.data) for r in results}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m isophase.charz",
        description="Characterise logic cells at one or more corners into build/lib/isophase_CORNER.lib, "
                    "from ngspice 45 runs on the netlists that `signoff extract` writes "
                    "(build/extracted/CELL.spice). A failed or unparsed run is an error, and the corner's file "
                    "is then left as it was.",
        epilog="example: python -m isophase.charz --all --signed --workers 2")
    parser.add_argument("cells", nargs="*", help="logic cells to characterise")
    parser.add_argument("--all", action="store_true", help="every logic cell of the rule table")
    parser.add_argument("--corner", action="append", default=[],
                        help="a corner of the rule table's study_corners (repeatable)")
    parser.add_argument("--signed", action="store_true", help="every signed corner of the rule table")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)) or 1,
                        help="process pool size (default: the cores this process may use, as nproc)")
    parser.add_argument("--out", default=str(ROOT / "build" / "lib"),
                        help="folder of the Liberty files (default: build/lib)")
    args = parser.parse_args(argv)

    # Cells and corners
    rules = load()
    cells = list(args.cells) + (list(rules["cells.logic"]) if args.all else [])
    if not cells:
        print("charz: ERROR: no cell named", file=sys.stderr)
        return 2
    study_corners = spice.corners(rules)
    corners = list(args.corner) + (list(rules["corners.signed"]) if args.signed else [])
    if not corners:
        print("charz: ERROR: no corner named (--corner NAME or --signed)", file=sys.stderr)
        return 2
    for c in corners:
        if c not in study_corners:
            print(f"charz: ERROR: corner {c} is not in the rule table's study_corners", file=sys.stderr)
            return 2

    # Characterise and write each corner
    from isophase import liberty
    for c in corners:
        t0 = time.time()
        try:
            res = characterise(rules, cells, study_corners[c], args.workers)
            phys = physical(rules, study_corners[c], args.workers) if args.all else {}
            lib = library(rules, study_corners[c], res, phys)
            out = Path(args.out) / f"isophase_{c}.lib"
            arcs, cons = required(res)
            # Write only a text that reads back and passes the check, so that a bad run leaves a good file
            liberty.write_checked(lib, out, required_arcs=arcs, required_constraints=cons)
            write_steps(res, out)
        except (CharzError, SimError, liberty.LibertyError) as e:
            print(f"charz: ERROR at {c}: {e}", file=sys.stderr)
            return 1
        print(f"charz: wrote {out} ({len(cells)} cells, {c}) in {time.time() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
