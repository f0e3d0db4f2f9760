"""Recipe of isq_buf_p0 / isq_buf_p1: finger counts, placement order and wiring on the template.

Devices and sizes are those of cells/isq_buf_p0.spice (rule table sizes.isq_buf); the variants
differ only in the rail each power-clock drop lands on (rule table variants.*). `width(rules)`
gives the cell width from the rule table without drawing or writing a file; `finger_plan(rules)`
the finger counts; `draw(cv, variant)` draws.

Left half: the Q side; the right half mirrors it about the cell's centre line (the QB side), so
every Activ of X lies on the left and every Activ of XB on the right (pairs Q/QB, PQ/PQB, NQ/NQB).

    NMOS row (p+ ring to VSS):  [MND w=wd_bot][MN w=wn]   | A/AB pins |  mirror
    PMOS row (n+ ring to VDD):  [MPD w=wd_top]  [MP w=wp] |  Q line   |  mirror

Finger counts (the placement decision). Each device is split into the fewest equal fingers whose
finger width fits its row (`fingers`, `finger_plan`):
- a row's largest finger (`rows`) is the room between its guard ring's Metal1 along the ring
  segments below and above it (template_rows, ring_m1_bands), less the wiring stacked below and
  above the Activ, each wire M1.b clear of the ring's Metal1 (M1.e beside a segment merged with a
  supply rail), so the ring keeps its contacts. NMOS row, below: MND's gate bar with its Cont
  row and the NQ bus; above: MND's PHIB bus, MN's gate bar and pad. PMOS row, below: the PQ link;
  above: MPD's diode Cont row and PHI bus, or the Q line and the Via1 of MP_Q's gate above it;
- the finger width is a multiple of kit.mfg_grid, and of PCELL_FINGER fine_grid under
  fine_below (the kit PCell draws such a finger without contacts), and not under Act.a. A width
  that no finger count draws raises FingerError, naming the nearest drawable widths.
Strip nets (from the cell edge inwards):
- MND: inner strip NQ, alternating with PHIB. Gate bar below with a Cont on each NQ strip (a
  diode) but one shared with MN (with none left, one Cont over its innermost gate); the NQ bus
  runs along that Cont row to MN's NQ strips. PHIB strips up to the PHIB bus; one column drops
  from the bus to the PHIB rail (`_drop_candidates`).
- MN: outer strip NQ, alternating with Q. MND and MN share their NQ strip where their finger
  widths are equal; otherwise MN sits Act.b from MND and the NQ bus (Metal1) joins them. Gate
  bar above with one Cont over the innermost NQ strip, or M1.b beyond an innermost Q strip; its
  pad leads to the A/AB pin strip in the centre channel. The innermost Q strip is the output
  column; further Q strips join it by a Metal2 strap over the Activ.
- MPD: inner strip PQ, alternating with PHI. Gate bar above with a Cont on each PQ strip (a
  diode); PHI strips up to the PHI bus, which drops at the cell's side to the PHI rail.
- MP: inner strip Q, alternating with PQ. MP sits Act.b or more from MPD, moved inwards until
  its inner strip is over MN's output column (straight) or inward of it (the output then jogs
  inwards on the one Metal1 track between the two rings' Metal1). The PQ link below joins every
  PQ strip of MPD and MP. Cross-coupling (pcells.cross_couple): MP_QB's gate <- Q in Metal1 over
  MP_Q's rising Q strips; MP_Q's gate <- QB in Metal2; MP_QB's QB strips strapped in Metal2.
Ring contacts: the PHI column, the PHIB drop and the output columns cross the p+ ring's top and
the n+ ring's bottom Metal1. The PHIB drop goes on the innermost PHIB strip where both rings then
keep their contacts within ring.contact_gap_max in p0 and p1 (`_rings_ok`, the guard ring's own
contact placement, pcells.ring_contacts); else on another PHIB strip or off it along the bus;
else MND moves inwards by SHIFT_STEP.
Width: the larger of the two rows' inner Activ edges plus half of harden.s_qq, then as many
isq_site sites as the A/AB pin strips (Metal2 tracks, M1.b apart and from MN) and the Q/QB pin
stubs (the next track inwards of MP's output strip, M1.b apart) need.
"""

import math
from dataclasses import dataclass

from isophase.kit import DR, PCELL_FINGER
from isophase.pcells import (Canvas, LayoutError, cross_couple, diode_mos, frame, gate_bar, guard_ring,
                             network_input, ring_contacts, ring_m1_bands, ring_m1_width, strap,
                             template_rows, via1_pad, via_rise)

PIN_TRACKS = 3      # A/AB pin strips reach this many Metal1 tracks below their gate pads
EPS = 1e-6


class FingerError(ValueError):
    """A device width that cannot be drawn as equal fingers in its row."""


def _split(W: int, top: int, G: int) -> int | None:
    """Fewest equal fingers of a width of W nm, each at most top nm (see fingers), or None."""
    fine_below = round(PCELL_FINGER["fine_below"] * 1000)
    fine, w_min = round(PCELL_FINGER["fine_grid"] * 1000), round(DR["Act.a"] * 1000)
    ng = max(1, -(-W // top))
    while W >= ng * w_min:
        if W % ng == 0:
            wf = W // ng
            if wf % G == 0 and (wf >= fine_below or wf % fine == 0) and wf <= top:
                return ng
        ng += 1
    return None


def fingers(w: float, w_max: float, grid: float) -> tuple[int, float]:
    """(ng, finger width) of the fewest equal fingers of total width w, each at most w_max: the
    finger width a multiple of grid, of PCELL_FINGER fine_grid below fine_below, and not under
    Act.a. Raises FingerError naming the width, and the nearest drawable widths, when no finger
    count can draw it."""
    W, G = round(w * 1000), round(grid * 1000)
    top = math.floor(w_max * 1000 + EPS)
    if not (w > 0 and abs(w * 1000 - W) < EPS * 1000 and W % G == 0):
        raise FingerError(f"w = {w} um is not a positive multiple of the {grid} um grid")
    if top < round(DR["Act.a"] * 1000):
        raise FingerError(f"w = {w} um: the row's largest finger {w_max:.3f} um is under Act.a")
    ng = _split(W, top, G)
    if ng is not None:
        return ng, W // ng / 1000
    near = [next((x for x in (W + s * k * G for k in range(1, 1000)) if x > 0 and _split(x, top, G)),
                 None) for s in (-1, 1)]
    raise FingerError(f"w = {w} um cannot be split into equal fingers of at most {w_max:.3f} um "
                      f"on the {grid} um grid ({PCELL_FINGER['fine_grid']} um under "
                      f"{PCELL_FINGER['fine_below']} um), none under Act.a {DR['Act.a']} um; "
                      f"nearest drawable: {', '.join(f'{x / 1000:g} um' for x in near if x)}")


def _up(x: float, g: float) -> float:
    return math.ceil(x / g - EPS) * g


def _down(x: float, g: float) -> float:
    return math.floor(x / g + EPS) * g


def rows(r) -> dict:
    """Activ bottom and highest Activ top of the devices of each row (um): 'n' (MND, MN) and 'p'
    (MPD, MP), from the template's ring rows and the wiring stacked below and above the Activ."""
    g = r["kit.mfg_grid"]
    w = r["ring.width"]
    t = template_rows(r)
    bands = ring_m1_bands(r)
    c, m1, sp = DR["Cnt.a"], DR["M1.a"], DR["M1.b"]
    gap = max(DR["Cnt.e"], DR["M1.b"])            # gate bar Cont row clear of Activ (gate_bar)
    # NMOS: below, MND's gate bar (GatPoly) and the NQ bus over its Cont row
    a0 = max(bands["p"][0][1] + bands["p"][0][2] + gap + c,
             t["p"][0] + w + DR["Gat.d"] + gap + c + DR["Cnt.d"])
    # above: MND's PHIB bus (M1.b over the Activ), MN's gate bar and its Metal1 pad
    m1_above = max(sp + m1, gap + c / 2 + m1 / 2)
    a1 = min(bands["p"][1][0] - bands["p"][1][2] - m1_above,
             t["p"][1] - w - DR["Gat.d"] - (gap + c + DR["Cnt.d"]))
    # PMOS: below, the PQ link
    p0 = bands["n"][0][1] + bands["n"][0][2] + m1 + sp
    # above: MPD's diode Cont row (strips end M1.c1 over it) and PHI bus; MP's Q line, the Via1 of
    # MP_Q's gate above it (pad across) and its GatPoly riser
    yq = gap + c / 2
    pad = DR["V1.a"] / 2 + DR["V1.c"]
    m1_above_p = max(gap + c + DR["M1.c1"] + sp + m1, yq + via_rise() + pad)
    poly_above_p = max(gap + c + DR["Cnt.d"], yq + via_rise() + c / 2 + DR["Cnt.d"])
    p1 = min(bands["n"][1][0] - bands["n"][1][2] - m1_above_p,
             t["n"][1] - w - DR["Gat.d"] - poly_above_p)
    return {"n": (_up(a0, g), _down(a1, g)), "p": (_up(p0, g), _down(p1, g))}


# width key -> gate length key of sizes.isq_buf
LENGTH = {"wn": "ln", "wp": "lp", "wd_top": "ld_top", "wd_bot": "ld_bot"}


def length(r, key: str) -> float:
    """Gate length (um) of the device of width key `key`: sizes.isq_buf's length key, which the
    rule table must hold."""
    return float(r["sizes.isq_buf"][LENGTH[key]])


def finger_plan(r) -> dict:
    """size key -> (ng, finger width) for wn, wp, wd_top, wd_bot of sizes.isq_buf."""
    sz = r["sizes.isq_buf"]
    g = r["kit.mfg_grid"]
    rw = rows(r)
    out = {}
    for key, row in (("wd_bot", "n"), ("wn", "n"), ("wd_top", "p"), ("wp", "p")):
        y0, y1 = rw[row]
        try:
            out[key] = fingers(sz[key], y1 - y0, g)
        except FingerError as e:
            raise FingerError(f"sizes.isq_buf.{key}: {e}") from None
    return out


def nets(ng: int, inner: str, other: str) -> list[str]:
    """Net of each strip of an ng-finger device, from the cell edge inwards; the inner strip is
    `inner`, alternating with `other`."""
    return [inner if (ng - i) % 2 == 0 else other for i in range(ng + 1)]


@dataclass
class Plan:
    W: float                 # cell width (um), a whole number of sites
    sites: int
    fingers: dict            # size key -> (ng, finger width)
    shared: bool             # MND and MN share their NQ strip
    x: dict                  # device -> Activ left edge of the left half (um)
    rows: dict               # rows(r)
    x_pin: float             # the AB pin strip (left half); A at W - x_pin
    x_phi: float             # PHI drop column
    x_drop: float            # PHIB drop column (left half)


_GEOM: dict = {}


def _geom(r, kind: str, w: float, ng: int, l: float) -> dict:
    """Activ width and strip/gate offsets of a kit MOS, from the kit PCell (in a scratch layout)."""
    key = (kind, round(w, 6), ng, round(l, 6))
    if key not in _GEOM:
        cv = Canvas("isq_buf_plan", r)
        m = cv.mos(kind, w, ng, 0.0, 0.0, l)
        _GEOM[key] = {"width": m.right, "strips": [(s.x0, s.x1) for s in m.strips],
                      "gates": list(m.gates), "top": m.top}
    return _GEOM[key]


SHIFT_STEP = 0.05   # um: MND moves inwards in these steps when no PHIB drop keeps the rings contacted
SHIFT_MAX = 2.0


def _place(r, geo, ng, fp, x_phi, x_nd):
    """Device positions (left half) and cell width for MND at x_nd."""
    g = r["kit.mfg_grid"]
    m1, sp, ce = DR["M1.a"], DR["M1.b"], DR["M1.c1"]
    c = DR["Cnt.a"] / 2
    pins, xp = r["pins.strip_width"], r["pins.x_pitch"]
    shared = abs(fp["wd_bot"][1] - fp["wn"][1]) < EPS
    if shared:
        x_n = x_nd + geo["wd_bot"]["strips"][-1][0] - geo["wn"]["strips"][0][0]
    else:
        x_n = x_nd + geo["wd_bot"]["width"] + DR["Act.b"]
    s0 = geo["wd_top"]["strips"][0]
    x_pd = _up(x_phi + m1 / 2 + sp + m1 / 2 - (s0[0] + s0[1]) / 2, g)
    # MP: Act.b from MPD, inwards until its inner (Q) strip is over MN's output column or inside it
    mn_q = [i for i, n in enumerate(_mn_nets(ng["wn"])) if n == "Q"]
    sq = geo["wn"]["strips"][mn_q[-1]]
    xq_n = x_n + (sq[0] + sq[1]) / 2
    sq = geo["wp"]["strips"][-1]
    x_p = max(x_pd + geo["wd_top"]["width"] + DR["Act.b"], xq_n - (sq[0] + sq[1]) / 2)
    xq_p = x_p + (sq[0] + sq[1]) / 2
    e_n = x_n + geo["wn"]["width"]
    e_p = x_p + geo["wp"]["width"]
    inner_n = x_n + geo["wn"]["strips"][-1][1]          # MN's inner strip x1, or its strap Via1's
    if ng["wn"] % 2 == 1 and len(mn_q) > 1:            # pad where that strip is a strapped Q strip
        inner_n += via1_pad(r)[0] - (geo["wn"]["strips"][-1][1] - geo["wn"]["strips"][-1][0]) / 2
    x_cont = x_n + geo["wn"]["strips"][-1][1] + sp + ce + c if ng["wn"] % 2 == 1 else None
    q_x1 = x_p + geo["wp"]["strips"][-1][1]
    x_track = (math.floor(q_x1 / xp + EPS) + 1) * xp
    sw = r.site_width
    sites = math.ceil(2 * (max(e_n, e_p) + r["harden.s_qq"] / 2) / sw - EPS)
    while True:
        h = sites * sw / 2
        x_pin = _down(h - pins / 2 - sp / 2, xp)
        ok = x_pin - pins / 2 - sp >= inner_n - EPS                      # pin strip clear of MN
        ok &= x_track + pins / 2 + sp / 2 <= h + EPS                     # Q/QB stubs apart
        if x_cont is not None:
            ok &= max(x_cont + c + ce, x_pin + pins / 2) + sp / 2 <= h + EPS       # A/AB pads apart
            ok &= x_cont + c + DR["Cnt.d"] + DR["Gat.b"] / 2 <= h + EPS            # gate bars apart
        if ok:
            break
        sites += 1
    return {"shared": shared, "x": {"MND": x_nd, "MN": x_n, "MPD": x_pd, "MP": x_p},
            "xq_n": xq_n, "xq_p": xq_p, "sites": sites, "W": round(sites * sw, 6), "x_pin": x_pin}


def _drop_candidates(r, geo, ng, x_phi, x_nd):
    """x of the PHIB drop column, best first: on a PHIB strip of MND (innermost first), then off it
    along the PHIB bus, its Via1 pad M1.b from the strips beside (they stop at the Activ under the
    bus; the pad of the p1 Via1 may sit just above them) and from the PHI column."""
    g = r["kit.mfg_grid"]
    m1, sp = DR["M1.a"], DR["M1.b"]
    pad = via1_pad(r)[0]
    st = [(x_nd + a, x_nd + b) for a, b in geo["wd_bot"]["strips"]]
    phib = [i for i, n in enumerate(nets(ng["wd_bot"], "NQ", "PHIB")) if n == "PHIB"][::-1]
    on = [round((st[i][0] + st[i][1]) / 2 / g) * g for i in phib]
    off = []
    for i, xc in zip(phib, on):
        lo = st[i - 1][1] + sp + pad if i > 0 else x_phi + m1 / 2 + sp + pad
        hi = st[i + 1][0] - sp - pad
        k = 1
        while xc - k * g >= lo - EPS or xc + k * g <= hi + EPS:
            for x in (xc + k * g, xc - k * g):
                if lo - EPS <= x <= hi + EPS:
                    off.append((k, x))
            k += 1
    return on + [x for _, x in sorted(off, key=lambda t: t[0])]


def _ring_worst_gap(r, W, ring, corner_top, zones) -> float:
    """Largest distance between neighbouring contacts (um, along the ring's centre line) that
    guard_ring() puts on one ring segment between the rows, round the corners to the side
    segments' nearest contacts. ring: (y0, y1) of the ring; corner_top: the segment is the ring's
    top one; zones: x intervals of the left half that foreign Metal1 (grown by M1.b) blocks,
    mirrored on the right."""
    m, w = r["template.edge_margin"], r["ring.width"]
    blocked = sorted(list(zones) + [(W - b, W - a) for a, b in zones])
    free, cur = [], m
    for a, b in blocked:
        if a > cur:
            free.append((cur, a))
        cur = max(cur, b)
    if cur < W - m:
        free.append((cur, W - m))
    top = [t for a, b in free for t in ring_contacts(r, a, b, (m, W - m))]
    side = ring_contacts(r, ring[0] + w, ring[1] - w)
    yc = ring[1] - w / 2 if corner_top else ring[0] + w / 2
    d = min(abs(yc - y) for y in side) if side else (ring[1] - ring[0])
    x0c, x1c = m + w / 2, W - m - w / 2
    pos = sorted([x0c - d, x1c + d] + top)
    return max(b - a for a, b in zip(pos, pos[1:]))


def _rings_ok(r, geo, x_phi, pos, x_drop) -> bool:
    """True where both rings keep contacts no farther apart than ring.contact_gap_max along the
    segments that the drops and output columns cross, in p0 and in p1."""
    rw = rows(r)
    t = template_rows(r)
    bands = ring_m1_bands(r)
    m1, sp, ce = DR["M1.a"], DR["M1.b"], DR["M1.c1"]
    gap = max(DR["Cnt.e"], DR["M1.b"])
    pad_w, pad_l = via1_pad(r)
    a0, p0 = rw["n"][0], rw["p"][0]
    mnd_top, mn_top = a0 + geo["wd_bot"]["top"], a0 + geo["wn"]["top"]
    mpd_top = p0 + geo["wd_top"]["top"]
    y_bus = mnd_top + sp + m1 / 2
    y_phi = mpd_top + gap + DR["Cnt.a"] + ce + sp + m1 / 2
    y_jog = _jog_y(r)
    segs = ((bands["p"][1], t["p"], True), (bands["n"][0], t["n"], False))
    for variant in ("p0", "p1"):
        rail_phi = r.rail_y(r.variant_rail(variant, "PHI"))
        rail_phib = r.rail_y(r.variant_rail(variant, "PHIB"))
        shapes = [  # (x, half width, y0, y1) of Metal1 between the rows
            (x_phi, m1 / 2, min(rail_phi, y_phi), max(rail_phi, y_phi)),
            (x_phi, pad_w, rail_phi - pad_l, rail_phi + pad_l),
            (x_drop, m1 / 2, min(rail_phib, y_bus), max(rail_phib, y_bus)),
            (x_drop, pad_w, rail_phib - pad_l, rail_phib + pad_l),
            (pos["xq_n"], m1 / 2, mn_top, y_jog + m1 / 2),
            (pos["xq_p"], m1 / 2, y_jog - m1 / 2, p0),
        ]
        for (by0, by1, _), ring, is_top in segs:
            zones = [(x - hw - sp, x + hw + sp) for x, hw, y0, y1 in shapes
                     if y1 + sp > by0 + EPS and y0 - sp < by1 - EPS]
            if _ring_worst_gap(r, pos["W"], ring, is_top, zones) > \
                    r["ring.contact_gap_max"] + EPS:
                return False
    return True


def _jog_y(r) -> float:
    """y of the one Metal1 track between the p+ ring's top and the n+ ring's bottom Metal1."""
    bands = ring_m1_bands(r)
    g = r["kit.mfg_grid"]
    return round((bands["p"][1][1] + bands["n"][0][0]) / 2 / g) * g


def _mn_nets(ng: int) -> list[str]:
    return nets(ng, "Q" if ng % 2 else "NQ", "NQ" if ng % 2 else "Q")


def plan(r) -> Plan:
    """Finger counts, device positions of the left half, the PHIB drop and the cell width, without
    drawing. MND moves inwards (SHIFT_STEP) only where no PHIB drop leaves both rings contacted."""
    fp = finger_plan(r)
    sz = r["sizes.isq_buf"]
    g = r["kit.mfg_grid"]
    m, w_ring = r["template.edge_margin"], r["ring.width"]
    m1, sp = DR["M1.a"], DR["M1.b"]
    pad = via1_pad(r)[0]
    kind = {"wd_bot": "nmos", "wn": "nmos", "wd_top": "pmos", "wp": "pmos"}
    geo = {k: _geom(r, kind[k], sz[k], fp[k][0], length(r, k)) for k in fp}
    ng = {k: fp[k][0] for k in fp}
    # PHI drop column next to the rings' sides: M1.b from the ring's Activ, and its Via1 pad M1.b
    # from the side's Metal1, which then runs up to the corner and keeps a contact there
    x_phi = _up(max(m + w_ring + sp + m1 / 2, m + w_ring / 2 + ring_m1_width() / 2 + sp + pad), g)
    # MND: its outer strip M1.b from the PHI column; a PHIB outer strip (rising near the PHI
    # column's Via1 in p0) M1.b from that Via1's pad
    s0 = geo["wd_bot"]["strips"][0]
    outer_phib = nets(ng["wd_bot"], "NQ", "PHIB")[0] == "PHIB"
    reach = (pad if outer_phib else m1 / 2) + sp + m1 / 2
    x_nd0 = _up(x_phi + reach - (s0[0] + s0[1]) / 2, g)
    for k in range(int(round(SHIFT_MAX / SHIFT_STEP)) + 1):
        x_nd = x_nd0 + k * SHIFT_STEP
        pos = _place(r, geo, ng, fp, x_phi, x_nd)
        for x_drop in _drop_candidates(r, geo, ng, x_phi, x_nd):
            if x_drop + pad + sp > pos["xq_n"] - m1 / 2 + EPS:
                continue
            if _rings_ok(r, geo, x_phi, pos, x_drop):
                return Plan(W=pos["W"], sites=pos["sites"], fingers=fp, shared=pos["shared"],
                            x=pos["x"], rows=rows(r), x_pin=pos["x_pin"], x_phi=x_phi,
                            x_drop=x_drop)
    raise LayoutError(f"isq_buf: sizes {dict(sz)}: no placement of the PHIB drop keeps the guard "
                      f"rings' contacts within ring.contact_gap_max")


def width(r) -> float:
    """Cell width (um) of isq_buf from the rule table: a whole number of isq_site sites. Draws
    nothing and writes no file (the kit PCells are instantiated in a scratch layout for their
    Activ widths)."""
    return plan(r).W


def draw(cv: Canvas, variant: str):
    r = cv.r
    sz = r["sizes.isq_buf"]
    pl = plan(r)
    W, H = pl.W, r.height
    g = r["kit.mfg_grid"]
    m = r["template.edge_margin"]
    m1, sp, ce = DR["M1.a"], DR["M1.b"], DR["M1.c1"]
    c = DR["Cnt.a"] / 2
    pins = r["pins.strip_width"]
    xp, yp = r["pins.x_pitch"], r["pins.y_pitch"]
    bands = ring_m1_bands(r)
    frame(cv, W, variant)
    a0 = pl.rows["n"][0]
    p0 = pl.rows["p"][0]
    ng = {k: v[0] for k, v in pl.fingers.items()}
    x_phi = pl.x_phi

    def X(x, right):
        return W - x if right else x

    def hbox(layer, x0, y0, x1, y1, right):
        cv.box(layer, X(x0, right), y0, X(x1, right), y1)

    rail_phi = r.rail_y(r.variant_rail(variant, "PHI"))
    rail_phib = r.rail_y(r.variant_rail(variant, "PHIB"))
    y_jog = _jog_y(r)
    if bands["n"][0][0] - bands["p"][1][1] < m1 + bands["n"][0][2] + bands["p"][1][2] - EPS:
        raise LayoutError(f"{cv.name}: no Metal1 track between the rings for the output jog")

    dev = {}
    for right in (False, True):
        side = "R" if right else "L"

        def place(kind, key, x):
            w_act = cv.mos_width(kind, sz[key], ng[key], length(r, key))
            return cv.mos(kind, sz[key], ng[key], X(x + w_act, right) if right else x,
                          a0 if kind == "nmos" else p0, length(r, key))

        mnd = place("nmos", "wd_bot", pl.x["MND"])
        mn = place("nmos", "wn", pl.x["MN"])
        mpd = place("pmos", "wd_top", pl.x["MPD"])
        mp = place("pmos", "wp", pl.x["MP"])

        def strips(d):              # strips ordered from the cell edge inwards
            return d.strips[::-1] if right else d.strips

        def gates(d):
            return d.gates[::-1] if right else d.gates

        def of(d, netlist, net):
            return [s for s, n in zip(strips(d), netlist) if n == net]

        n_nets = nets(ng["wd_bot"], "NQ", "PHIB")
        m_nets = _mn_nets(ng["wn"])
        s_nets = nets(ng["wd_top"], "PQ", "PHI")
        t_nets = nets(ng["wp"], "Q", "PQ")
        assert m_nets[0] == "NQ" and n_nets[-1] == "NQ"

        # --- MND: diode, gate bar below with Cont on its NQ strips (not a shared one)
        nq_d = of(mnd, n_nets, "NQ")
        conts = nq_d[:-1] if pl.shared else nq_d
        if conts:
            yb = diode_mos(cv, mnd, "bottom", conts, endcap=False)
            cx = [s.xc for s in conts]
        else:                                           # one finger, its NQ strip shared with MN
            gx = sum(gates(mnd)[-1]) / 2
            yb = gate_bar(cv, mnd, "bottom", [gx])
            cx = [gx]
        nq_lo = yb - DR["Cnt.a"] / 2
        nq_all = nq_d + of(mn, m_nets, "NQ")
        for s in nq_all:                                # NQ strips down to the NQ bus
            if s not in conts:
                cv.box("Metal1", s.x0, nq_lo, s.x1, a0)
        xs = [x - c - ce for x in cx] + [x + c + ce for x in cx] + [s.x0 for s in nq_all] + \
             [s.x1 for s in nq_all]
        cv.box("Metal1", min(xs), nq_lo, max(xs), yb + DR["Cnt.a"] / 2)
        # PHIB strips up to the PHIB bus; the drop to the PHIB rail at x_drop (the innermost PHIB
        # strip, or the bus taken on over MND's inner NQ strip, which stops at the Activ)
        phib = of(mnd, n_nets, "PHIB")
        y_bus = mnd.top + sp + m1 / 2
        for s in phib:
            cv.box("Metal1", s.x0, mnd.top, s.x1, y_bus + m1 / 2)
        xd = X(pl.x_drop, right)
        xs = [s.x0 for s in phib] + [s.x1 for s in phib] + [xd - m1 / 2, xd + m1 / 2]
        cv.box("Metal1", min(xs), y_bus - m1 / 2, max(xs), y_bus + m1 / 2)
        cv.box("Metal1", xd - m1 / 2, y_bus, xd + m1 / 2, rail_phib)
        cv.via1(xd, rail_phib)
        pw, pl_ = via1_pad(r)                           # Via1 pad under M1.b above the bus: fill
        edge = rail_phib - pl_ if rail_phib > y_bus else rail_phib + pl_      # the notch between
        if 0 < abs(edge - y_bus) - m1 / 2 < sp:
            cv.box("Metal1", xd - pw, y_bus, xd + pw, edge)

        # --- MN: network, gate bar above; Cont at the inner NQ strip, or beyond an inner Q strip
        x_pin = X(pl.x_pin, right)
        inner = strips(mn)[-1]
        if m_nets[-1] == "NQ":
            x_cont = inner.xc
        else:
            x_cont = inner.x1 + sp + ce + c if not right else inner.x0 - sp - ce - c
        yg = mn.top + max(DR["Cnt.e"], sp) + c
        lo_min = bands["p"][0][1] + sp                  # pin strip end clear of the ring's Metal1
        tracks = min(PIN_TRACKS, int((yg - lo_min) / yp + EPS))
        if tracks < 1:
            raise LayoutError(f"{cv.name}: no room for the {'A' if right else 'AB'} pin strip")
        network_input(cv, mn, "top", x_cont, x_pin, "A" if right else "AB", tracks)
        q_n = of(mn, m_nets, "Q")
        if len(q_n) > 1:                                # further Q strips: Metal2 strap, with
            strap(cv, q_n, round((mn.y + mn.top) / 2 / g) * g, across=False)   # pads along them
        col_n = q_n[-1]                                 # output column: innermost Q strip

        # --- MPD: diode, gate bar above with Cont on its PQ strips; PHI strips to the bus
        pq_d = of(mpd, s_nets, "PQ")
        yp_c = diode_mos(cv, mpd, "top", pq_d)
        y_phi = yp_c + c + ce + sp + m1 / 2
        phi = of(mpd, s_nets, "PHI")
        for s in phi:
            cv.box("Metal1", s.x0, mpd.top, s.x1, y_phi + m1 / 2)
        x_end = max((X(s.x1, right) if not right else X(s.x0, right)) for s in phi) if phi else x_phi
        hbox("Metal1", x_phi - m1 / 2, y_phi - m1 / 2, x_end, y_phi + m1 / 2, right)
        hbox("Metal1", x_phi - m1 / 2, rail_phi, x_phi + m1 / 2, y_phi + m1 / 2, right)
        cv.via1(X(x_phi, right), rail_phi)

        # --- PQ link below: every PQ strip of MPD and MP
        y_link = p0 - sp - m1 / 2
        pq = pq_d + of(mp, t_nets, "PQ")
        for s in pq:
            cv.box("Metal1", s.x0, y_link - m1 / 2, s.x1, p0)
        cv.box("Metal1", min(s.x0 for s in pq), y_link - m1 / 2, max(s.x1 for s in pq),
               y_link + m1 / 2)

        # --- output: MN's column up to the jog track, inwards to MP's inner strip, up to MP
        q = strips(mp)[-1]
        cv.box("Metal1", col_n.x0, mn.top, col_n.x1, y_jog + m1 / 2)
        cv.box("Metal1", min(col_n.x0, q.x0), y_jog - m1 / 2, max(col_n.x1, q.x1), y_jog + m1 / 2)
        cv.box("Metal1", q.x0, y_jog - m1 / 2, q.x1, p0)
        # pin stub on the next Metal2 track inwards, on a Metal1 track, under the Q line
        x_track = X((math.floor(X(q.x1 if not right else q.x0, right) / xp + EPS) + 1) * xp, right)
        y_stub = _down(mp.top - yp / 2, yp)
        if y_stub - yp / 2 < bands["n"][0][1] + bands["n"][0][2] - EPS:
            raise LayoutError(f"{cv.name}: no Metal1 track for the {'QB' if right else 'Q'} pin stub")
        lo, hi = sorted((q.xc, x_track + (pins / 2 if not right else -pins / 2)))
        cv.box("Metal1", lo, y_stub - yp / 2, hi, y_stub + yp / 2)
        cv.label("Metal1.text", "QB" if right else "Q", x_track, y_stub)
        dev[side] = (mp, of(mp, t_nets, "Q"))

    # --- cross-coupling: MP_QB's gate <- Q in Metal1; MP_Q's gate <- QB in Metal2
    cross_couple(cv, dev["L"][0], dev["L"][1], dev["R"][0], dev["R"][1], via_rise(), g)

    # --- guard rings last: they take Metal1 and Cont only where nothing else runs
    rows_ = template_rows(r)
    guard_ring(cv, "p", m, rows_["p"][0], W - m, rows_["p"][1], pSD_to_edges=(0, 0, W, H))
    guard_ring(cv, "n", m, rows_["n"][0], W - m, rows_["n"][1])
    return W
