"""Drawn cases of the own rule deck."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from isophase import pcells
from isophase.kit import DR
from isophase.rules import Rules

SOURCE_DRAIN = 0.5      # source/drain Activ length on each side of a gate
L = 0.13                # gate length
FINGER_WIDTH = 1.0
ISLAND = 0.13           # half side of a ring contact's Metal1 island (Cont 0.16 / 2 + M1.c1 0.05)
WIRE = 0.10             # half width of a Metal1 wire
Y_NMOS = 1.0            # NMOS Activ bottom
Y_PMOS = 5.5            # PMOS Activ bottom
Y_JOIN = 5.0            # height of the jog of an X wire from the NMOS to the PMOS row
EXTRA_SITES = 21        # cell width with room for the latch device and the capacitors
X_EXTRA = 7.9           # their left edge, right of the pairs
CAP_W, CAP_L = 0.6, 1.4                  # capacitor Activ
CAP_Y = 5.2             # capacitor Activ bottom in the NWell band
CAP_PITCH = 0.9         # capacitor C to capacitor D
CAP_OVER = 0.1          # pSD and diode marker beyond the capacitor Activ


@dataclass
class Mini:
    """Small two-pair cell on the template, with one knob for each rule's limit.

    A p+ ring surrounds two diode-connected NMOS, X and XB, whose sources go to the PHIB rail. An n+
    ring in the NWell surrounds two diode-connected PMOS, P and PB (or X and XB, joined to the NMOS
    drains), whose sources go to the PHI rail. The limits come from the rule table, and the tests
    step one manufacturing grid (5 nm) to either side of them. Drawn as an output stage, the NMOS
    go to PHI and the PMOS to PHIB. A latch NMOS between nets LD and LS and capacitors on nodes C
    and D go right of the pairs, in a cell of EXTRA_SITES sites.
    """
    name: str = "mini_p1"
    variant: str = "p1"
    sites: int = 13
    gap_n: float = 1.5                 # Activ distance X/XB (NMOS row)
    gap_p: float = 2.4                 # Activ distance P/PB (PMOS row)
    join: bool = False                 # PMOS drains on X/XB too (one pair, two distances)
    labels: bool = True                # X/XB (and P/PB) labelled on Metal1
    p_contacts: list | None = None     # arc positions (um) along the p+ ring's centre line, or None
    n_contacts: list | None = None
    p_gaps: list = field(default_factory=list)    # (a0, g) opens a gap g in the default contacts at arc a0
    p_cut: float = 0.0                 # width of a cut through the p+ ring's left side, 0 for none
    n_cut: float = 0.0
    x_source: str = "PHIB"             # net of NMOS X's source, PHIB or VSS (a static rail)
    swap_labels: bool = False          # rail labels as the other variant says, wiring unchanged
    height_extra: float = 0.0          # prBoundary taller by this
    width_extra: float = 0.0           # prBoundary wider by this
    vdd_rail_narrow: float = 0.0       # VDD rail narrower by this (its top edge moved down)
    clock_rail_narrow: float = 0.0     # rail A narrower by this (its top edge moved down)
    m2_below_a: float | None = None    # a foreign Metal2 box this far below rail A
    sch_extra: list = field(default_factory=list)   # schematic lines with no layout
    stage: str = "master"              # "output": NMOS diodes on PHI, PMOS diodes on PHIB
    sch_stage: str | None = None       # the schematic's stage, the drawn one unless given
    latch: str | None = None           # net of the latch NMOS's gate (PHI, PHIB or VDD), None for none
    latch_pin: str = "PHI"             # the latch gate's pin in the schematic
    capacitors: int = 0                # dpantenna on C (1) or on C and D (2)
    capacitors_joined: bool = False    # a Metal1 bridge between the two capacitors' anodes
    capacitor_apart: bool = False      # capacitor C in an NWell of its own in the NMOS region
    extra: list = field(default_factory=list)

    def pair_names(self):
        return ("X", "XB", "X", "XB") if self.join else ("X", "XB", "P", "PB")


def _ring(cv, r, kind, x0, y0, x1, y1, arcs, cut, crossing_x, gaps=()):
    """Closed ring of Activ (and pSD for kind 'p') with a Cont and Metal1 island at each arc position.

    Arc positions run along the centre line from the lower-left corner, the bottom side first.
    Without arcs the contacts go every ring.cont_step, clear of the wires that cross the ring at
    crossing_x, and each gap (a0, g) then leaves none strictly between a0 and a0 + g and one at
    each end.
    """
    w = r["ring.width"]
    loop = db.Region(db.Box(pcells.n(x0), pcells.n(y0), pcells.n(x1), pcells.n(y1))) - \
        db.Region(db.Box(pcells.n(x0 + w), pcells.n(y0 + w), pcells.n(x1 - w), pcells.n(y1 - w)))
    if cut > 0:
        ym = (y0 + y1) / 2
        loop -= db.Region(db.Box(pcells.n(x0 - 1), pcells.n(ym), pcells.n(x0 + w + 1), pcells.n(ym + cut)))
    cv.top.shapes(cv.li["Activ"]).insert(loop)
    if kind == "p":
        e = DR["pSD.c1"]
        psd = db.Region(db.Box(pcells.n(x0 - e), pcells.n(y0 - e), pcells.n(x1 + e), pcells.n(y1 + e))) - \
            db.Region(db.Box(pcells.n(x0 + w + e), pcells.n(y0 + w + e), pcells.n(x1 - w - e), pcells.n(y1 - w - e)))
        cv.top.shapes(cv.li["pSD"]).insert(psd)
    cx0, cy0, cx1, cy1 = x0 + w / 2, y0 + w / 2, x1 - w / 2, y1 - w / 2
    cw, ch = cx1 - cx0, cy1 - cy0
    perimeter = 2 * (cw + ch)

    def point(a):
        a %= perimeter
        if a <= cw:
            return cx0 + a, cy0
        if a <= cw + ch:
            return cx1, cy0 + a - cw
        if a <= 2 * cw + ch:
            return cx1 - (a - cw - ch), cy1
        return cx0, cy1 - (a - 2 * cw - ch)

    if arcs is None:
        step = r["ring.cont_step"]
        clear = ISLAND + WIRE + 0.03
        arcs = [a for a in (i * step for i in range(int(perimeter / step)))
                if not ((point(a)[1] in (cy0, cy1)) and any(abs(point(a)[0] - x) < clear for x in crossing_x))]
        for a0, g in gaps:
            arcs = [a for a in arcs if not a0 < a < a0 + g] + [a0, a0 + g]
        arcs = sorted(set(round(a, 3) for a in arcs))
    pts = [point(a) for a in arcs]
    for x, y in pts:
        cv.cont(x, y)
        cv.box("Metal1", x - ISLAND, y - ISLAND, x + ISLAND, y + ISLAND)
    return pts


def _mos(cv, x0, y0, gate_side, drain_inner_right):
    """One-finger MOS with Activ lower-left at (x0, y0) and Cont on both source/drain strips.

    The device is plain Activ and GatPoly boxes rather than the kit's PCell, since the deck's own
    extraction is under test. The GatPoly pad is above the Activ (gate_side 'top' is the only one
    drawn), and drain_inner_right makes the right strip the drain. Returns the x of the source
    Cont, drain Cont and gate, and the y of the Cont row and gate Cont.
    """
    cv.box("Activ", x0, y0, x0 + 2 * SOURCE_DRAIN + L, y0 + FINGER_WIDTH)
    g0 = x0 + SOURCE_DRAIN
    gc = g0 + L / 2
    cv.box("GatPoly", g0, y0 - 0.2, g0 + L, y0 + FINGER_WIDTH + 0.45)
    yg = y0 + FINGER_WIDTH + 0.3
    cv.box("GatPoly", gc - 0.15, yg - 0.15, gc + 0.15, yg + 0.15)
    cv.cont(gc, yg)
    yc = y0 + FINGER_WIDTH / 2
    xl, xr = x0 + SOURCE_DRAIN / 2, x0 + SOURCE_DRAIN + L + SOURCE_DRAIN / 2
    cv.cont(xl, yc)
    cv.cont(xr, yc)
    xd, xs = (xr, xl) if drain_inner_right else (xl, xr)
    return xs, xd, gc, yc, yg


def _grid(x, r):
    g = r["kit.mfg_grid"]
    return round(x / g) * g


def _diode_wire(cv, xd, gc, yc, yg):
    """Wire the drain strip up to the gate Cont row and across to the gate."""
    cv.box("Metal1", xd - WIRE, yc - 0.2, xd + WIRE, yg + WIRE)
    cv.box("Metal1", min(xd, gc) - WIRE, yg - WIRE, max(xd, gc) + WIRE, yg + WIRE)


def stage_pins(stage: str) -> tuple[str, str]:
    """Power-clock pins of the NMOS and the PMOS diodes of a stage."""
    return ("PHI", "PHIB") if stage == "output" else ("PHIB", "PHI")


def _latch(cv, r, m, crossings_p, crossings_n):
    """Latch NMOS right of the pairs, drain LD and source LS labelled, its gate wired up to the
    rail or supply that m.latch names."""
    rows = pcells.template_rows(r)
    xs, xd, gc, yc, yg = _mos(cv, X_EXTRA, Y_NMOS, "top", False)
    for name, x in (("LD", xd), ("LS", xs)):
        cv.box("Metal1", x - WIRE, yc - 0.3, x + WIRE, yc + 0.3)
        cv.label("Metal1.text", name, x, yc)
    to = r.height if m.latch == r["rails.supply.vdd_net"] else r.rail_y(r.variant_rail(m.variant, m.latch))
    cv.box("Metal1", gc - WIRE, yg - WIRE, gc + WIRE, to)
    if m.latch != r["rails.supply.vdd_net"]:
        cv.via1(gc, to)
    crossings_p.append(gc)
    if to > rows["n"][0]:
        crossings_n.append(gc)


def _capacitor(cv, x0, y0, node, own_well=False):
    """Junction capacitor as the kit draws a dpantenna: p+ Activ under pSD and the diode marker, a
    column of Cont under a Metal1 strip labelled with its node."""
    cv.box("Activ", x0, y0, x0 + CAP_W, y0 + CAP_L)
    for layer in ("pSD", "Recog.diode"):
        cv.box(layer, x0 - CAP_OVER, y0 - CAP_OVER, x0 + CAP_W + CAP_OVER, y0 + CAP_L + CAP_OVER)
    if own_well:
        e = DR["NW.c"]
        cv.box("NWell", x0 - e, y0 - e, x0 + CAP_W + e, y0 + CAP_L + e)
    xc = x0 + CAP_W / 2
    step = DR["Cnt.a"] + DR["Cnt.b"]
    ys = [y0 + ISLAND + DR["Cnt.c"] + i * step for i in range(int((CAP_L - 2 * (ISLAND + DR["Cnt.c"])) / step) + 1)]
    for y in ys:
        cv.cont(xc, y)
    cv.box("Metal1", xc - ISLAND, ys[0] - ISLAND, xc + ISLAND, ys[-1] + ISLAND)
    cv.label("Metal1.text", node, xc, y0 + CAP_L / 2)
    return xc


def draw(m: Mini, r: Rules, out: Path) -> tuple[Path, Path]:
    """Write the case as OUT/NAME.gds and OUT/NAME.spice and return their paths."""
    cv = pcells.Canvas(m.name, r)
    H = r.height
    W = m.sites * r.site_width
    pcells.frame(cv, W, "p0" if (m.variant == "p1") == m.swap_labels else "p1")
    rows = pcells.template_rows(r)
    edge = r["template.edge_margin"]
    cx = W / 2
    n_pin, p_pin = stage_pins(m.stage)
    n_rail_y = r.rail_y(r.variant_rail(m.variant, n_pin))
    p_rail_y = r.rail_y(r.variant_rail(m.variant, p_pin))
    vss_y = 0.0
    nx, nxb, npn, npb = m.pair_names()
    crossings_p, crossings_n = [], []

    # NMOS pair
    a_l = _grid(cx - m.gap_n / 2 - (2 * SOURCE_DRAIN + L), r)      # on grid, so that the gap is exact
    a_r = a_l + (2 * SOURCE_DRAIN + L) + m.gap_n
    dn = {}
    for side, x0 in (("L", a_l), ("R", a_r)):
        xs, xd, gc, yc, yg = _mos(cv, x0, Y_NMOS, "top", side == "L")
        _diode_wire(cv, xd, gc, yc, yg)
        dn[side] = xd
        to = vss_y if (side == "L" and m.x_source == "VSS") else n_rail_y
        cv.box("Metal1", xs - WIRE, min(yc, to), xs + WIRE, max(yc, to))
        if to == vss_y:
            crossings_p.append(xs)
        else:
            cv.via1(xs, to)
            if to + 0.3 > rows["p"][1] - r["ring.width"]:       # the wire or its Via1 pad
                crossings_p.append(xs)
            if to > rows["n"][0]:
                crossings_n.append(xs)

    # PMOS pair
    b_l = _grid(cx - m.gap_p / 2 - (2 * SOURCE_DRAIN + L), r)
    b_r = b_l + (2 * SOURCE_DRAIN + L) + m.gap_p
    for side, x0 in (("L", b_l), ("R", b_r)):
        xs, xd, gc, yc, yg = _mos(cv, x0, Y_PMOS, "top", side == "L")
        cv.box("pSD", x0 - 0.2, Y_PMOS - 0.3, x0 + 2 * SOURCE_DRAIN + L + 0.2, yg + 0.3)
        _diode_wire(cv, xd, gc, yc, yg)
        cv.box("Metal1", xs - WIRE, min(yc, p_rail_y), xs + WIRE, max(yc, p_rail_y))
        cv.via1(xs, p_rail_y)
        crossings_n.append(xs)
        if p_rail_y < rows["p"][1]:
            crossings_p.append(xs)
        if m.join:
            xn = dn[side]
            cv.box("Metal1", xn - WIRE, Y_NMOS + FINGER_WIDTH / 2, xn + WIRE, Y_JOIN + WIRE)
            cv.box("Metal1", min(xn, xd) - WIRE, Y_JOIN - WIRE, max(xn, xd) + WIRE, Y_JOIN + WIRE)
            cv.box("Metal1", xd - WIRE, Y_JOIN, xd + WIRE, yc)
            crossings_p.append(xn)
            crossings_n.append(xn)

    # pair labels
    if m.labels:
        row_n, row_p = Y_NMOS + FINGER_WIDTH / 2, Y_PMOS + FINGER_WIDTH / 2
        for name, x, y in ((nx, dn["L"], row_n), (nxb, dn["R"], row_n)):
            cv.label("Metal1.text", name, x, y)
        if not m.join:
            cv.label("Metal1.text", npn, b_l + SOURCE_DRAIN + L + SOURCE_DRAIN / 2, row_p)
            cv.label("Metal1.text", npb, b_r + SOURCE_DRAIN / 2, row_p)

    # latch device and capacitors
    if m.latch:
        _latch(cv, r, m, crossings_p, crossings_n)
    cap_x = []
    for i, node in enumerate(("C", "D")[:m.capacitors]):
        apart = m.capacitor_apart and i == 0
        cap_x.append(_capacitor(cv, X_EXTRA + i * CAP_PITCH, Y_NMOS if apart else CAP_Y, node, apart))
    if m.capacitors_joined:
        yc = CAP_Y + CAP_L / 2
        cv.box("Metal1", cap_x[0], yc - WIRE, cap_x[1], yc + WIRE)

    # rings last, contacts clear of the wires that cross them
    _ring(cv, r, "p", edge, rows["p"][0], W - edge, rows["p"][1], m.p_contacts, m.p_cut, crossings_p, m.p_gaps)
    _ring(cv, r, "n", edge, rows["n"][0], W - edge, rows["n"][1], m.n_contacts, m.n_cut, crossings_n)

    # template knobs
    if m.height_extra or m.width_extra:
        li = cv.li["prBoundary"]
        cv.top.shapes(li).clear()
        cv.box("prBoundary", 0, 0, W + m.width_extra, H + m.height_extra)
    if m.vdd_rail_narrow:
        hw = r["rails.supply.width"] / 2
        m1 = cv.region("Metal1") - db.Region(db.Box(pcells.n(0), pcells.n(H + hw - m.vdd_rail_narrow), pcells.n(W), pcells.n(H + hw)))
        cv.top.shapes(cv.li["Metal1"]).clear()
        cv.top.shapes(cv.li["Metal1"]).insert(m1)
    if m.clock_rail_narrow:
        top = r.y_a + r["rails.clock.width"] / 2
        m2 = cv.region("Metal2") - db.Region(db.Box(pcells.n(0), pcells.n(top - m.clock_rail_narrow), pcells.n(W), pcells.n(top)))
        cv.top.shapes(cv.li["Metal2"]).clear()
        cv.top.shapes(cv.li["Metal2"]).insert(m2)
    if m.m2_below_a is not None:
        ya = r.y_a - r["rails.clock.width"] / 2 - m.m2_below_a
        cv.box("Metal2", 1.0, ya - 0.3, 2.0, ya)
    for layer, box in m.extra:
        cv.box(layer, *box)

    # layout
    out = Path(out)
    gds = out / f"{m.name}.gds"
    pcells.write(cv, gds)

    # schematic
    n_pin, p_pin = stage_pins(m.sch_stage or m.stage)
    src = "VSS" if m.x_source == "VSS" else n_pin
    nmos, pmos, cap = r["devices.nmos"], r["devices.pmos"], r["devices.capacitor"]
    extra_nets = (["LD", "LS"] if m.latch else []) + list(("C", "D")[:m.capacitors])
    pins = [nx, nxb] + ([] if m.join else [npn, npb]) + extra_nets + ["PHI", "PHIB", "VDD", "VSS"]
    latch = [f"XML LD {m.latch_pin} LS VSS {nmos} w=1u l=0.13u ng=1"] if m.latch else []
    caps = [f"XC{node} {node} VDD {cap} w={CAP_W}u l={CAP_L}u" for node in ("C", "D")[:m.capacitors]]
    sp = out / f"{m.name}.spice"
    sp.write_text("\n".join([
        f"* {m.name}: drawn case of the own rule deck (tests/cases/deck_cases.py)",
        f".subckt {m.name} {' '.join(pins)}",
        f"XMNX {nx} {nx} {src} VSS {nmos} w=1u l=0.13u ng=1",
        f"XMNXB {nxb} {nxb} {n_pin} VSS {nmos} w=1u l=0.13u ng=1",
        f"XMPX {npn} {npn} {p_pin} VDD {pmos} w=1u l=0.13u ng=1",
        f"XMPXB {npb} {npb} {p_pin} VDD {pmos} w=1u l=0.13u ng=1",
        *latch, *caps,
        *[x.format(nmos=nmos, pmos=pmos) for x in m.sch_extra],
        f".ends {m.name}", ""]))
    return gds, sp
