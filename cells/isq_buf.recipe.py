"""isq_buf recipe."""

import math
from dataclasses import dataclass

from isophase.kit import DR, PCELL_FINGER
from isophase.pcells import (Canvas, LayoutError, cross_couple, diode_mos, frame, gate_bar, guard_ring,
                             junction_capacitor, network_input, ring_contacts, ring_m1_bands, ring_m1_width,
                             strap, template_rows, via1_pad, via_rise)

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

            # Keep a finger under fine_below on fine_grid. The kit PCell draws it without
            # contacts otherwise.
            if wf % G == 0 and (wf >= fine_below or wf % fine == 0) and wf <= top:
                return ng
        ng += 1
    return None


def fingers(w: float, w_max: float, grid: float) -> tuple[int, float]:
    """(ng, finger width) of the fewest equal fingers of total width w, each at most w_max.

    The finger width is a multiple of grid, of PCELL_FINGER fine_grid under fine_below, and not
    under Act.a. FingerError names the nearest drawable widths where no finger count draws w."""
    W, G = round(w * 1000), round(grid * 1000)
    top = math.floor(w_max * 1000 + EPS)
    if not (w > 0 and abs(w * 1000 - W) < EPS * 1000 and W % G == 0):
        raise FingerError(f"w = {w} um is not a positive multiple of the {grid} um grid")
    if top < round(DR["Act.a"] * 1000):
        raise FingerError(f"w = {w} um: the row's largest finger {w_max:.3f} um is under Act.a")
    ng = _split(W, top, G)
    if ng is not None:
        return ng, W // ng / 1000

    # nearest drawable widths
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
    """Activ bottom and highest Activ top (um) of row 'n' (MND, MN) and row 'p' (MPD, MP)."""
    # A row is the room between its guard ring's Metal1 below and above, less the wiring stacked
    # on each side. Each wire keeps the band's space from the ring's Metal1 (M1.b, or M1.e beside a
    # segment merged with a supply rail), so that the ring keeps its contacts.
    g = r["kit.mfg_grid"]
    w = r["ring.width"]
    t = template_rows(r)
    bands = ring_m1_bands(r)
    c, m1, sp = DR["Cnt.a"], DR["M1.a"], DR["M1.b"]
    gap = max(DR["Cnt.e"], DR["M1.b"])            # gate bar Cont row clear of Activ (gate_bar)

    # NMOS row below: MND's gate bar, the NQ bus on its Cont row
    a0 = max(bands["p"][0][1] + bands["p"][0][2] + gap + c,
             t["p"][0] + w + DR["Gat.d"] + gap + c + DR["Cnt.d"])

    # NMOS row above: MND's PHIB bus (M1.b over the Activ), MN's gate bar and its Metal1 pad
    m1_above = max(sp + m1, gap + c / 2 + m1 / 2)
    a1 = min(bands["p"][1][0] - bands["p"][1][2] - m1_above,
             t["p"][1] - w - DR["Gat.d"] - (gap + c + DR["Cnt.d"]))

    # PMOS row below: the PQ link
    p0 = bands["n"][0][1] + bands["n"][0][2] + m1 + sp

    # PMOS row above: MPD's diode Cont row (strips end M1.c1 over it) and PHI bus, or MP's Q line,
    # the Via1 of MP_Q's gate above it (pad across) and its GatPoly riser
    yq = gap + c / 2
    pad = DR["V1.a"] / 2 + DR["V1.c"]
    m1_above_p = max(gap + c + DR["M1.c1"] + sp + m1, yq + via_rise() + pad)
    poly_above_p = max(gap + c + DR["Cnt.d"], yq + via_rise() + c / 2 + DR["Cnt.d"])
    p1 = min(bands["n"][1][0] - bands["n"][1][2] - m1_above_p,
             t["n"][1] - w - DR["Gat.d"] - poly_above_p)
    return {"n": (_up(a0, g), _down(a1, g)), "p": (_up(p0, g), _down(p1, g))}


# width key -> gate length key of sizes.isq_buf, the sizes of cells/isq_buf_p0.spice
LENGTH = {"wn": "ln", "wp": "lp", "wd_top": "ld_top", "wd_bot": "ld_bot"}


def length(r, key: str) -> float:
    """Gate length (um) of the device of width key `key`, from sizes.isq_buf."""
    return float(r["sizes.isq_buf"][LENGTH[key]])


def finger_plan(r) -> dict:
    """Size key -> (ng, finger width): the fewest equal fingers of each device that fit its row."""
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


# kit dpantenna plate insets, by (w, l)
_PLATE: dict = {}


def capacitor(r) -> dict | None:
    """The dpantenna on each of Q/QB, or None where sizes.isq_buf.q_area is 0: its w and l, its
    Activ's bottom y, its Metal1 plate's inset from the Activ's sides and the plate's y extent, and
    the y of the Metal2 bridge of the PQ link over it (um).

    It fills the n+ ring's height less Act.b at each end, as isq_srff's do, and takes w = q_area / l
    on the grid."""
    area = float(r["sizes.isq_buf"]["q_area"])
    if area == 0:
        return None
    g = r["kit.mfg_grid"]
    t = template_rows(r)
    bands = ring_m1_bands(r)
    inner0, inner1 = t["n"][0] + r["ring.width"], t["n"][1] - r["ring.width"]
    l_cap = round(_down(inner1 - inner0 - 2 * DR["Act.b"], g), 6)
    w_cap = round(round(area / l_cap / g) * g, 6)
    if w_cap < DR["Act.a"] - EPS:
        raise LayoutError(f"isq_buf: sizes.isq_buf.q_area {area} um2 drawn {l_cap:.3f} um long is "
                          f"{w_cap:.3f} um wide, under Act.a")

    # Plate insets from the kit PCell
    key = (w_cap, l_cap)
    if key not in _PLATE:
        cap = junction_capacitor(Canvas("isq_buf_plan", r), w_cap, l_cap, 0.0, 0.0)
        _PLATE[key] = (cap.plate[0] - cap.activ[0], cap.plate[1] - cap.activ[1])
    inset, inset_bottom = _PLATE[key]
    if w_cap - 2 * inset < DR["M1.a"] - EPS:
        raise LayoutError(f"isq_buf: sizes.isq_buf.q_area {area} um2: a plate {w_cap - 2 * inset:.3f} um "
                          f"wide takes no Metal1 riser from its output")
    y_cap = round(round((inner0 + inner1 - l_cap) / 2 / g) * g, 6)

    # Bridge's Via1 pads M1.b over the n+ ring's Metal1, its Metal2 rails.clock.keepout from rail B
    m2_half = max(DR["M2.a"], DR["V1.a"] + 2 * DR["M2.c"]) / 2
    y_bridge = _up(max(bands["n"][0][1] + bands["n"][0][2] + via1_pad(r)[1],
                       r.y_b + r["rails.clock.width"] / 2 + r["rails.clock.keepout"] + m2_half), g)
    return {"w": w_cap, "l": l_cap, "y": y_cap, "inset": inset,
            "plate": (y_cap + inset_bottom, y_cap + l_cap - inset_bottom), "y_bridge": round(y_bridge, 6)}


def nets(ng: int, inner: str, other: str) -> list[str]:
    """Net of each strip of an ng-finger device from the cell edge inwards, the inner strip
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
    x_pin: float             # the AB pin strip (left half), A at W - x_pin
    x_phi: float             # PHI drop column
    x_drop: float            # PHIB drop column (left half)
    cap: dict | None = None  # capacitor(r) with its Activ's left edge x and riser column x_col (left half)


# kit MOS geometry cache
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


SHIFT_STEP = 0.05   # um, MND's inward step where no PHIB drop keeps the rings contacted
SHIFT_MAX = 2.0     # um


def _place(r, geo, ng, fp, x_phi, x_nd, cap=None, x_drop=None):
    """Device positions (left half) and cell width for MND at x_nd, with the capacitor cap
    (capacitor(r)) beside the PHIB drop at x_drop."""
    g = r["kit.mfg_grid"]
    m1, sp, ce = DR["M1.a"], DR["M1.b"], DR["M1.c1"]
    c = DR["Cnt.a"] / 2
    pins, xp = r["pins.strip_width"], r["pins.x_pitch"]

    # MN on MND's inner NQ strip where their finger widths are equal, else Act.b from MND (the NQ
    # bus joins them)
    shared = abs(fp["wd_bot"][1] - fp["wn"][1]) < EPS
    if shared:
        x_n = x_nd + geo["wd_bot"]["strips"][-1][0] - geo["wn"]["strips"][0][0]
    else:
        x_n = x_nd + geo["wd_bot"]["width"] + DR["Act.b"]

    # MPD's outer strip M1.b from the PHI column
    s0 = geo["wd_top"]["strips"][0]
    x_pd = _up(x_phi + m1 / 2 + sp + m1 / 2 - (s0[0] + s0[1]) / 2, g)

    # MP Act.b from MPD, moved inwards until its inner (Q) strip is over MN's output column or
    # inward of it. The output then jogs inwards on the one Metal1 track between the rings.
    mn_q = [i for i, n in enumerate(_mn_nets(ng["wn"])) if n == "Q"]
    sq = geo["wn"]["strips"][mn_q[-1]]
    xq_n = x_n + (sq[0] + sq[1]) / 2
    sq = geo["wp"]["strips"][-1]
    x_p = max(x_pd + geo["wd_top"]["width"] + DR["Act.b"], xq_n - (sq[0] + sq[1]) / 2)

    # Capacitor Act.b beyond MPD, and MP Act.b beyond it
    # Its plate takes Q from a riser off the output jog, under MN's output column where the plate
    # spans it. The riser stays M1.b clear of the PHIB drop's Via1 pad, which the jog passes above.
    x_cap = x_col = None
    if cap is not None:
        pad = via1_pad(r)[0]
        x_cap = x_pd + geo["wd_top"]["width"] + DR["Act.b"]
        low = x_drop + pad + sp + m1 / 2
        x_col = min(max(xq_n, x_cap + cap["inset"] + m1 / 2), x_cap + cap["w"] - cap["inset"] - m1 / 2)
        if x_col < low - EPS:
            x_cap = _up(x_cap + low - x_col, g)
            x_col = min(max(xq_n, x_cap + cap["inset"] + m1 / 2), x_cap + cap["w"] - cap["inset"] - m1 / 2)
        x_p = max(x_p, x_cap + cap["w"] + DR["Act.b"])
    xq_p = x_p + (sq[0] + sq[1]) / 2
    e_n = x_n + geo["wn"]["width"]
    e_p = x_p + geo["wp"]["width"]

    # MN's inner edge: its inner strip, or the strap Via1's pad on a strapped Q strip
    inner_n = x_n + geo["wn"]["strips"][-1][1]
    if ng["wn"] % 2 == 1 and len(mn_q) > 1:
        inner_n += via1_pad(r)[0] - (geo["wn"]["strips"][-1][1] - geo["wn"]["strips"][-1][0]) / 2

    # MN's gate Cont beyond an inner Q strip
    x_cont = x_n + geo["wn"]["strips"][-1][1] + sp + ce + c if ng["wn"] % 2 == 1 else None

    # Q pin stub track, the next one inwards of MP's output strip
    q_x1 = x_p + geo["wp"]["strips"][-1][1]
    x_track = (math.floor(q_x1 / xp + EPS) + 1) * xp

    # cell width: half of harden.s_qq past the Activ, then sites until the pins fit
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
            "xq_n": xq_n, "xq_p": xq_p, "sites": sites, "W": round(sites * sw, 6), "x_pin": x_pin,
            "cap": None if cap is None else dict(cap, x=round(x_cap, 6), x_col=round(x_col, 6))}


def _drop_candidates(r, geo, ng, x_phi, x_nd):
    """x of the PHIB drop column, best first: on MND's PHIB strips (innermost first), then off them
    along the PHIB bus.

    An off-strip drop keeps its Via1 pad M1.b from the strips beside it and from the PHI column.
    The strips stop at the Activ under the bus, and the p1 Via1's pad may sit just above them."""
    g = r["kit.mfg_grid"]
    m1, sp = DR["M1.a"], DR["M1.b"]
    pad = via1_pad(r)[0]
    st = [(x_nd + a, x_nd + b) for a, b in geo["wd_bot"]["strips"]]
    phib = [i for i, n in enumerate(nets(ng["wd_bot"], "NQ", "PHIB")) if n == "PHIB"][::-1]
    on = [round((st[i][0] + st[i][1]) / 2 / g) * g for i in phib]

    # off the strips, nearest first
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
    """Largest gap (um, along the ring's centre line) between the contacts that guard_ring() puts
    on one ring segment between the rows, with the side segments' nearest contacts round the
    corners.

    ring is (y0, y1) of the ring, and corner_top says the segment is the ring's top one. zones are
    the x intervals of the left half that foreign Metal1 (grown by M1.b) blocks, mirrored on the
    right."""
    m, w = r["template.edge_margin"], r["ring.width"]

    # free stretches of the segment
    blocked = sorted(list(zones) + [(W - b, W - a) for a, b in zones])
    free, cur = [], m
    for a, b in blocked:
        if a > cur:
            free.append((cur, a))
        cur = max(cur, b)
    if cur < W - m:
        free.append((cur, W - m))

    # contacts along the segment and round the corners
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

    # p+ ring's top and n+ ring's bottom segments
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
        cap = pos["cap"]
        if cap is not None:            # the capacitor's riser and plate
            plate = (cap["x"] + cap["inset"], cap["x"] + cap["w"] - cap["inset"])
            shapes += [(cap["x_col"], m1 / 2, y_jog - m1 / 2, cap["plate"][0]),
                       ((plate[0] + plate[1]) / 2, (plate[1] - plate[0]) / 2, *cap["plate"])]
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
    """MN's strip nets, the outer strip NQ, alternating with Q."""
    return nets(ng, "Q" if ng % 2 else "NQ", "NQ" if ng % 2 else "Q")


def plan(r) -> Plan:
    """Finger counts, device positions of the left half, the PHIB drop and the cell width, without
    drawing."""
    fp = finger_plan(r)
    sz = r["sizes.isq_buf"]
    g = r["kit.mfg_grid"]
    m, w_ring = r["template.edge_margin"], r["ring.width"]
    m1, sp = DR["M1.a"], DR["M1.b"]
    pad = via1_pad(r)[0]
    kind = {"wd_bot": "nmos", "wn": "nmos", "wd_top": "pmos", "wp": "pmos"}
    geo = {k: _geom(r, kind[k], sz[k], fp[k][0], length(r, k)) for k in fp}
    ng = {k: fp[k][0] for k in fp}

    # PHI drop column next to the rings' sides, M1.b from the ring's Activ. Its Via1 pad keeps
    # M1.b from the side's Metal1, which then runs up to the corner and keeps a contact there.
    x_phi = _up(max(m + w_ring + sp + m1 / 2, m + w_ring / 2 + ring_m1_width() / 2 + sp + pad), g)

    # MND's outer strip M1.b from the PHI column. A PHIB outer strip rises near the PHI column's
    # Via1 in p0, so it keeps M1.b from that Via1's pad instead.
    s0 = geo["wd_bot"]["strips"][0]
    outer_phib = nets(ng["wd_bot"], "NQ", "PHIB")[0] == "PHIB"
    reach = (pad if outer_phib else m1 / 2) + sp + m1 / 2
    x_nd0 = _up(x_phi + reach - (s0[0] + s0[1]) / 2, g)

    # PHIB drop and MND position
    # Take the first drop where both rings keep their contacts within ring.contact_gap_max in p0
    # and p1, as guard_ring() places them. MND moves inwards by SHIFT_STEP only where no drop does.
    # The capacitor's place follows the drop, so with a capacitor the drop of the fewest sites wins.
    cap = capacitor(r)
    for k in range(int(round(SHIFT_MAX / SHIFT_STEP)) + 1):
        x_nd = x_nd0 + k * SHIFT_STEP
        best = None
        for x_drop in _drop_candidates(r, geo, ng, x_phi, x_nd):
            pos = _place(r, geo, ng, fp, x_phi, x_nd, cap, x_drop)
            if x_drop + pad + sp > pos["xq_n"] - m1 / 2 + EPS:
                continue
            if _rings_ok(r, geo, x_phi, pos, x_drop) and (best is None or pos["sites"] < best[0]["sites"]):
                best = (pos, x_drop)
                if cap is None:
                    break
        if best is not None:
            pos, x_drop = best
            return Plan(W=pos["W"], sites=pos["sites"], fingers=fp, shared=pos["shared"],
                        x=pos["x"], rows=rows(r), x_pin=pos["x_pin"], x_phi=x_phi,
                        x_drop=x_drop, cap=pos["cap"])
    raise LayoutError(f"isq_buf: sizes {dict(sz)}: no placement of the PHIB drop keeps the guard "
                      f"rings' contacts within ring.contact_gap_max")


def width(r) -> float:
    """Cell width (um), a whole number of isq_site sites, without drawing or writing a file."""
    return plan(r).W


# Left half, the Q side, mirrored on the right (QB side)
#   NMOS row, p+ ring to VSS:   [MND wd_bot][MN wn]                       | A/AB pins
#   PMOS row, n+ ring to VDD:   [MPD wd_top]  ([dpantenna q_area])  [MP wp]  | Q line
def draw(cv: Canvas, variant: str):
    """Draws isq_buf in variant 'p0' or 'p1' on cv and returns its width."""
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

    # Take the rails from the variant. p0 and p1 differ only in the rail that each power-clock drop
    # lands on (rule table variants.*).
    rail_phi = r.rail_y(r.variant_rail(variant, "PHI"))
    rail_phib = r.rail_y(r.variant_rail(variant, "PHIB"))
    y_jog = _jog_y(r)
    if bands["n"][0][0] - bands["p"][1][1] < m1 + bands["n"][0][2] + bands["p"][1][2] - EPS:
        raise LayoutError(f"{cv.name}: no Metal1 track between the rings for the output jog")

    # Draw each half. Every Activ of Q, PQ and NQ lies on the left and of QB, PQB and NQB on the
    # right, so that harden.s_qq holds across the centre line.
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

        # strip nets
        n_nets = nets(ng["wd_bot"], "NQ", "PHIB")
        m_nets = _mn_nets(ng["wn"])
        s_nets = nets(ng["wd_top"], "PQ", "PHI")
        t_nets = nets(ng["wp"], "Q", "PQ")
        assert m_nets[0] == "NQ" and n_nets[-1] == "NQ"

        # MND diode
        # The gate bar below takes a Cont on each NQ strip but one shared with MN, and with none
        # left one Cont over its innermost gate. The NQ bus runs along that Cont row to MN.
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

        # PHIB bus and drop
        # The drop at x_drop may sit off the PHIB strips, on the bus taken on over MND's inner NQ
        # strip, since that strip stops at the Activ.
        phib = of(mnd, n_nets, "PHIB")
        y_bus = mnd.top + sp + m1 / 2
        for s in phib:
            cv.box("Metal1", s.x0, mnd.top, s.x1, y_bus + m1 / 2)
        xd = X(pl.x_drop, right)
        xs = [s.x0 for s in phib] + [s.x1 for s in phib] + [xd - m1 / 2, xd + m1 / 2]
        cv.box("Metal1", min(xs), y_bus - m1 / 2, max(xs), y_bus + m1 / 2)
        cv.box("Metal1", xd - m1 / 2, y_bus, xd + m1 / 2, rail_phib)
        cv.via1(xd, rail_phib)

        # Fill the notch where the Via1 pad ends under M1.b from the bus
        pw, pl_ = via1_pad(r)
        edge = rail_phib - pl_ if rail_phib > y_bus else rail_phib + pl_
        if 0 < abs(edge - y_bus) - m1 / 2 < sp:
            cv.box("Metal1", xd - pw, y_bus, xd + pw, edge)

        # MN input, its Cont on the inner NQ strip or M1.b beyond a Q strip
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

        # strap further Q strips to the output column in Metal2
        q_n = of(mn, m_nets, "Q")
        if len(q_n) > 1:
            strap(cv, q_n, round((mn.y + mn.top) / 2 / g) * g, across=False)
        col_n = q_n[-1]

        # MPD diode, PHI bus dropping at the cell's side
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

        # PQ link below MPD and MP
        # A capacitor between them takes the Metal1 there. Each device's PQ strips then join below
        # it alone, and Metal2 over the plate joins the two strips nearest the capacitor.
        y_link = p0 - sp - m1 / 2
        pq_p = of(mp, t_nets, "PQ")
        for pq in ([pq_d + pq_p] if pl.cap is None else [pq_d, pq_p]):
            if pl.cap is not None and len(pq) < 2:
                continue
            for s in pq:
                cv.box("Metal1", s.x0, y_link - m1 / 2, s.x1, p0)
            cv.box("Metal1", min(s.x0 for s in pq), y_link - m1 / 2, max(s.x1 for s in pq),
                   y_link + m1 / 2)
        if pl.cap is not None:
            y_bridge = pl.cap["y_bridge"]
            m2_end = DR["V1.a"] / 2 + DR["M2.c1"]
            ends = (pq_d[-1], pq_p[0])
            for s in ends:
                cv.via1(s.xc, y_bridge, m2_vertical=False)
            cv.m2h(y_bridge, min(s.xc for s in ends) - m2_end, max(s.xc for s in ends) + m2_end)

        # Capacitor on the output, its plate on a riser from the output jog
        x_col = None
        if pl.cap is not None:
            cap = pl.cap
            x_cap = X(cap["x"] + (cap["w"] if right else 0), right)
            plate = junction_capacitor(cv, cap["w"], cap["l"], x_cap, cap["y"]).plate
            x_col = X(cap["x_col"], right)
            cv.m1v(x_col, y_jog - m1 / 2, plate[1] + m1)

        # output: MN's column, the jog track, MP's inner strip
        q = strips(mp)[-1]
        cv.box("Metal1", col_n.x0, mn.top, col_n.x1, y_jog + m1 / 2)
        xs = [col_n.x0, col_n.x1, q.x0, q.x1]
        if x_col is not None:
            xs += [x_col - m1 / 2, x_col + m1 / 2]
        cv.box("Metal1", min(xs), y_jog - m1 / 2, max(xs), y_jog + m1 / 2)
        cv.box("Metal1", q.x0, y_jog - m1 / 2, q.x1, p0)

        # Q/QB pin stub, next x track inwards, under the Q line
        x_track = X((math.floor(X(q.x1 if not right else q.x0, right) / xp + EPS) + 1) * xp, right)
        y_stub = _down(mp.top - yp / 2, yp)
        if y_stub - yp / 2 < bands["n"][0][1] + bands["n"][0][2] - EPS:
            raise LayoutError(f"{cv.name}: no Metal1 track for the {'QB' if right else 'Q'} pin stub")
        lo, hi = sorted((q.xc, x_track + (pins / 2 if not right else -pins / 2)))
        cv.box("Metal1", lo, y_stub - yp / 2, hi, y_stub + yp / 2)
        cv.label("Metal1.text", "QB" if right else "Q", x_track, y_stub)
        dev[side] = (mp, of(mp, t_nets, "Q"))

    # cross-coupling
    # MP_QB's gate takes Q in Metal1 over MP_Q's rising Q strips. MP_Q's gate takes QB in Metal2,
    # and MP_QB's QB strips are strapped in Metal2.
    cross_couple(cv, dev["L"][0], dev["L"][1], dev["R"][0], dev["R"][1], via_rise(), g)

    # Draw the guard rings last, since they take Metal1 and Cont only where nothing else runs.
    rows_ = template_rows(r)
    guard_ring(cv, "p", m, rows_["p"][0], W - m, rows_["p"][1], pSD_to_edges=(0, 0, W, H))
    guard_ring(cv, "n", m, rows_["n"][0], W - m, rows_["n"][1])
    return W
