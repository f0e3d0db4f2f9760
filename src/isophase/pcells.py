"""The project's own parametric cells, drawn with klayout.db around the kit's SG13_dev nmos/pmos.

- Canvas: a top cell with helpers in um (boxes, Cont, Via1, labels, kit MOS instances).
- frame(): the template: prBoundary, Metal1 VDD/VSS rails, Metal2 power-clock rails A and B,
  NWell band.
- guard_ring(): closed p+ ring (pSD, Activ, Cont, Metal1) to VSS, or n+ ring in NWell to VDD;
  Metal1 and contacts only where no foreign Metal1 comes within M1.b.
- mos(): a kit nmos/pmos PCell with its gate fingers joined by a GatPoly bar (above or below
  the Activ) and contacts on that bar at chosen strip columns: a diode-connected MOS when the bar
  contacts land on its drain strips, a network device when they land beside it.
- tap(): NWell and substrate ties; psd_band(): the pSD band along the bottom edge of every cell.
- diode_mos(), network_input(), cross_couple(), strap(): wiring of the QSECRL devices (diode
  MOS, NMOS network input to its pin strip, cross-coupled pair, Metal2 strap of strips).
- template_rows(), ring_m1_bands(): the rows and the rings' Metal1 bands that placement fits to.
All project numbers come from isophase.rules; the kit's from isophase.kit.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as db

from isophase.kit import DR, LAYERS, load_pcells
from isophase.rules import Rules

DBU = 0.001


def n(x: float) -> int:
    """um -> database units, on the 1 nm grid."""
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
    x: float
    y: float
    w_f: float          # finger width (Activ height)
    ng: int
    strips: list = field(default_factory=list)
    gates: list = field(default_factory=list)   # (x0, x1) of each finger

    @property
    def top(self) -> float:
        return self.y + self.w_f

    @property
    def right(self) -> float:
        return self.strips[-1].x1 + DR["Cnt.c"]


def via1_pad(r: Rules) -> tuple[float, float]:
    """Half width across and half length along of the Metal1 pad of a Via1 (um): V1.c across,
    V1.c1 at the ends, long enough that a lone pad meets M1.d."""
    h = DR["V1.a"] / 2
    wide = h + DR["V1.c"]
    g = r["kit.mfg_grid"]
    return wide, max(h + DR["V1.c1"], math.ceil(DR["M1.d"] / (4 * wide) / g) * g)


class Canvas:
    def __init__(self, name: str, rules: Rules):
        self.r = rules
        self.ly = db.Layout()
        self.ly.dbu = DBU
        self.top = self.ly.create_cell(name)
        self.name = name
        self.li = {k: self.ly.layer(*v) for k, v in LAYERS.items()}
        self.ring_m1_own = {}          # net -> Metal1 a ring of that net may merge with (its rail)

    # primitives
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
        """Via1 with its Metal1 and Metal2 landing pads (end-of-line enclosure along the wire)."""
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

    # kit devices
    def pcell(self, kind: str, w: float, ng: int, l: float | None = None):
        """The kit's SG13_dev nmos/pmos at total width w, ng fingers and gate length l (um;
        default the rule table's devices.l)."""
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
        act = db.Region(cell.begin_shapes_rec(self.li["Activ"])).merged()
        big = max(act.each(), key=lambda p: p.area())
        b = big.bbox()
        if b.left != 0 or b.bottom != 0:
            raise LayoutError(f"{self.name}: kit PCell {kind} Activ not at its origin")
        params = (kind, w, ng, l)
        wf = b.height() * DBU
        m = Mos(x, y, wf, ng)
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
    and puts a Cont at each x of contacts_at on it. The Cont is M1.b clear of the strip ends so
    that a strip not extended to it keeps its spacing. Returns the Cont centre y."""
    c, d = DR["Cnt.a"], DR["Cnt.d"]
    gap = max(DR["Cnt.e"], DR["M1.b"])                 # Cont (and its Metal1) clear of Activ/strips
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
    """The template: boundary, supply rails (Metal1), power-clock rails (Metal2) labelled PHI and
    PHIB as the variant puts them (rule table variants.*), NWell band."""
    r = cv.r
    H = r.height
    sw = r["template.site_width"]
    if abs(width / sw - round(width / sw)) > 1e-6:
        raise LayoutError(f"{cv.name}: width {width} is not a multiple of the site width {sw}")
    cv.box("prBoundary", 0, 0, width, H)
    hw = r["rails.supply.width"] / 2
    cv.box("Metal1", 0, -hw, width, hw)
    cv.box("Metal1", 0, H - hw, width, H + hw)
    cv.label("Metal1.text", r["rails.supply.vss_net"], width / 2, 0)
    cv.label("Metal1.text", r["rails.supply.vdd_net"], width / 2, H)
    cw = r["rails.clock.width"] / 2
    for y in (r.y_a, r.y_b):
        cv.box("Metal2", 0, y - cw, width, y + cw)
    for pin in ("PHI", "PHIB"):
        cv.label("Metal2.text", pin, width / 2, r.rail_y(r.variant_rail(variant, pin)))
    cv.ring_m1_own[r["rails.supply.vss_net"]] = db.Region(db.Box(n(0), n(-hw), n(width), n(hw)))
    cv.ring_m1_own[r["rails.supply.vdd_net"]] = db.Region(db.Box(n(0), n(H - hw), n(width), n(H + hw)))
    if nwell:
        y0 = nwell_bottom(r)
        ext = DR["NW.e"]
        cv.box("NWell", -ext, y0, width + ext, H + ext)


def template_rows(r: Rules) -> dict:
    """The template's rows (um): the p+ ring's outer box edges in y, the NWell edge (NW.f above the
    p+ ring) and the n+ ring's (NW.e above the NWell edge). Every cell uses the same rows, so
    wells and rings line up by abutment."""
    m = r["template.edge_margin"]
    p_top = r["template.p_ring_top"]
    nw = p_top + DR["NW.f"]
    return {"p": (m, p_top), "nwell": nw, "n": (nw + DR["NW.e"], r.height - m)}


def nwell_bottom(r: Rules) -> float:
    return template_rows(r)["nwell"]


def ring_m1_width() -> float:
    """Width of a guard ring's Metal1 across a segment: Cont plus M1.c1 on each side (under 0.30 um,
    so not wide metal, M1.e)."""
    return DR["Cnt.a"] + 2 * DR["M1.c1"]


def ring_m1_bands(r: Rules) -> dict:
    """The y bands (um) that the guard rings' Metal1 takes along their horizontal segments, and the
    Metal1 space a wire running along each band keeps: kind -> (bottom segment (y0, y1, space),
    top segment (y0, y1, space)). A segment under a supply rail merges with it into wide Metal1,
    so a long wire beside it keeps M1.e; beside the others, M1.b. Wires kept that clear of these
    bands leave the ring's contacts in place."""
    rows = template_rows(r)
    w, h = r["ring.width"], ring_m1_width() / 2
    hw = r["rails.supply.width"] / 2
    rails = ((-hw, hw), (r.height - hw, r.height + hw))
    out = {}
    for kind in ("p", "n"):
        y0, y1 = rows[kind]
        segs = []
        for yc in (y0 + w / 2, y1 - w / 2):
            a, b = yc - h, yc + h
            merged = any(a <= r1 and b >= r0 for r0, r1 in rails)
            segs.append((a, b, DR["M1.e"] if merged else DR["M1.b"]))
        out[kind] = tuple(segs)
    return out


def guard_ring(cv: Canvas, kind: str, x0: float, y0: float, x1: float, y1: float,
               pSD_to_edges: tuple | None = None):
    """Closed guard ring, outer box (x0, y0)-(x1, y1). kind 'p': p+ ring (pSD) to VSS;
    kind 'n': n+ ring in NWell to VDD (the NWell comes from the frame). Metal1 and Cont are put
    wherever no foreign Metal1 comes within M1.b; call it after all other Metal1 is drawn.
    Returns the list of contact centres; raises if the ring ends with fewer than
    ring.contacts_min contacts or a gap between neighbouring contacts over ring.contact_gap_max."""
    r = cv.r
    w = r["ring.width"]
    outer = db.Region(db.Box(n(x0), n(y0), n(x1), n(y1)))
    inner = db.Region(db.Box(n(x0 + w), n(y0 + w), n(x1 - w), n(y1 - w)))
    loop = outer - inner
    cv.top.shapes(cv.li["Activ"]).insert(loop)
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
    # free Metal1 along the loop
    net = r["rails.supply.vss_net"] if kind == "p" else r["rails.supply.vdd_net"]
    foreign = cv.region("Metal1").merged() - cv.ring_m1_own.get(net, db.Region())
    # ring Metal1 is Cont + M1.c1 on each side across the segment: under 0.30 um, so not wide
    # (M1.e); M1.b from everything else
    m1w = ring_m1_width()
    foreign = foreign.sized(n(DR["M1.b"]))
    island_min = r["ring.m1_island_min"]
    conts = []
    m1 = db.Region()
    # segments: (axis, fixed centre, lo, hi)
    segs = [("x", y0 + w / 2, x0, x1), ("x", y1 - w / 2, x0, x1),
            ("y", x0 + w / 2, y0 + w, y1 - w), ("y", x1 - w / 2, y0 + w, y1 - w)]
    for axis, fc, lo, hi in segs:
        if axis == "x":
            band = db.Region(db.Box(n(lo), n(fc - m1w / 2), n(hi), n(fc + m1w / 2)))
        else:
            band = db.Region(db.Box(n(fc - m1w / 2), n(lo), n(fc + m1w / 2), n(hi)))
        # free intervals along the segment: blocked wherever foreign Metal1 touches any part of
        # its cross-section
        blocked = sorted(((p.bbox().left, p.bbox().right) if axis == "x" else
                          (p.bbox().bottom, p.bbox().top)) for p in (band & foreign).merged().each())
        free_iv, cur = [], n(lo)
        for b0, b1 in blocked:
            if b0 > cur:
                free_iv.append((cur, b0))
            cur = max(cur, b1)
        if cur < n(hi):
            free_iv.append((cur, n(hi)))
        for i0, i1 in free_iv:
            a0, a1 = i0 * DBU, i1 * DBU
            if i1 - i0 < n(island_min):
                continue
            if axis == "x":
                b = db.Box(i0, n(fc - m1w / 2), i1, n(fc + m1w / 2))
            else:
                b = db.Box(n(fc - m1w / 2), i0, n(fc + m1w / 2), i1)
            for t in ring_contacts(r, a0, a1, (lo, hi) if axis == "x" else None):
                if axis == "x":
                    cv.cont(t, fc)
                    conts.append((t, fc))
                else:
                    cv.cont(fc, t)
                    conts.append((fc, t))
            m1 += db.Region(b)
    # close the (w - m1w) notches where a side's Metal1 meets a top or bottom piece
    half = n((w - m1w) / 2) // 2 + 1
    m1 = m1.merged().sized(half).sized(-half)
    cv.top.shapes(cv.li["Metal1"]).insert(m1)
    check_ring_contacts(r, conts, (x0 + w / 2, y0 + w / 2, x1 - w / 2, y1 - w / 2), cv.name)
    return conts


def ring_contacts(r: Rules, a0: float, a1: float, ends: tuple | None = None) -> list[float]:
    """Contact centres (um) that guard_ring() puts on a free stretch [a0, a1] of a ring segment:
    none on a stretch under ring.m1_island_min, else as many as fit at ring.cont_step, centred,
    on the manufacturing grid. ends: where the segment's Activ ends along it (the ring's outer
    edge at a top or bottom segment's corners); a stretch reaching an end gives up Cnt.c - M1.c1
    there, so that its contacts keep Cnt.c inside the Activ. Worked in whole nm, so that a stretch
    of exactly the island length holds its contact."""
    def nm(v):
        return int(round(v / DBU))
    A0, A1 = nm(a0), nm(a1)
    full = A1 - A0
    if full < nm(r["ring.m1_island_min"]):
        return []
    if ends is not None:
        keep = nm(DR["Cnt.c"]) - nm(DR["M1.c1"])
        A0, A1 = max(A0, nm(ends[0]) + keep), min(A1, nm(ends[1]) - keep)
        full = A1 - A0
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


def _perimeter_pos(pt, rect) -> float:
    """Position of a point on a rectangle's centre line, measured along it from the lower-left."""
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
    """A ring holds at least ring.contacts_min contacts, with no gap along its centre line over
    ring.contact_gap_max."""
    need = r["ring.contacts_min"]
    if len(conts) < need:
        raise LayoutError(f"{name}: guard ring {rect} holds {len(conts)} contacts, fewer than {need}")
    x0, y0, x1, y1 = rect
    per = 2 * ((x1 - x0) + (y1 - y0))
    pos = sorted(_perimeter_pos(p, rect) for p in conts)
    gaps = [b - a for a, b in zip(pos, pos[1:])] + [per - pos[-1] + pos[0]]
    worst = max(gaps)
    if worst > r["ring.contact_gap_max"] + 1e-9:
        raise LayoutError(f"{name}: guard ring {rect}: {worst:.3f} um between contacts, over "
                          f"{r['ring.contact_gap_max']} um")
    return worst


def write(cv: Canvas, path):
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
    """The pSD band along the bottom edge, (0, 0)-(width, psd_band_top), that every cell holds:
    logic cells as their p+ ring's pSD taken to the edges, isq_tap as its substrate tie's, fill
    cells bare. pSD then runs unbroken along a row, and never meets the pSD of the row below
    (flipped) at a corner only, next to a cell without it (pSD.a, pSD.b)."""
    cv.box("pSD", 0, 0, width, psd_band_top(cv.r))


def tap(cv: Canvas, width: float):
    """isq_tap: an NWell tie (N+ Activ in the NWell band, Cont, Metal1 to VDD) under the VDD rail
    and a substrate tie (P+ Activ in pSD, Cont, Metal1 to VSS) under the VSS rail."""
    r = cv.r
    rows = template_rows(r)
    m, w = r["template.edge_margin"], r["ring.width"]
    step = r["ring.cont_step"]
    c = DR["Cnt.a"]
    frame(cv, width)
    for (y0, y1), kind in (((rows["p"][0], rows["p"][0] + w), "p"), ((rows["n"][1] - w, rows["n"][1]), "n")):
        x0, x1 = m, width - m
        cv.box("Activ", x0, y0, x1, y1)
        if kind == "p":
            psd_band(cv, width)
        k = int((x1 - x0 - 2 * DR["Cnt.c"] - c) // step) + 1
        first = (x0 + x1) / 2 - (k - 1) * step / 2
        for i in range(k):
            cv.cont(first + i * step, (y0 + y1) / 2)
        cv.box("Metal1", x0 + DR["Cnt.c"] - DR["M1.c1"], y0, x1 - DR["Cnt.c"] + DR["M1.c1"], y1)


def diode_mos(cv: Canvas, m: Mos, side: str, drains: list[Strip], endcap: bool = True) -> float:
    """Diode-connected MOS: the gate bar on `side` ('top' or 'bottom') with a Cont over each drain
    strip, and each drain strip extended over its Cont, so gate = drain. With endcap=False the
    strips stop at the Cont's edge (a bus along the Cont row gives the Metal1 end enclosure).
    Returns the y of the Cont row."""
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
    """Input of a one-device NMOS network: the gate bar on `side` with one Cont at x_cont (over a
    source strip that stops at the Activ, or beyond the device's last strip), a Metal1 pad from the
    Cont to a pin strip on the track x_pin, the strip reaching `tracks_down` Metal1 tracks below
    the pad, and the pin's label. Returns the y of the Cont."""
    r = cv.r
    m1, ce = DR["M1.a"], DR["M1.c1"]
    c = DR["Cnt.a"] / 2
    w = r["pins.strip_width"]
    yg = gate_bar(cv, m, side, [x_cont])
    cv.box("Metal1", min(x_cont - c - ce, x_pin - w / 2), yg - m1 / 2,
           max(x_cont + c + ce, x_pin + w / 2), yg + m1 / 2)
    lo = yg - tracks_down * r["pins.y_pitch"]
    cv.box("Metal1", x_pin - w / 2, lo, x_pin + w / 2, yg + m1 / 2)
    cv.label("Metal1.text", pin, x_pin, lo + r["pins.y_pitch"])
    return yg


def strap(cv: Canvas, strips: list[Strip], y: float, across: bool = True):
    """Joins source/drain strips of one net in Metal2 along y: a Via1 on each strip and a Metal2
    wire over them. The Via1's Metal1 pad lies across the strip (fits any finger width; keeps M1.b
    to the neighbouring strips at the kit's strip pitch), or along it (across=False: reaches least
    beside the strip, for a finger at least as long as the pad). For a device whose strips of that
    net cannot reach a Metal1 bus."""
    for s in strips:
        cv.via1(s.xc, y, m1_vertical=not across, m2_vertical=False)
    if len(strips) > 1:
        half = DR["V1.a"] / 2 + DR["M2.c1"]
        cv.m2h(y, min(s.xc for s in strips) - half, max(s.xc for s in strips) + half)


def via_rise() -> float:
    """Least rise of a Via1 (Metal1 pad across, as via1(m1_vertical=False)) above the centre of a
    Metal1 line of width M1.a that it must clear by M1.b."""
    return DR["M1.a"] / 2 + DR["M1.b"] + DR["V1.a"] / 2 + DR["V1.c"]


def cross_couple(cv: Canvas, mpL: Mos, qL: list[Strip], mpR: Mos, qR: list[Strip], rise: float,
                 grid: float):
    """Cross-coupled sg13_lv_pmos pair mpL (left) and mpR (right), each of one or more fingers,
    with output strips qL (net Q, of mpL) and qR (net QB, of mpR); every output strip stops at its
    Activ. One of the two crossing nets must change layer:
    - mpR's gate takes Q in Metal1: its gate bar above with one Cont over its innermost (leftmost)
      gate, and a Metal1 line at that Cont's height from mpL's outermost Q strip; every Q strip of
      mpL rises to it; the line passes over mpR's innermost QB strip only.
    - mpL's gate takes QB in Metal2: its gate bar above, a GatPoly riser at its innermost
      (rightmost) gate up to a Cont `rise` um above the Q line (Via1 with its Metal1 pad across),
      Metal2 to above mpR's innermost QB strip and down to the strap that joins mpR's QB strips
      at the middle of its Activ."""
    m1, ce = DR["M1.a"], DR["M1.c1"]
    c, d = DR["Cnt.a"] / 2, DR["Cnt.d"]
    qL = sorted(qL, key=lambda s: s.x0)
    qR = sorted(qR, key=lambda s: s.x0)
    gR = (mpR.gates[0][0] + mpR.gates[0][1]) / 2
    gL = (mpL.gates[-1][0] + mpL.gates[-1][1]) / 2
    yq = gate_bar(cv, mpR, "top", [gR])
    for s in qL:
        cv.box("Metal1", s.x0, mpL.top, s.x1, yq + m1 / 2)
    cv.box("Metal1", qL[0].x0, yq - m1 / 2, gR + c + ce, yq + m1 / 2)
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
