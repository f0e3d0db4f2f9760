"""Parametric cells of the template."""
from __future__ import annotations

import math
import re
from collections import Counter
from dataclasses import dataclass, field

import klayout.db as db

from isophase.kit import DR, LAYERS, load_pcells
from isophase.rules import Rules

DBU = 0.001  # um, the 1 nm grid


def n(x: float) -> int:
    """um to database units."""
    return int(round(x / DBU))


class LayoutError(Exception):
    pass


@dataclass
class Strip:
    """One source/drain Metal1 strip of a kit MOS instance, in um."""
    x0: float
    x1: float
    y0: float
    y1: float

    @property
    def xc(self) -> float:
        return (self.x0 + self.x1) / 2


@dataclass
class Mos:
    """A placed kit MOS instance, in um, (x, y) the lower-left corner of its Activ."""
    x: float
    y: float
    finger_width: float         # Activ height
    ng: int
    strips: list = field(default_factory=list)
    gates: list = field(default_factory=list)   # (x0, x1) of each finger

    @property
    def top(self) -> float:
        return self.y + self.finger_width

    @property
    def right(self) -> float:
        return self.strips[-1].x1 + DR["Cnt.c"]


def via1_pad(r: Rules) -> tuple[float, float]:
    """Half width and half length of a Via1's Metal1 pad (um), V1.c across and V1.c1 at the ends,
    long enough that a lone pad meets M1.d."""
    h = DR["V1.a"] / 2
    wide = h + DR["V1.c"]
    g = r["kit.mfg_grid"]
    return wide, max(h + DR["V1.c1"], math.ceil(DR["M1.d"] / (4 * wide) / g) * g)


class Canvas:
    """A top cell to draw on, in um."""

    def __init__(self, name: str, rules: Rules):
        self.r = rules
        self.ly = db.Layout()
        self.ly.dbu = DBU
        self.top = self.ly.create_cell(name)
        self.name = name
        self.li = {k: self.ly.layer(*v) for k, v in LAYERS.items()}
        self.ring_m1_own = {}          # net: Metal1 a ring of that net may merge with (its rail)

    # Primitives
    def box(self, layer: str, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        self.top.shapes(self.li[layer]).insert(db.Box(n(x0), n(y0), n(x1), n(y1)))

    def label(self, layer: str, text: str, x, y):
        self.top.shapes(self.li[layer]).insert(db.Text(text, db.Trans(n(x), n(y))))

    def cont(self, xc, yc):
        h = DR["Cnt.a"] / 2
        self.box("Cont", xc - h, yc - h, xc + h, yc + h)

    def via1(self, xc, yc, m1_vertical=True, m2_vertical=True):
        """Via1 with its Metal1 and Metal2 pads, the end-of-line enclosure along each wire."""
        h = DR["V1.a"] / 2
        self.box("Via1", xc - h, yc - h, xc + h, yc + h)
        wide, long_ = via1_pad(self.r)
        if m1_vertical:
            self.box("Metal1", xc - wide, yc - long_, xc + wide, yc + long_)
        else:
            self.box("Metal1", xc - long_, yc - wide, xc + long_, yc + wide)
        c2 = DR["M2.c1"]
        w2 = max(DR["M2.a"], DR["V1.a"] + 2 * DR["M2.c"]) / 2
        if m2_vertical:
            self.box("Metal2", xc - w2, yc - h - c2, xc + w2, yc + h + c2)
        else:
            self.box("Metal2", xc - h - c2, yc - w2, xc + h + c2, yc + w2)

    def m1v(self, xc, y0, y1, w=None):
        w = (w or DR["M1.a"]) / 2
        self.box("Metal1", xc - w, y0, xc + w, y1)

    def m1h(self, yc, x0, x1, w=None):
        w = (w or DR["M1.a"]) / 2
        self.box("Metal1", x0, yc - w, x1, yc + w)

    def m2v(self, xc, y0, y1, w=None):
        w = (w or DR["M2.a"]) / 2
        self.box("Metal2", xc - w, y0, xc + w, y1)

    def m2h(self, yc, x0, x1, w=None):
        w = (w or DR["M2.a"]) / 2
        self.box("Metal2", x0, yc - w, x1, yc + w)

    def region(self, layer: str) -> db.Region:
        return db.Region(self.top.begin_shapes_rec(self.li[layer]))

    # Kit devices
    def pcell(self, kind: str, w: float, ng: int, l: float | None = None):
        """The kit's nmos/pmos of total width w, ng fingers and gate length l (default devices.l)."""
        load_pcells()
        l_um = self.r["devices.l"] if l is None else l
        params = {"w": f"{w:.4g}u", "l": f"{l_um:.4g}u", "ng": str(ng)}
        cell = self.ly.create_cell(kind, "SG13_dev", params)
        if cell is None:
            raise LayoutError(f"{self.name}: kit PCell {kind} {params} not created")
        return cell

    def mos_width(self, kind: str, w: float, ng: int, l: float | None = None) -> float:
        """Activ width of a kit MOS (um)."""
        cell = self.pcell(kind, w, ng, l)
        return db.Region(cell.begin_shapes_rec(self.li["Activ"])).bbox().width() * DBU

    def mos(self, kind: str, w: float, ng: int, x: float, y: float, l: float | None = None) -> Mos:
        """Places the kit's SG13_dev nmos/pmos with its Activ's lower-left corner at (x, y)."""
        cell = self.pcell(kind, w, ng, l)
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(n(x), n(y))))

        # Activ at the PCell's origin
        act = db.Region(cell.begin_shapes_rec(self.li["Activ"])).merged()
        big = max(act.each(), key=lambda p: p.area())
        b = big.bbox()
        if b.left != 0 or b.bottom != 0:
            raise LayoutError(f"{self.name}: kit PCell {kind} Activ not at its origin")

        params = (kind, w, ng, l)
        finger_width = b.height() * DBU
        m = Mos(x, y, finger_width, ng)

        # Source/drain strips, one a column, and gates
        strips = sorted((s.box for s in cell.each_shape(self.li["Metal1"]) if s.is_box()),
                        key=lambda bb: bb.left)
        seen = set()
        for bb in strips:
            if bb.left in seen:
                continue
            seen.add(bb.left)
            m.strips.append(Strip(x + bb.left * DBU, x + bb.right * DBU, y + bb.bottom * DBU,
                                  y + bb.top * DBU))
        gates = sorted({(s.box.left, s.box.right) for s in cell.each_shape(self.li["GatPoly"])
                        if s.is_box()})
        m.gates = [(x + a * DBU, x + c * DBU) for a, c in gates]
        if len(m.strips) != ng + 1 or len(m.gates) != ng:
            raise LayoutError(f"{self.name}: kit PCell {params}: "
                              f"{len(m.strips)} strips, {len(m.gates)} gates")
        return m


def gate_bar(cv: Canvas, m: Mos, side: str, contacts_at: list[float], x_extra: tuple = (0, 0)):
    """Joins the gate fingers of m with a GatPoly bar above ('top') or below ('bottom') its Activ,
    with a Cont at each x of contacts_at, and returns the Cont centre y. The Cont sits M1.b clear
    of the strip ends, so that a strip not extended to it keeps its spacing."""
    c, d = DR["Cnt.a"], DR["Cnt.d"]
    gap = max(DR["Cnt.e"], DR["M1.b"])                 # Cont and its Metal1 clear of Activ and strips
    x0 = min(g[0] for g in m.gates) + x_extra[0]
    x1 = max(g[1] for g in m.gates) + x_extra[1]
    for xc in contacts_at:
        x0 = min(x0, xc - c / 2 - d)
        x1 = max(x1, xc + c / 2 + d)
    if side == "top":
        yc = m.top + gap + c / 2
        cv.box("GatPoly", x0, m.top + DR["Gat.d"], x1, yc + c / 2 + d)
    else:
        yc = m.y - gap - c / 2
        cv.box("GatPoly", x0, yc - c / 2 - d, x1, m.y - DR["Gat.d"])
    for xc in contacts_at:
        cv.cont(xc, yc)
    return yc


def frame(cv: Canvas, width: float, variant: str = "p0", nwell: bool = True):
    """The template: boundary, Metal1 supply rails, Metal2 power-clock rails labelled PHI and PHIB
    as variants.* of the rule table puts them, and the NWell band."""
    r = cv.r
    H = r.height
    site_width = r["template.site_width"]
    if abs(width / site_width - round(width / site_width)) > 1e-6:
        raise LayoutError(f"{cv.name}: width {width} is not a multiple of the site width {site_width}")
    cv.box("prBoundary", 0, 0, width, H)

    # Supply rails, centred on the edges
    hw = r["rails.supply.width"] / 2
    cv.box("Metal1", 0, -hw, width, hw)
    cv.box("Metal1", 0, H - hw, width, H + hw)
    cv.label("Metal1.text", r["rails.supply.vss_net"], width / 2, 0)
    cv.label("Metal1.text", r["rails.supply.vdd_net"], width / 2, H)

    # Power-clock rails
    cw = r["rails.clock.width"] / 2
    for y in (r.y_a, r.y_b):
        cv.box("Metal2", 0, y - cw, width, y + cw)
    for pin in ("PHI", "PHIB"):
        cv.label("Metal2.text", pin, width / 2, r.rail_y(r.variant_rail(variant, pin)))

    # Let the rings merge with their own rail
    cv.ring_m1_own[r["rails.supply.vss_net"]] = db.Region(db.Box(n(0), n(-hw), n(width), n(hw)))
    cv.ring_m1_own[r["rails.supply.vdd_net"]] = db.Region(db.Box(n(0), n(H - hw), n(width), n(H + hw)))

    # NWell band
    if nwell:
        y0 = nwell_bottom(r)
        ext = DR["NW.e"]
        cv.box("NWell", -ext, y0, width + ext, H + ext)


def template_rows(r: Rules) -> dict:
    """The template's rows (um): the p+ ring's outer edges in y, the NWell edge NW.f above it and
    the n+ ring's edges from NW.e above the NWell edge. Every cell uses these rows, so that wells
    and rings line up by abutment."""
    m = r["template.edge_margin"]
    p_top = r["template.p_ring_top"]
    nw = p_top + DR["NW.f"]
    return {"p": (m, p_top), "nwell": nw, "n": (nw + DR["NW.e"], r.height - m)}


def nwell_bottom(r: Rules) -> float:
    """Bottom edge of the NWell band (um)."""
    return template_rows(r)["nwell"]


def ring_m1_width() -> float:
    """Width of a guard ring's Metal1 across a segment, Cont plus M1.c1 each side (under 0.30 um,
    so not wide metal of M1.e)."""
    return DR["Cnt.a"] + 2 * DR["M1.c1"]


def ring_m1_bands(r: Rules) -> dict:
    """Per ring kind, the (y0, y1, space) bands (um) of the ring's bottom and top Metal1 segments,
    space being what a wire along the band keeps. A segment under a supply rail merges with it into
    wide Metal1, so a long wire beside it keeps M1.e, and M1.b beside the others. Wires kept that
    clear leave the ring's contacts in place."""
    rows = template_rows(r)
    w, h = r["ring.width"], ring_m1_width() / 2
    hw = r["rails.supply.width"] / 2
    rails = ((-hw, hw), (r.height - hw, r.height + hw))
    out = {}
    for kind in ("p", "n"):
        y0, y1 = rows[kind]
        segments = []
        for yc in (y0 + w / 2, y1 - w / 2):
            a, b = yc - h, yc + h
            merged = any(a <= r1 and b >= r0 for r0, r1 in rails)
            segments.append((a, b, DR["M1.e"] if merged else DR["M1.b"]))
        out[kind] = tuple(segments)
    return out


def ring_tie(cv: Canvas, net: str, xc: float, y0: float, y1: float, w: float | None = None):
    """Metal1 of net from y0 to y1 at xc, w wide (default M1.a), one end inside a band of that net's
    guard ring, which the ring then joins instead of keeping clear of it. Call it before guard_ring."""
    w = (w or DR["M1.a"]) / 2
    cv.box("Metal1", xc - w, y0, xc + w, y1)
    tie = db.Region(db.Box(n(xc - w), n(min(y0, y1)), n(xc + w), n(max(y0, y1))))
    cv.ring_m1_own[net] = cv.ring_m1_own.get(net, db.Region()) + tie


def guard_ring(cv: Canvas, kind: str, x0: float, y0: float, x1: float, y1: float,
               pSD_to_edges: tuple | None = None):
    """Closed guard ring of outer box (x0, y0)-(x1, y1), a p+ ring in pSD to VSS (kind 'p') or an
    n+ ring in the frame's NWell to VDD (kind 'n'); returns the contact centres.

    Metal1 and Cont go wherever no foreign Metal1 comes within M1.b, so call it after all other
    Metal1 is drawn. Raises on fewer than ring.contacts_min contacts or a gap between neighbouring
    contacts over ring.contact_gap_max."""
    r = cv.r
    w = r["ring.width"]

    # Activ loop
    outer = db.Region(db.Box(n(x0), n(y0), n(x1), n(y1)))
    inner = db.Region(db.Box(n(x0 + w), n(y0 + w), n(x1 - w), n(y1 - w)))
    loop = outer - inner
    cv.top.shapes(cv.li["Activ"]).insert(loop)

    # pSD of a p+ ring, taken out to the edges where asked
    if kind == "p":
        e = DR["pSD.c1"]
        psd = db.Region(db.Box(n(x0 - e), n(y0 - e), n(x1 + e), n(y1 + e))) - \
            db.Region(db.Box(n(x0 + w + e), n(y0 + w + e), n(x1 - w - e), n(y1 - w - e)))
        if pSD_to_edges:
            ex0, ey0, ex1, ey1 = pSD_to_edges
            psd += db.Region(db.Box(n(ex0), n(y0 - e), n(x0), n(y1 + e)))
            psd += db.Region(db.Box(n(x1), n(y0 - e), n(ex1), n(y1 + e)))
            psd += db.Region(db.Box(n(ex0), n(ey0), n(ex1), n(y0)))
        cv.top.shapes(cv.li["pSD"]).insert(psd.merged())

    # Foreign Metal1, grown by M1.b
    # The ring's Metal1 is under 0.30 um wide, so M1.e does not apply to it.
    net = r["rails.supply.vss_net"] if kind == "p" else r["rails.supply.vdd_net"]
    foreign = cv.region("Metal1").merged() - cv.ring_m1_own.get(net, db.Region())
    m1_width = ring_m1_width()
    foreign = foreign.sized(n(DR["M1.b"]))
    island_min = r["ring.m1_island_min"]
    conts = []
    m1 = db.Region()

    # Segments as (axis, fixed centre, low, high)
    segments = [("x", y0 + w / 2, x0, x1), ("x", y1 - w / 2, x0, x1),
                ("y", x0 + w / 2, y0 + w, y1 - w), ("y", x1 - w / 2, y0 + w, y1 - w)]
    for axis, centre, low, high in segments:
        if axis == "x":
            band = db.Region(db.Box(n(low), n(centre - m1_width / 2),
                                    n(high), n(centre + m1_width / 2)))
        else:
            band = db.Region(db.Box(n(centre - m1_width / 2), n(low),
                                    n(centre + m1_width / 2), n(high)))

        # Free stretches
        # A stretch is blocked wherever foreign Metal1 touches any part of the band across it.
        blocked = sorted(((p.bbox().left, p.bbox().right) if axis == "x" else
                          (p.bbox().bottom, p.bbox().top)) for p in (band & foreign).merged().each())
        free, reached = [], n(low)
        for b0, b1 in blocked:
            if b0 > reached:
                free.append((reached, b0))
            reached = max(reached, b1)
        if reached < n(high):
            free.append((reached, n(high)))

        # Metal1 and contacts on each stretch long enough
        for i0, i1 in free:
            a0, a1 = i0 * DBU, i1 * DBU
            if i1 - i0 < n(island_min):
                continue
            if axis == "x":
                b = db.Box(i0, n(centre - m1_width / 2), i1, n(centre + m1_width / 2))
            else:
                b = db.Box(n(centre - m1_width / 2), i0, n(centre + m1_width / 2), i1)
            for t in ring_contacts(r, a0, a1, (low, high) if axis == "x" else None):
                if axis == "x":
                    cv.cont(t, centre)
                    conts.append((t, centre))
                else:
                    cv.cont(centre, t)
                    conts.append((centre, t))
            m1 += db.Region(b)

    # Close the notches of width w - m1_width where a side's Metal1 meets a top or bottom piece
    half = n((w - m1_width) / 2) // 2 + 1
    m1 = m1.merged().sized(half).sized(-half)
    cv.top.shapes(cv.li["Metal1"]).insert(m1)
    check_ring_contacts(r, conts, (x0 + w / 2, y0 + w / 2, x1 - w / 2, y1 - w / 2), cv.name)
    return conts


def ring_contacts(r: Rules, a0: float, a1: float, ends: tuple | None = None) -> list[float]:
    """Contact centres (um) on a free stretch [a0, a1] of a ring segment, as many as fit at
    ring.cont_step, centred, on the manufacturing grid, and none on a stretch under
    ring.m1_island_min.

    ends is where the segment's Activ ends along it (the ring's outer edge at a top or bottom
    segment's corners). A stretch reaching an end gives up Cnt.c - M1.c1 there, so that its
    contacts keep Cnt.c inside the Activ."""
    # Work in whole nm, so that a stretch of exactly the island length holds its contact
    def nm(v):
        return int(round(v / DBU))
    A0, A1 = nm(a0), nm(a1)
    full = A1 - A0
    if full < nm(r["ring.m1_island_min"]):
        return []

    # Stay Cnt.c inside the Activ at its ends
    if ends is not None:
        keep = nm(DR["Cnt.c"]) - nm(DR["M1.c1"])
        A0, A1 = max(A0, nm(ends[0]) + keep), min(A1, nm(ends[1]) - keep)
        full = A1 - A0

    # Contacts, centred as a group
    c, end, step, grid = nm(DR["Cnt.a"]), nm(DR["M1.c1"]), nm(r["ring.cont_step"]), nm(r["kit.mfg_grid"])
    k = max(1, (full - 2 * end - c) // step + 1)
    out = []
    for i in range(k):
        t2 = 2 * A0 + full - (k - 1) * step + 2 * i * step          # twice the centre
        t = (t2 + grid) // (2 * grid) * grid                          # to the grid, halves up
        if t - c // 2 - end < A0 or t + c // 2 + end > A1:
            continue
        out.append(t * DBU)
    return out


def _perimeter_position(pt, rect) -> float:
    """Position of a point on a rectangle, measured along its edges from the lower-left corner."""
    x, y = pt
    x0, y0, x1, y1 = rect
    W, H = x1 - x0, y1 - y0
    if abs(y - y0) < 1e-6:
        return x - x0
    if abs(x - x1) < 1e-6:
        return W + (y - y0)
    if abs(y - y1) < 1e-6:
        return W + H + (x1 - x)
    return 2 * W + H + (y1 - y)


def check_ring_contacts(r: Rules, conts, rect, name="ring"):
    """Refuses a ring of fewer than ring.contacts_min contacts or with a gap along its centre line
    over ring.contact_gap_max; returns the largest gap."""
    need = r["ring.contacts_min"]
    if len(conts) < need:
        raise LayoutError(f"{name}: guard ring {rect} holds {len(conts)} contacts, fewer than {need}")
    x0, y0, x1, y1 = rect
    per = 2 * ((x1 - x0) + (y1 - y0))
    pos = sorted(_perimeter_position(p, rect) for p in conts)
    gaps = [b - a for a, b in zip(pos, pos[1:])] + [per - pos[-1] + pos[0]]
    worst = max(gaps)
    if worst > r["ring.contact_gap_max"] + 1e-9:
        raise LayoutError(f"{name}: guard ring {rect}: {worst:.3f} um between contacts, over "
                          f"{r['ring.contact_gap_max']} um")
    return worst


def write(cv: Canvas, path):
    """Writes the canvas to a GDS file through a temporary file and a rename."""
    path.parent.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    tmp = path.with_suffix(".gds.tmp")
    cv.ly.write(str(tmp), opt)
    tmp.replace(path)


def psd_band_top(r: Rules) -> float:
    """Top (um) of the pSD band along a cell's bottom edge: the p+ ring row's Activ plus pSD.c1."""
    return template_rows(r)["p"][0] + r["ring.width"] + DR["pSD.c1"]


def psd_band(cv: Canvas, width: float):
    """The pSD band (0, 0)-(width, psd_band_top) along the bottom edge of every cell.

    Logic cells hold it as their p+ ring's pSD taken to the edges, isq_tap as its substrate tie's,
    fill cells bare. pSD then runs unbroken along a row and never meets the pSD of the flipped row
    below at a corner only, next to a cell without it (pSD.a, pSD.b)."""
    cv.box("pSD", 0, 0, width, psd_band_top(cv.r))


def tap(cv: Canvas, width: float):
    """isq_tap, an NWell tie (N+ Activ in the NWell band) under the VDD rail and a substrate tie
    (P+ Activ in pSD) under the VSS rail, each with Cont and Metal1 to its rail."""
    r = cv.r
    rows = template_rows(r)
    m, w = r["template.edge_margin"], r["ring.width"]
    step = r["ring.cont_step"]
    c = DR["Cnt.a"]
    frame(cv, width)

    # Substrate tie, then NWell tie
    for (y0, y1), kind in (((rows["p"][0], rows["p"][0] + w), "p"), ((rows["n"][1] - w, rows["n"][1]), "n")):
        x0, x1 = m, width - m
        cv.box("Activ", x0, y0, x1, y1)
        if kind == "p":
            psd_band(cv, width)

        # Contacts at ring.cont_step, centred
        k = int((x1 - x0 - 2 * DR["Cnt.c"] - c) // step) + 1
        first = (x0 + x1) / 2 - (k - 1) * step / 2
        for i in range(k):
            cv.cont(first + i * step, (y0 + y1) / 2)
        cv.box("Metal1", x0 + DR["Cnt.c"] - DR["M1.c1"], y0, x1 - DR["Cnt.c"] + DR["M1.c1"], y1)


def diode_mos(cv: Canvas, m: Mos, side: str, drains: list[Strip], endcap: bool = True) -> float:
    """Diode-connected MOS, the gate bar on `side` ('top' or 'bottom') with a Cont over each drain
    strip and each drain strip extended over its Cont; returns the y of the Cont row. With
    endcap=False the strips stop at the Cont's edge, for a bus along the Cont row that gives the
    Metal1 end enclosure."""
    yc = gate_bar(cv, m, side, [s.xc for s in drains])
    reach = DR["Cnt.a"] / 2 + (DR["M1.c1"] if endcap else 0)
    for s in drains:
        if side == "top":
            cv.box("Metal1", s.x0, m.top, s.x1, yc + reach)
        else:
            cv.box("Metal1", s.x0, yc - reach, s.x1, m.y)
    return yc


def network_input(cv: Canvas, m: Mos, side: str, x_cont: float, x_pin: float, pin: str,
                  tracks_down: int) -> float:
    """Input of a one-device NMOS network; returns the y of its Cont.

    The gate bar on `side` takes one Cont at x_cont, over a source strip that stops at the Activ or
    beyond the device's last strip. A Metal1 pad joins the Cont to a pin strip on the track x_pin,
    which reaches `tracks_down` Metal1 tracks below the pad and carries the pin's label."""
    r = cv.r
    m1, ce = DR["M1.a"], DR["M1.c1"]
    c = DR["Cnt.a"] / 2
    w = r["pins.strip_width"]
    yg = gate_bar(cv, m, side, [x_cont])

    # Pad to the pin strip
    cv.box("Metal1", min(x_cont - c - ce, x_pin - w / 2), yg - m1 / 2,
           max(x_cont + c + ce, x_pin + w / 2), yg + m1 / 2)

    # Pin strip and label
    low = yg - tracks_down * r["pins.y_pitch"]
    cv.box("Metal1", x_pin - w / 2, low, x_pin + w / 2, yg + m1 / 2)
    cv.label("Metal1.text", pin, x_pin, low + r["pins.y_pitch"])
    return yg


def strap(cv: Canvas, strips: list[Strip], y: float, across: bool = True):
    """Joins source/drain strips of one net by a Via1 on each and a Metal2 wire along y, for a
    device whose strips of that net cannot reach a Metal1 bus.

    The Via1's Metal1 pad lies across the strip, which fits any finger width and keeps M1.b to the
    neighbouring strips at the kit's strip pitch. With across=False it lies along the strip and
    reaches least beside it, for a finger at least as long as the pad."""
    for s in strips:
        cv.via1(s.xc, y, m1_vertical=not across, m2_vertical=False)
    if len(strips) > 1:
        half = DR["V1.a"] / 2 + DR["M2.c1"]
        cv.m2h(y, min(s.xc for s in strips) - half, max(s.xc for s in strips) + half)


def via_rise() -> float:
    """Least rise of a Via1 with its Metal1 pad across (via1(m1_vertical=False)) above the centre of
    a Metal1 line of width M1.a that it must clear by M1.b."""
    return DR["M1.a"] / 2 + DR["M1.b"] + DR["V1.a"] / 2 + DR["V1.c"]


def cross_couple(cv: Canvas, mpL: Mos, qL: list[Strip], mpR: Mos, qR: list[Strip], rise: float,
                 grid: float):
    """Cross-coupled sg13_lv_pmos pair mpL (left, output strips qL of net Q) and mpR (right, output
    strips qR of net QB), each of one or more fingers, every output strip stopping at its Activ.
    Of the two crossing nets, Q reaches mpR's gate in Metal1 and QB reaches mpL's gate in Metal2."""
    m1, ce = DR["M1.a"], DR["M1.c1"]
    c, d = DR["Cnt.a"] / 2, DR["Cnt.d"]
    qL = sorted(qL, key=lambda s: s.x0)
    qR = sorted(qR, key=lambda s: s.x0)
    gR = (mpR.gates[0][0] + mpR.gates[0][1]) / 2
    gL = (mpL.gates[-1][0] + mpL.gates[-1][1]) / 2

    # Q to mpR's gate in Metal1
    # A Cont over mpR's innermost (leftmost) gate takes a Metal1 line from mpL's outermost Q strip,
    # which every Q strip rises to. The line passes over mpR's innermost QB strip only.
    yq = gate_bar(cv, mpR, "top", [gR])
    for s in qL:
        cv.box("Metal1", s.x0, mpL.top, s.x1, yq + m1 / 2)
    cv.box("Metal1", qL[0].x0, yq - m1 / 2, gR + c + ce, yq + m1 / 2)

    # QB to mpL's gate in Metal2
    # A GatPoly riser at mpL's innermost (rightmost) gate reaches a Cont and Via1 `rise` um above the
    # Q line. Metal2 runs from there over mpR's innermost QB strip and down to the strap of mpR's
    # QB strips at the middle of its Activ.
    yqb = yq + rise
    if mpL.ng > 1:
        gate_bar(cv, mpL, "top", [])
    cv.box("GatPoly", gL - c - d, mpL.top + DR["Gat.d"], gL + c + d, yqb + c + d)
    cv.cont(gL, yqb)
    cv.via1(gL, yqb, m1_vertical=False, m2_vertical=False)
    y_v = round((mpR.y + mpR.top) / 2 / grid) * grid
    strap(cv, qR, y_v)
    q = qR[0]
    half = DR["V1.a"] / 2 + DR["M2.c1"]
    cv.m2h(yqb, gL - half, q.xc + DR["M2.a"] / 2)
    cv.m2v(q.xc, y_v - DR["M2.a"] / 2, yqb + DR["M2.a"] / 2)


def cross_couple_below(cv: Canvas, mpL: Mos, qL: list[Strip], mpR: Mos, qR: list[Strip],
                       grid: float) -> float:
    """Cross-coupled one-finger sg13_lv_pmos pair mpL (left, output strip qL of net Q) and mpR
    (right, output strip qR of net QB) without Metal2; returns the y of the Cont row below mpL.

    Q reaches mpR's gate in Metal1 above the pair, as in cross_couple. QB reaches mpL's gate through
    a GatPoly bar below mpL, taken on to a Cont midway between the two Activs, and Metal1 from that
    Cont to qR, which continues down from mpR to meet it."""
    m1, ce = DR["M1.a"], DR["M1.c1"]
    c, d = DR["Cnt.a"] / 2, DR["Cnt.d"]
    if mpL.ng != 1 or mpR.ng != 1:
        raise LayoutError(f"{cv.name}: cross_couple_below takes one-finger devices, not {mpL.ng} and "
                          f"{mpR.ng}")
    q, qb = qL[0], qR[0]
    gR = (mpR.gates[0][0] + mpR.gates[0][1]) / 2

    # Q to mpR's gate in Metal1
    yq = gate_bar(cv, mpR, "top", [gR])
    cv.box("Metal1", q.x0, mpL.top, q.x1, yq + m1 / 2)
    cv.box("Metal1", q.x0, yq - m1 / 2, gR + c + ce, yq + m1 / 2)

    # QB to mpL's gate through GatPoly below it
    # The Cont keeps Gat.d of GatPoly from mpR's Activ and M1.b of Metal1 from Q's strip.
    x_c = round((mpL.right + mpR.x) / 2 / grid) * grid
    if mpR.x - x_c - c - d < DR["Gat.d"] - 1e-9 or x_c - c - ce - q.x1 < DR["M1.b"] - 1e-9:
        raise LayoutError(f"{cv.name}: the {mpR.x - mpL.right:.3f} um between the cross-coupled pair's "
                          f"Activs hold no Cont for the left gate")
    yc = gate_bar(cv, mpL, "bottom", [x_c])
    cv.box("Metal1", x_c - c - ce, yc - m1 / 2, qb.x1, yc + m1 / 2)
    cv.box("Metal1", qb.x0, yc - m1 / 2, qb.x1, mpR.y)
    return yc


# Series-parallel NMOS networks

@dataclass
class NetworkDevice:
    """One device of a network: its gate pin, its two nets (drain side first) and its instance."""
    pin: str
    top: str
    bottom: str
    mos: Mos
    gate: tuple                     # centre of its gate Cont (um)


@dataclass
class Network:
    """A drawn network, in um. strips maps each net to its source/drain strips, gates each pin to
    the centres of its gate Conts, tracks each net joined in Metal2 to (y, x0, x1) of its wire."""
    expression: str
    top_net: str
    bottom_net: str
    devices: list
    strips: dict
    gates: dict
    tracks: dict
    x0: float                       # Activ extent
    x1: float
    y: float
    top: float
    metal_bottom: float             # lowest Metal1 of the network

    @property
    def top_strips(self) -> list:
        return self.strips[self.top_net]

    @property
    def bottom_strips(self) -> list:
        return self.strips[self.bottom_net]


def parse_network(expression: str):
    """The tree of a network expression over pin names, & for series and | for parallel (& binds
    tighter): ('pin', name), or ('&' or '|', [children])."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|\S", expression)
    pos = 0

    def peek():
        return tokens[pos] if pos < len(tokens) else None

    def take(want=None):
        nonlocal pos
        t = peek()
        if t is None or (want is not None and t != want):
            raise LayoutError(f"network {expression!r}: expected {want or 'a pin'} at token {pos + 1}, "
                              f"found {t or 'the end'}")
        pos += 1
        return t

    def chain(op, sub):
        parts = [sub()]
        while peek() == op:
            take(op)
            parts.append(sub())
        flat = []
        for p in parts:
            flat += p[1] if p[0] == op else [p]
        return parts[0] if len(parts) == 1 else (op, flat)

    def atom():
        t = peek()
        if t == "(":
            take("(")
            node = chain("|", lambda: chain("&", atom))
            take(")")
            return node
        if t is None or not (t[0].isalpha() or t[0] == "_"):
            raise LayoutError(f"network {expression!r}: expected a pin at token {pos + 1}, "
                              f"found {t or 'the end'}")
        return ("pin", take())

    tree = chain("|", lambda: chain("&", atom))
    if peek() is not None:
        raise LayoutError(f"network {expression!r}: unexpected {peek()} at token {pos + 1}")
    return tree


def network_devices(expression: str, top: str, bottom: str, inner) -> list[tuple[str, str, str]]:
    """(pin, top net, bottom net) of each device of a network, in the expression's order.

    A series group names its inner nets before its members do theirs, in the order of `inner`."""
    tree = parse_network(expression)
    names = list(inner)
    used = []

    def walk(node, a, b):
        if node[0] == "pin":
            return [(node[1], a, b)]
        if node[0] == "|":
            return [d for child in node[1] for d in walk(child, a, b)]
        k = len(node[1]) - 1
        if len(used) + k > len(names):
            raise LayoutError(f"network {expression!r}: more inner nets than the {len(names)} named "
                              f"({', '.join(names) or 'none'})")
        junctions = names[len(used):len(used) + k]
        used.extend(junctions)
        nets = [a] + junctions + [b]
        return [d for child, x, y in zip(node[1], nets, nets[1:]) for d in walk(child, x, y)]

    devices = walk(tree, top, bottom)
    if len(used) != len(names):
        raise LayoutError(f"network {expression!r}: {len(used)} inner nets, but {len(names)} named "
                          f"({', '.join(names)})")
    return devices


def network_trails(devices: list[tuple[str, str, str]], start: str) -> list[list[tuple[int, str, str]]]:
    """The fewest trails that take every device once, each a list of (device index, from net, to
    net), so that the devices of a trail share their source/drain strips. Trails start at `start`
    where they can, and take devices in their order."""
    degree = Counter()
    for _, a, b in devices:
        degree[a] += 1
        degree[b] += 1
    nets = list(dict.fromkeys([start] + [n for _, a, b in devices for n in (a, b)]))
    odd = [v for v in nets if degree[v] % 2]
    need = max(1, len(odd) // 2)

    def search(trails, at, used):
        if len(used) == len(devices):
            return trails
        if at is not None:
            for i, (_, a, b) in enumerate(devices):
                if i not in used and at in (a, b):
                    to = b if at == a else a
                    found = search(trails[:-1] + [trails[-1] + [(i, at, to)]], to, used | {i})
                    if found:
                        return found
            return search(trails, None, used)
        if len(trails) >= need:
            return None
        for v in dict.fromkeys([start] + odd + nets):
            if any(i not in used and v in (a, b) for i, (_, a, b) in enumerate(devices)):
                found = search(trails + [[]], v, used)
                if found:
                    return found
        return None

    return search([], None, frozenset())


def network(cv: Canvas, expression: str, x: float, y: float, w, l, top: str, bottom: str,
            inner=(), pins=None, reach: dict | None = None, reach_below: bool = False) -> Network:
    """Series-parallel network of one-finger kit sg13_lv_nmos devices between the nets top and
    bottom, its Activ's lower-left corner at (x, y); returns its strips, gate Conts and Metal2 wires.

    expression is written from the top node down, & for series and | for parallel, over pin names
    that must all be in `pins` when given. inner names the inner nets in the order that
    network_devices() takes them. w and l are a width and gate length in um, or maps of pin to
    them. Devices of one trail (network_trails) and one width share their strips. Each gate takes a
    Cont above the Activ with a Metal1 pad across, for the caller's wire. The strips of a net are
    joined by Via1 and a Metal2 wire along the Activ, and reach maps a net to an x that its wire
    runs on to, for the caller's own Via1 there. With reach_below, the nets of reach take their
    tracks after the others, below them where the wires overlap, so that a wire over the network
    runs beside the network's own nets rather than a reached one."""
    devices = network_devices(expression, top, bottom, inner)
    if pins is not None:
        for pin, _, _ in devices:
            if pin not in pins:
                raise LayoutError(f"{cv.name}: network {expression!r} names pin {pin}, which "
                                  f"{cv.name} lacks")
    width = (lambda p: w[p]) if isinstance(w, dict) else (lambda p: w)
    length = (lambda p: l[p]) if isinstance(l, dict) else (lambda p: l)
    c, ce, m1 = DR["Cnt.a"] / 2, DR["M1.c1"], DR["M1.a"]

    # Devices along the trails
    # A device shares its first strip with the one before it in its trail where their widths agree.
    placed, strips_at, cursor, prev = {}, [], x, None
    for trail in network_trails(devices, top):
        for k, (i, a, b) in enumerate(trail):
            pin = devices[i][0]
            geo = cv.pcell("nmos", width(pin), 1, length(pin))
            act = db.Region(geo.begin_shapes_rec(cv.li["Activ"])).bbox()
            first = min(s.bbox().left for s in geo.each_shape(cv.li["Metal1"]) if s.is_box()) * DBU
            share = k > 0 and abs(prev.finger_width - act.height() * DBU) < 1e-9
            if share:
                at = prev.strips[-1].x0 - first
            else:
                at = cursor + (DR["Act.b"] if prev is not None else 0.0)
            mos = cv.mos("nmos", width(pin), 1, at, y, length(pin))
            placed[i] = mos
            if not share:
                strips_at.append((mos.strips[0], a))
            strips_at.append((mos.strips[1], b))
            cursor, prev = mos.x + act.width() * DBU, mos

    # Gate Conts above the Activ, a Metal1 pad across each
    out_devices, gates = [], {}
    for i, (pin, t, b) in enumerate(devices):
        mos = placed[i]
        xc = sum(mos.gates[0]) / 2
        yc = gate_bar(cv, mos, "top", [xc])
        cv.box("Metal1", xc - c - ce, yc - m1 / 2, xc + c + ce, yc + m1 / 2)
        gates.setdefault(pin, []).append((xc, yc))
        out_devices.append(NetworkDevice(pin, t, b, mos, (xc, yc)))

    # Strips by net
    strips: dict = {}
    for s, net in strips_at:
        strips.setdefault(net, []).append(s)

    # Metal2 wires, one a net
    # Tracks go down from the top of the lowest Activ, and the Via1 pads stand along the strips,
    # inside the Activ where the tracks fit.
    reach = reach or {}
    v, v1e, m2, m2s = DR["V1.a"] / 2, DR["V1.c1"], DR["M2.a"], DR["M2.b"]
    pad_w, pad_l = v + DR["V1.c"], v + v1e
    y_top = min(d.mos.top for d in out_devices)
    spans = []
    for net, ss in strips.items():
        if len(ss) < 2 and net not in reach:
            continue
        xs = [s.xc for s in ss] + ([reach[net]] if net in reach else [])
        spans.append((min(xs) - v - DR["M2.c1"], max(xs) + v + DR["M2.c1"], net))
    track_end, tracks, metal_bottom = [], {}, y
    for lo, hi, net in sorted(spans, key=lambda span: (reach_below and span[2] in reach, span)):
        k = next((k for k, end in enumerate(track_end) if end + m2s <= lo + 1e-9), len(track_end))
        if k == len(track_end):
            track_end.append(hi)
        track_end[k] = hi
        yt = round((y_top - pad_l - k * (m2 + m2s)) / DBU) * DBU
        tracks[net] = (yt, lo, hi)
        cv.m2h(yt, lo, hi)
        for s in strips[net]:
            cv.box("Via1", s.xc - v, yt - v, s.xc + v, yt + v)
            cv.box("Metal1", s.xc - pad_w, yt - pad_l, s.xc + pad_w, yt + pad_l)
            if yt - pad_l < s.y0:
                cv.box("Metal1", s.x0, yt - pad_l, s.x1, s.y0)
        metal_bottom = min(metal_bottom, yt - pad_l)

    x0 = min(d.mos.x for d in out_devices)
    x1 = max(d.mos.right for d in out_devices)
    return Network(expression, top, bottom, out_devices, strips, gates, tracks, x0, x1, y,
                   max(d.mos.top for d in out_devices), metal_bottom)


# Junction capacitors

@dataclass
class Capacitor:
    """A placed kit dpantenna, in um: its Activ and its Metal1 plate (x0, y0, x1, y1)."""
    activ: tuple
    plate: tuple


def junction_capacitor(cv: Canvas, w: float, l: float, x: float, y: float) -> Capacitor:
    """The kit's dpantenna (p+ diffusion in NWell, cathode the well) w wide along x and l long along
    y, its Activ's lower-left corner at (x, y).

    The PCell's Metal1 ends at its contacts, so a plate M1.c1 larger is drawn over it."""
    load_pcells()
    params = {"w": f"{w:.6g}u", "l": f"{l:.6g}u"}
    cell = cv.ly.create_cell("dpantenna", "SG13_dev", params)
    if cell is None:
        raise LayoutError(f"{cv.name}: kit PCell dpantenna {params} not created")
    act = db.Region(cell.begin_shapes_rec(cv.li["Activ"])).bbox()
    if act.left != 0 or act.bottom != 0:
        raise LayoutError(f"{cv.name}: kit PCell dpantenna Activ not at its origin")
    cv.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(n(x), n(y))))
    m = db.Region(cell.begin_shapes_rec(cv.li["Metal1"])).bbox()
    e = DR["M1.c1"]
    plate = (x + m.left * DBU - e, y + m.bottom * DBU - e, x + m.right * DBU + e, y + m.top * DBU + e)
    cv.box("Metal1", *plate)
    return Capacitor((x, y, x + act.width() * DBU, y + act.height() * DBU), plate)
