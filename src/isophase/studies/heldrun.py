"""Held-run bench of isq_buf and isq_srff."""
from __future__ import annotations

import argparse
import multiprocessing as mp
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from isophase.rules import ROOT, load
from isophase.studies import spice
from isophase.studies.latch import _expr
from isophase.studies.shmoo import HALF_COSINE, _interp
from isophase.studies.spice import Corner, SimError

BENCH = ROOT / "benches" / "heldrun.sp"
RUNS = ROOT / "build" / "studies" / "heldrun"
EXTRACTED = ROOT / "build" / "extracted"
OUT = "heldrun.txt"
BENCHES = ("heldrun_light", "heldrun_heavy", "heldrun_srff_p0", "heldrun_srff_p1", "heldrun_rst_p0",
           "heldrun_rst_p1", "heldrun_rstwin_p0", "heldrun_rstwin_p1")
CHAIN_LOADS = {"heldrun_light": "light", "heldrun_heavy": "heavy"}
FLIP_FLOPS = {"heldrun_srff_p0": "isq_srff_p0", "heldrun_srff_p1": "isq_srff_p1"}
# RST-edge benches, one flip-flop an RST edge time: over the master's hold, and inside the RST window
RST_EDGES = {"heldrun_rst_p0": ("isq_srff_p0", "hold"), "heldrun_rst_p1": ("isq_srff_p1", "hold"),
             "heldrun_rstwin_p0": ("isq_srff_p0", "window"), "heldrun_rstwin_p1": ("isq_srff_p1", "window")}
MISMATCH = ("heldrun_light", "heldrun_srff_p0", "heldrun_srff_p1")   # benches signoff also runs in mismatch samples
BUFFER = "isq_buf"
PINS = ("RST", "S", "R")            # columns of heldrun.sequence_srff
TROUGH = {"A": 0.0, "B": 0.5}       # the bench puts PHI on rail A: each rail's trough, share of the period


class HeldRunError(Exception):
    """A held-run bench that cannot be built or judged."""


# Pin phases and rails

def rail(rules, cell: str, pin: str) -> str:
    """The rail (A or B) of the stage that drives or samples a data pin of a cell."""
    base, variant = cell.rsplit("_", 1)
    phase = rules.phases(base).get(pin)
    if phase is None:
        raise HeldRunError(f"phases.{base}: no phase for pin {pin}")
    return rules.variant_rail(variant, phase)


def other_rail(rules, base: str, pin: str, taken: str) -> str:
    """The variant of base whose stage at pin sits on the rail other than `taken`: the cell that
    samples an output of rail `taken`, or drives an input that samples on it."""
    found = [f"{base}_{v}" for v in sorted(rules["variants"]) if rail(rules, f"{base}_{v}", pin) != taken]
    if len(found) != 1:
        raise HeldRunError(f"{base}: {len(found)} variants have pin {pin} off rail {taken}, not one")
    return found[0]


# Liberty pins

def liberty(rules) -> Path:
    """The committed Liberty of the first signed corner, which gives every pin capacitance of the
    bench; signoff runs one deck at every corner."""
    return ROOT / "lib" / f"isophase_{rules['corners.signed'][0]}.lib"


def pin_capacitances(rules, path: Path | None = None) -> dict[tuple[str, str], float]:
    """{(cell, pin): capacitance (pF)} of every input pin with one in the Liberty file."""
    from isophase import liberty as L
    path = Path(path or liberty(rules))
    try:
        tree = L.read(path.read_text(), str(path))
        out = {}
        for name in L.cells(tree):
            for p in L.cell(tree, name, str(path)).groups("pin"):
                cap = p.attr("capacitance")
                if p.attr("direction") == "input" and cap is not None:
                    out[(name, p.name)] = float(cap)
    except (OSError, ValueError, L.LibertyError) as e:
        raise HeldRunError(f"{path}: can't read pin capacitances: {e}") from None
    return out


def least_pin(rules, caps: dict) -> tuple[str, str]:
    """(base, pin) of the library's least data input: the true pin of a dual-rail pair at the
    levels with the least capacitance over the logic cells."""
    full = set(rules["pins.full_swing"])
    found = [(c, cell.rsplit("_", 1)[0], pin) for (cell, pin), c in caps.items()
             if cell in rules["cells.logic"] and pin in rules.phases(cell.rsplit("_", 1)[0])
             and (cell, pin + "B") in caps and pin not in full]
    if not found:
        raise HeldRunError(f"{liberty(rules)}: no data input pair of a logic cell")
    _, base, pin = min(found)
    return base, pin


def heavy_wire(rules, caps: dict, cell: str, pin: str) -> float:
    """The wire (pF) that brings a rail into pin of cell to the largest load of the characteriser's
    index, the Liberty max_capacitance."""
    if (cell, pin) not in caps:
        raise HeldRunError(f"{liberty(rules)}: no capacitance of {cell} pin {pin}")
    wire = rules["charz.load_pf"][-1] - caps[(cell, pin)]
    if wire < 0:
        raise HeldRunError(f"{cell} pin {pin}: {caps[(cell, pin)]:g} pF, above the largest load")
    return wire


# Sequences and the flip-flop model

def pattern(rules) -> list[int]:
    """Stage 1's bit a cycle."""
    return [int(b) for b in rules["heldrun.pattern"]]


def sequence(rules, key: str = "sequence_srff") -> list[dict]:
    """heldrun.sequence_srff, or another sequence of the section, as rows {RST, S, R}."""
    out = []
    for i, row in enumerate(rules[f"heldrun.{key}"]):
        if len(row) != len(PINS) or any(v not in (0, 1) for v in row):
            raise HeldRunError(f"heldrun.{key} row {i}: {row} is not three values 0/1 [RST, S, R]")
        out.append(dict(zip(PINS, (int(v) for v in row))))
    return out


def next_state(q: int | None, row: dict) -> int | None:
    """Q+ = !RST & (S | (!R & Q)); None while Q is unknown and the row keeps it."""
    if row["RST"] or (row["R"] and not row["S"]):
        return 0
    if row["S"]:
        return 1
    return q


def expected(seq: list[dict]) -> list[int | None]:
    """Q after each cycle, from an unknown start."""
    out, q = [], None
    for row in seq:
        q = next_state(q, row)
        out.append(q)
    return out


# Judged points

@dataclass(frozen=True)
class Point:
    stage: str          # where: "chain isq_buf_p0 stage 3", "isq_srff_p1", ...
    cycle: int          # the bit's cycle in the pattern or sequence
    bit: int
    q: str              # output columns
    qb: str
    time: float         # judged instant (s)


def period(rules) -> float:
    return 1e-6 / rules["operating.f_op"]


def chains(rules) -> list[list[str]]:
    """The cells of each chain, one starting with each variant of the buffer; each next stage
    samples the one before it."""
    out = []
    for v in sorted(rules["variants"]):
        cells = [f"{BUFFER}_{v}"]
        for _ in range(rules["heldrun.stages"] - 1):
            cells.append(other_rail(rules, BUFFER, "A", rail(rules, cells[-1], "Q")))
        out.append(cells)
    return out


def _node(chain: int, stage: int) -> str:
    return f"c{chain}q{stage}"


def rst_window(rules) -> tuple[float, float]:
    """The first and the last RST/RSTB edge time that the flip-flops take, heldrun.rst_window, on
    the measure of rst_shares()."""
    w = rules["heldrun.rst_window"]
    if (not isinstance(w, list) or len(w) != 2 or not all(isinstance(x, (int, float)) for x in w)
            or not 1.0 <= w[0] < w[1] <= 1.5):
        raise HeldRunError(f"heldrun.rst_window: {w} is not a first and a last share from 1 to 1.5, in order")
    return float(w[0]), float(w[1])


def rst_shares(rules, which: str = "hold") -> list[float]:
    """RST/RSTB edge times of the RST-edge benches, shares of the period after the PHI trough of the
    flip-flop's cycle before: heldrun.rst_sweep from the PHI peak that starts the master's hold to
    the trough that ends it ("hold"), or the ends and the middle of heldrun.rst_window ("window")."""
    if which == "window":
        lo, hi = rst_window(rules)
        return [lo, round((lo + hi) / 2, 6), hi]
    shares = list(rules["heldrun.rst_sweep"])
    if not shares or any(not isinstance(x, (int, float)) or not 0.5 <= x <= 1.0 for x in shares):
        raise HeldRunError(f"heldrun.rst_sweep: {shares} is not a list of shares from 0.5 to 1")
    if len(set(shares)) != len(shares):
        raise HeldRunError(f"heldrun.rst_sweep: {shares} names a share twice")
    return shares


def flip_flop_points(rules, ff: str, seq: list[dict], stage: str, suffix: str) -> list[Point]:
    """The judged decisions of one flip-flop and the buffer that samples it, on nodes q, qb, y and yb
    with suffix after q and y."""
    T, before = period(rules), rules["heldrun.judge_before"]
    buf = other_rail(rules, BUFFER, "A", rail(rules, ff, "Q"))
    o = TROUGH[rail(rules, ff, "S")]
    out = []
    for c, q in enumerate(expected(seq)):
        if q is None:
            continue
        # the output stage evaluates half a period after the master, the buffer another half
        out.append(Point(stage, c, q, f"v(q{suffix})", f"v(q{suffix}b)", (c + o + 1.5 - before) * T))
        out.append(Point(f"{buf} after {stage}", c, q, f"v(y{suffix})", f"v(y{suffix}b)",
                         (c + o + 2 - before) * T))
    return out


def points(rules, name: str) -> list[Point]:
    """Every judged decision of a bench, the end of the stage's valid window less heldrun.judge_before.

    Stage 1 of a chain evaluates the bit of cycle c from its PHI trough at (c + o) T, o its rail's
    trough; each stage after it evaluates half a period later, and holds the bit for the half period
    after its evaluation."""
    T, before = period(rules), rules["heldrun.judge_before"]
    out = []
    if name in CHAIN_LOADS:
        bits = pattern(rules)
        for i, cells in enumerate(chains(rules), start=1):
            o = TROUGH[rail(rules, cells[0], "A")]
            for k in range(2, len(cells) + 1):
                q = _node(i, k)
                for c, b in enumerate(bits):
                    at = (c + o + (k - 1) / 2 + 1 - before) * T
                    out.append(Point(f"chain {cells[0]} stage {k}", c, b, f"v({q})", f"v({q}b)", at))
        return out
    if name in FLIP_FLOPS:
        return flip_flop_points(rules, FLIP_FLOPS[name], sequence(rules), FLIP_FLOPS[name], "")
    if name in RST_EDGES:
        (ff, which), seq = RST_EDGES[name], sequence(rules, "sequence_rst")
        for k, share in enumerate(rst_shares(rules, which), start=1):
            out += flip_flop_points(rules, ff, seq, f"{ff} with RST edges at {share:g} T", str(k))
        return out
    raise HeldRunError(f"unknown bench {name!r}; the benches are {', '.join(BENCHES)}")


# Deck

def _pwl(values: list[str], at: list[float], edge: float) -> str:
    """PWL that holds values[c] from cycle c, each change an edge of `edge` s centred at at[c]."""
    pts = [f"0 {values[0]}"]
    for c in range(1, len(values)):
        if values[c] != values[c - 1]:
            pts.append(f"{at[c] - edge / 2:.9e} {values[c - 1]}")
            pts.append(f"{at[c] + edge / 2:.9e} {values[c]}")
    return "pwl(" + " ".join(pts) + ")"


def edges(rules, n: int, trough: float, share: float) -> list[float]:
    """Centre (s) of the edge to cycle c's value of a stage whose PHI trough is at `trough` of the
    period: `share` of a period after its trough in cycle c - 1."""
    T = period(rules)
    return [(c - 1 + trough + share) * T for c in range(n)]


def full_swing(rules, name: str, bits: list[int], trough: float, edge: float, share: float,
               resistor: bool) -> list[str]:
    """A source pair name/nameb stepping full swing through bits with edges of `edge` s, through the
    input resistance to name_in/nameb_in where asked."""
    at = edges(rules, len(bits), trough, share)
    out = []
    for node, inverted in ((name, False), (name + "b", True)):
        vals = ["{vpc}" if b != inverted else "0" for b in bits]
        if resistor:
            out.append(f"v{node} {node}_src 0 {_pwl(vals, at, edge)}")
            out.append(f"r{node} {node}_src {node}_in {{rin}}")
        else:
            out.append(f"v{node} {node} 0 {_pwl(vals, at, edge)}")
    return out


def instance(rules, name: str, cell: str, nodes: dict, clock: str = "") -> str:
    """The instance line: each port of the cell's schematic on nodes[port], PHI and PHIB on the
    nets of their rails with `clock` after the net's name, VDD and VSS on vdd and vss."""
    from isophase.charz import CharzError, ports_of
    try:
        ports = ports_of(cell)
    except CharzError as e:
        raise HeldRunError(str(e)) from None
    base, variant = cell.rsplit("_", 1)
    nets = []
    for p in ports:
        if p in ("PHI", "PHIB"):
            nets.append(rules[f"rails.clock.net_{rules.variant_rail(variant, p).lower()}"] + clock)
        elif p == rules["rails.supply.vdd_net"]:
            nets.append("vdd")
        elif p == rules["rails.supply.vss_net"]:
            nets.append("vss")
        elif p in nodes:
            nets.append(nodes[p])
        else:
            raise HeldRunError(f"{cell}: no bench node for pin {p}")
    return f"x{name} {' '.join(nets)} {cell}"


def follower(rules, name: str, cell: str, pin: str, node: str, clock: str = "") -> str:
    """A follower that loads node/nodeb with pin/pinB of cell: its other inputs held as a 0 (pairs
    at the levels, full-swing pairs at 0 and vdd), its outputs open."""
    full = set(rules["pins.full_swing"])
    use = rules["pins.use"]
    base = cell.rsplit("_", 1)[0]
    nodes = {}
    for p in rules.phases(base):
        if p in (pin, pin + "B"):
            nodes[p] = node + p[len(pin):].lower()
        elif use.get(p, [""])[0] == "OUTPUT":
            nodes[p] = f"{name}_{p.lower()}"
        elif p.endswith("B") and p[:-1] in rules.phases(base):
            nodes[p] = "vdd" if p in full else "hi"
        else:
            nodes[p] = "vss" if p in full else "lo"
    return instance(rules, name, cell, nodes, clock)


def wires(node: str, farad: tuple[float, float]) -> list[str]:
    """The wire capacitors of node and nodeb."""
    return [f"cw{node} {node} 0 {farad[0]:.6g}", f"cw{node}b {node}b 0 {farad[1]:.6g}"]


@dataclass
class Circuit:
    about: list[str]        # comment lines naming the bench's circuit
    sources: list[str]
    stages: list[str]
    cells: list[str]        # cells the deck instantiates
    vectors: list[str]


def chain_circuit(rules, load: str, caps: dict) -> Circuit:
    """Two chains of buffers, each into a least-pin follower, at the light or the heavy load."""
    bits = pattern(rules)
    light = rules["heldrun.wire_ff"] * 1e-15
    base, pin = least_pin(rules, caps)
    sources, stages, cells, vectors = [], [], set(), ["v(phi)", "v(phib)"]
    for i, chain in enumerate(chains(rules), start=1):
        # stage 1 driven full swing through the input resistance, edges mid-hold
        trough = TROUGH[rail(rules, chain[0], "A")]
        sources += full_swing(rules, _node(i, 0), bits, trough, rules["heldrun.edge_ns"] * 1e-9,
                              rules["heldrun.edge_at"], True)
        for k, cell in enumerate(chain, start=1):
            a = _node(i, k - 1)
            a, ab = (f"{a}_in", f"{a}b_in") if k == 1 else (a, f"{a}b")
            q = _node(i, k)
            stages.append(instance(rules, f"{i}_{k}", cell, {"A": a, "AB": ab, "Q": q, "QB": f"{q}b"}))
            cells.add(cell)

            # the next stage, or the least-pin follower of the rail that samples the last
            nxt, npin = (chain[k], "A") if k < len(chain) else (
                other_rail(rules, base, pin, rail(rules, cell, "Q")), pin)
            if load == "light":
                farad = (light, light)
            else:
                farad = tuple(heavy_wire(rules, caps, nxt, p) * 1e-12 for p in (npin, npin + "B"))
            stages += wires(q, farad)
            if k == len(chain):
                stages.append(follower(rules, f"f{i}", nxt, pin, q))
                cells.add(nxt)
            vectors += [f"v({q})", f"v({q}b)"]
    first = " and ".join(c[0] for c in chains(rules))
    about = [f"* {load} load: chains of {rules['heldrun.stages']} stages from {first}, the last stage "
             f"of each into pin {pin} of the {base} that samples it",
             "* " + ("the short wire on every rail besides the follower's pins" if load == "light" else
                     "every driven rail brought to the largest load of the characteriser's index with its "
                     "follower's pin capacitance from the Liberty file")]
    return Circuit(about, sources, stages, sorted(cells), vectors)


def flip_flop_stages(rules, ff: str, seq: list[dict], rst_at: float, rst_edge: float, suffix: str,
                     caps: dict) -> tuple[list[str], list[str], list[str]]:
    """Sources, stages and cells of one flip-flop at the light load, its nodes named with suffix:
    S and R from buffers, RST/RSTB straight from sources with edges of rst_edge (s) at rst_at of the
    period, Q/QB into a buffer and that into a least-pin follower. With a suffix the circuit has
    clock rails of its own, each through its own resistance from the clock sources, so that one
    circuit's edges do not reach another's through the rails."""
    light = (rules["heldrun.wire_ff"] * 1e-15,) * 2
    base, pin = least_pin(rules, caps)
    o = TROUGH[rail(rules, ff, "S")]
    sources, stages = [], []
    clock = suffix
    for r, src in (("a", "clk_a"), ("b", "clk_b")) if suffix else ():
        net = rules[f"rails.clock.net_{r}"]
        sources.append(f"r{net}{suffix} {src} {net}{suffix} {{rclk}}")

    # S and R each from a buffer on the other rail, its input mid-hold
    nodes = {}
    for p in ("S", "R"):
        drv = other_rail(rules, BUFFER, "Q", rail(rules, ff, p))
        n = f"{p.lower()}{suffix}"
        sources += full_swing(rules, n, [row[p] for row in seq], o - 0.5, rules["heldrun.edge_ns"] * 1e-9,
                              rules["heldrun.edge_at"], True)
        stages.append(instance(rules, f"drive_{n}", drv, {"A": f"{n}_in", "AB": f"{n}b_in", "Q": n, "QB": f"{n}b"},
                               clock))
        stages += wires(n, light)
        nodes.update({p: n, p + "B": f"{n}b"})

    # RST/RSTB straight from their sources
    rst, q, y = f"rst{suffix}", f"q{suffix}", f"y{suffix}"
    sources += full_swing(rules, rst, [row["RST"] for row in seq], o, rst_edge, rst_at, False)
    nodes.update({"RST": rst, "RSTB": f"{rst}b", "Q": q, "QB": f"{q}b"})
    stages.append(instance(rules, f"ff{suffix}", ff, nodes, clock))
    stages += wires(q, light)

    # the buffer that samples Q, into the least-pin follower that samples it
    buf = other_rail(rules, BUFFER, "A", rail(rules, ff, "Q"))
    last = other_rail(rules, base, pin, rail(rules, buf, "Q"))
    stages.append(instance(rules, f"buf{suffix}", buf, {"A": q, "AB": f"{q}b", "Q": y, "QB": f"{y}b"}, clock))
    stages += wires(y, light)
    stages.append(follower(rules, f"f{suffix}", last, pin, y, clock))
    drv = sorted({other_rail(rules, BUFFER, "Q", rail(rules, ff, p)) for p in ("S", "R")})
    return sources, stages, sorted(set(drv) | {ff, buf, last})


def _about_flip_flop(rules, ff: str, caps: dict) -> str:
    base, pin = least_pin(rules, caps)
    buf = other_rail(rules, BUFFER, "A", rail(rules, ff, "Q"))
    last = other_rail(rules, base, pin, rail(rules, buf, "Q"))
    drv = sorted({other_rail(rules, BUFFER, "Q", rail(rules, ff, p)) for p in ("S", "R")})
    return (f"S/SB and R/RB from {' and '.join(drv)}, Q/QB into {buf}, its outputs into pin {pin} of {last}; "
            f"the short wire on every driven rail")


def flip_flop_circuit(rules, ff: str, caps: dict) -> Circuit:
    """The flip-flop at the light load: driven by buffers, sampled by a buffer into a least-pin
    follower, RST at the trough that starts the cycle."""
    sources, stages, cells = flip_flop_stages(rules, ff, sequence(rules), rules["heldrun.rst_at"],
                                              rules["heldrun.edge_ns"] * 1e-9, "", caps)
    about = [f"* flip-flop {ff}: {_about_flip_flop(rules, ff, caps)}"]
    vectors = ["v(phi)", "v(phib)", "v(s)", "v(sb)", "v(r)", "v(rb)", "v(rst)", "v(q)", "v(qb)", "v(y)", "v(yb)"]
    return Circuit(about, sources, stages, cells, vectors)


def rst_circuit(rules, ff: str, which: str, caps: dict) -> Circuit:
    """One flip-flop circuit for each RST edge time of rst_shares(which), through heldrun.sequence_rst."""
    seq, edge = sequence(rules, "sequence_rst"), rules["heldrun.rst_edge_ns"] * 1e-9
    sources, stages, cells, vectors = [], [], set(), ["v(phi)", "v(phib)"]
    shares = rst_shares(rules, which)
    for k, share in enumerate(shares, start=1):
        src, stg, used = flip_flop_stages(rules, ff, seq, share, edge, str(k), caps)
        sources += src
        stages += stg
        cells |= set(used)
        vectors += [f"v(rst{k})", f"v(q{k})", f"v(q{k}b)", f"v(y{k})", f"v(y{k}b)"]
    about = [f"* flip-flop {ff} {len(shares)} times, RST/RSTB edges of {rules['heldrun.rst_edge_ns']:g} ns at "
             f"{', '.join(f'{x:g}' for x in shares)} of the period after the PHI trough that starts the cycle "
             f"before the one that takes the new value, each circuit on clock rails of its own: "
             f"{_about_flip_flop(rules, ff, caps)}"]
    return Circuit(about, sources, stages, sorted(cells), vectors)


def circuit(rules, name: str, caps: dict) -> Circuit:
    """The circuit of a bench; caps from pin_capacitances()."""
    if name in CHAIN_LOADS:
        return chain_circuit(rules, CHAIN_LOADS[name], caps)
    if name in FLIP_FLOPS:
        return flip_flop_circuit(rules, FLIP_FLOPS[name], caps)
    if name in RST_EDGES:
        return rst_circuit(rules, *RST_EDGES[name], caps)
    raise HeldRunError(f"unknown bench {name!r}; the benches are {', '.join(BENCHES)}")


def stop(rules, name: str) -> float:
    """End of the run (s): the end of the last judged valid window."""
    return max(p.time for p in points(rules, name)) + rules["heldrun.judge_before"] * period(rules)


def fill(rules, name: str, vdd: str, header: str, cells: str, circ: Circuit) -> str:
    """benches/heldrun.sp with its fields filled for a bench and its circuit."""
    T = period(rules)
    fields = {
        "ABOUT": "\n".join([f"* {name}"] + circ.about), "HEADER": header, "CELLS": cells, "VDD": vdd,
        "F": f"{rules['operating.f_op'] * 1e6:g}", "LO": _expr(rules, "low_max"), "HI": _expr(rules, "high_min"),
        "CLOCK_OHM": f"{rules['heldrun.clock_ohm']:g}", "INPUT_OHM": f"{rules['heldrun.input_ohm']:g}",
        "EDGE_NS": f"{rules['heldrun.edge_ns']:g}",
        "NET_A": rules["rails.clock.net_a"], "NET_B": rules["rails.clock.net_b"],
        "PHI": HALF_COSINE[0], "PHIB": HALF_COSINE[1],
        "SOURCES": "\n".join(circ.sources), "STAGES": "\n".join(circ.stages),
        "VECTORS": " ".join(circ.vectors),
        "TSTEP": f"{T / rules['shmoo.steps_per_period']:.6e}", "TSTOP": f"{stop(rules, name):.9e}",
    }
    text, left = spice.fill(BENCH, fields)
    if left:
        raise HeldRunError(f"{BENCH}: fields left unfilled: {', '.join(left)}")
    return text


def deck(rules, name: str, corner: Corner, netlists: Path, seed: int | None = None) -> str:
    """The bench for a study run at a corner, on the netlists in a folder, with the kit's diode
    models; with a seed, in that mismatch sample of the kit's models (spice.header)."""
    from isophase.studies.seqform import diodes_lib
    circ = circuit(rules, name, pin_capacitances(rules))
    texts = []
    for cell in circ.cells:
        p = Path(netlists) / f"{cell}.spice"
        if not p.is_file():
            raise HeldRunError(f"{p}: missing" + ("; run `make extracted`" if Path(netlists) == EXTRACTED else ""))
        texts.append(p.read_text())
    head = spice.header(corner, seed) + f".include {diodes_lib()}"
    return fill(rules, name, f"{corner.vdd:g}", head, "\n".join(texts), circ)


def signoff_deck(rules, name: str) -> str:
    """The bench as signoff runs it; signoff supplies models, corner and cells."""
    head = (f"* GENERATED by `python -m isophase.config` (isophase.studies.heldrun.signoff_deck); do not edit.\n"
            f"* judged by `python -m isophase.studies.heldrun_post {name}` (bench post)")
    return fill(rules, name, "{vdd}", head, "", circuit(rules, name, pin_capacitances(rules)))


# Judge

@dataclass
class Decision:
    point: Point
    q: float            # V at the judged instant
    qb: float
    margin: float       # signed Q - QB less the threshold (V); negative: wrong

    def __str__(self) -> str:
        p = self.point
        return (f"{p.stage}, cycle {p.cycle}, bit {p.bit}: Q {self.q:.3f} V, QB {self.qb:.3f} V at "
                f"{p.time * 1e9:.1f} ns")


@dataclass
class Judgement:
    passed: bool
    wrong: int                  # decisions short of the threshold or of the wrong sign
    margin: float               # least margin over all decisions (V)
    worst: Decision             # where it lies
    first: Decision | None      # earliest wrong decision
    decisions: list[Decision]


def judge(cols: dict, pts: list[Point], threshold: float) -> Judgement:
    """Judges a run's columns: a decision is right when Q - QB has the bit's sign and at least
    threshold (V) at its instant."""
    if not pts:
        raise HeldRunError("no judged point")

    # time column, each judged column as long, the run past the last judged instant
    if "time" not in cols:
        raise HeldRunError("output has no time column")
    t = cols["time"]
    if len(t) < 2 or any(b <= a for a, b in zip(t, t[1:])):
        raise HeldRunError("output: time column short or not increasing")
    for name in sorted({c for p in pts for c in (p.q, p.qb)}):
        if name not in cols:
            raise HeldRunError(f"output has no {name} column")
        if len(cols[name]) != len(t):
            raise HeldRunError(f"output: {name} and time differ in length")
    last = max(p.time for p in pts)
    if t[-1] < last * (1 - 1e-9):
        raise HeldRunError(f"run ends at {t[-1]:.4e} s, before the last judged instant {last:.4e} s")

    # each decision
    out = []
    for p in pts:
        q, qb = _interp(t, cols[p.q], p.time), _interp(t, cols[p.qb], p.time)
        out.append(Decision(p, q, qb, (q - qb if p.bit else qb - q) - threshold))
    wrong = [d for d in out if d.margin < 0]
    worst = min(out, key=lambda d: d.margin)
    first = min(wrong, key=lambda d: d.point.time) if wrong else None
    return Judgement(not wrong, len(wrong), worst.margin, worst, first, out)


def threshold(rules, vpc: float) -> float:
    """The least |Q - QB| of a decision (V)."""
    return rules["shmoo.diff_min"] * vpc


def read(folder: Path) -> dict:
    """Columns of a run's output file."""
    try:
        return spice.read_wrdata(Path(folder) / OUT, ["time"])
    except SimError as e:
        raise HeldRunError(str(e)) from None


def post(folder: Path, rules, vdd: float, name: str) -> Judgement:
    """Judges signoff's run of bench `name` in folder, Vpc = vdd."""
    return judge(read(folder), points(rules, name), threshold(rules, vdd))


def figures(j: Judgement) -> dict:
    """The figures that a bench prints."""
    return {"pass": int(j.passed), "wrong": j.wrong, "margin_mv": round(j.margin * 1e3, 1)}


# Runs

_base: Path | None = None


def _init(base: str):
    global _base
    _base = Path(base)


def _task(args) -> dict:
    """One bench at one corner in its own folder; an error becomes the row's message."""
    rules, name, corner, netlists = args
    folder = (_base or RUNS) / f"{name}_{corner.name}"
    row = {"bench": name, "corner": corner.name}
    t0 = time.time()
    try:
        cols = spice.run(deck(rules, name, corner, netlists), folder, OUT, ["time"])
        row["judgement"] = judge(cols, points(rules, name), threshold(rules, corner.vdd))
    except (SimError, HeldRunError) as e:
        row["error"] = str(e)
    row["sim_s"] = time.time() - t0
    return row


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m isophase.studies.heldrun",
                                 description="Runs the held-run benches and prints their results.")
    ap.add_argument("--corner", action="append", default=None,
                    help="study corner of the rule table, repeatable (default: the signed corners)")
    ap.add_argument("--bench", action="append", default=None, choices=BENCHES,
                    help="bench, repeatable (default: all)")
    ap.add_argument("--netlists", default=None, help="folder of CELL.spice netlists (default: build/extracted)")
    args = ap.parse_args(argv)
    rules = load()
    corners = spice.corners(rules)
    netlists = Path(args.netlists) if args.netlists else EXTRACTED
    names = args.corner or list(rules["corners.signed"])
    unknown = [c for c in names if c not in corners]
    if unknown:
        print(f"heldrun: ERROR: {unknown[0]} is not a study corner of the rule table", file=sys.stderr)
        return 1

    # one run a bench and corner, spread over the pool
    tasks = [(rules, b, corners[c], netlists) for b in args.bench or BENCHES for c in names]
    print(f"heldrun: {len(tasks)} runs on {netlists} in {RUNS.relative_to(ROOT)}", flush=True)
    rows = spice.pool_map(_task, tasks, min(len(tasks), mp.cpu_count()), RUNS, _init)

    # a line a run
    bad = 0
    for row in rows:
        head = f"heldrun: {row['bench']} {row['corner']}"
        if "error" in row:
            print(f"{head}: ERROR: {row['error']}", file=sys.stderr)
            bad += 1
            continue
        j = row["judgement"]
        first = f"first wrong at {j.first}" if j.first else "no wrong decision"
        print(f"{head}: {'PASS' if j.passed else 'FAIL'}, {j.wrong} wrong of {len(j.decisions)}, margin "
              f"{j.margin * 1e3:.1f} mV; {first}; least at {j.worst}; {row['sim_s']:.0f} s")
        bad += not j.passed
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
