"""isq_srff recipe."""

import math
from dataclasses import dataclass

from isophase import draw as drawing
from isophase.kit import DR
from isophase.lef import schematic_ports
from isophase.pcells import (Canvas, LayoutError, cross_couple_below, diode_mos, frame, gate_bar, guard_ring,
                             junction_capacitor, network, ring_m1_bands, ring_tie, template_rows, via1_pad)

EPS = 1e-6
V1_SPACE = 0.22       # V1.b, Via1 space
M2_AREA = 0.144       # M2.d, Metal2 area (um2)
NQ_APART = 0.4        # room past M1.b between a node column and the NQ strip beside it, which follows PHI
# Activ space each side of an output capacitor, past Act.b: at Act.b its plate coupled 0.17 fF to PM
# and to PQ beside it, and isq_srff_p1's follower missed a flip at tt (heldrun_srff_p1).
Q_APART = 0.37

# Pins and gates
# Each half holds a master node with its NMOS network, written from the node down, the network's
# bottom and inner nets, and the output of the half's output stage. That stage is gated by the
# half's node, and the half's network reads that output. The stack order of sizes.isq_srff picks
# the networks: data_low puts S and R nearest the recovering diode, data_high nearest M/MB.
HALVES = {
    "data_low": (
        {"node": "M", "network": "RST | ((QB | R) & SB)", "bottom": "NM", "inner": ("XA1",), "out": "QB"},
        {"node": "MB", "network": "RSTB & (S | (Q & RB))", "bottom": "NMB", "inner": ("XB1", "XB2"),
         "out": "Q"}),
    "data_high": (
        {"node": "M", "network": "RST | (SB & (R | QB))", "bottom": "NM", "inner": ("XA1",), "out": "QB"},
        {"node": "MB", "network": "(S | (RB & Q)) & RSTB", "bottom": "NMB", "inner": ("XB1", "XB2"),
         "out": "Q"}),
}


def halves(r) -> tuple:
    """The two halves of the stack order that sizes.isq_srff names."""
    order = r["sizes.isq_srff"]["order"]
    if order not in HALVES:
        raise LayoutError(f"isq_srff: sizes.isq_srff.order {order!r} is not one of {', '.join(HALVES)}")
    return HALVES[order]


def _up(x: float, g: float) -> float:
    return math.ceil(x / g - EPS) * g


def _down(x: float, g: float) -> float:
    return math.floor(x / g + EPS) * g


def _grid(x: float, g: float) -> float:
    return round(x / g) * g


def sizes(r) -> dict:
    """Device key -> (kind, total width, gate length) from the rule table."""
    s = r["sizes.isq_srff"]
    return {
        "MPD": ("pmos", s["top_w"], s["top_l"]),              # master charging diode, PHI to PM
        "MP": ("pmos", s["pair_w"], s["pair_l"]),             # master pair, PM to M
        "MND": ("nmos", s["bottom_w"], s["bottom_l"]),        # master recovering diode, NM to PHIB
        "QPD": ("pmos", s["out_top_w"], s["out_top_l"]),      # output charging diode, PHIB to PQ
        "QP": ("pmos", s["out_pair_w"], s["out_pair_l"]),     # output pair, PQ to Q
        "QN": ("nmos", s["out_net_w"], s["out_net_l"]),       # output network, Q to NQ
        "QND": ("nmos", s["out_bottom_w"], s["out_bottom_l"]),  # output recovering diode, NQ to PHI
    }


# Kit geometry cache
_GEOM: dict = {}


def _geom(r, kind: str, w: float, ng: int, l: float) -> dict:
    """Activ width, strips and gates of a kit MOS placed at the origin of a scratch layout."""
    key = (kind, round(w, 6), ng, round(l, 6))
    if key not in _GEOM:
        m = Canvas("isq_srff_plan", r).mos(kind, w, ng, 0.0, 0.0, l)
        _GEOM[key] = {"width": m.right, "strips": [(s.x0, s.x1) for s in m.strips], "gates": list(m.gates)}
    return _GEOM[key]


def _plate(r, w: float, l: float) -> tuple:
    """Insets (um) of a capacitor's Metal1 plate from its Activ, at the side and at the bottom."""
    key = ("dpantenna", round(w, 6), round(l, 6))
    if key not in _GEOM:
        cap = junction_capacitor(Canvas("isq_srff_plan", r), w, l, 0.0, 0.0)
        _GEOM[key] = (cap.activ[2] - cap.plate[2], cap.plate[1] - cap.activ[1])
    return _GEOM[key]


def _network_geom(r, half: dict) -> dict:
    """Strip and gate offsets (um) of a half's network drawn alone at the origin."""
    s = r["sizes.isq_srff"]
    key = ("network", half["network"], half["inner"], s["net_w"], s["net_l"])
    if key not in _GEOM:
        nw = network(Canvas("isq_srff_plan", r), half["network"], 0.0, 0.0, s["net_w"], s["net_l"],
                     half["node"], half["bottom"], half["inner"])
        _GEOM[key] = {"x1": nw.x1, "gates": {p: [x for x, _ in v] for p, v in nw.gates.items()},
                      "strips": [(a.x0, a.x1) for v in nw.strips.values() for a in v]}
    return _GEOM[key]


def levels(r) -> dict:
    """Heights (um) of the NMOS row, its Metal2 tracks, the capacitors and the master's PMOS row, and
    the capacitors' widths (w_q 0 for no output capacitors)."""
    g = r["kit.mfg_grid"]
    t = template_rows(r)
    bands = ring_m1_bands(r)
    w = r["ring.width"]
    c, m1, sp = DR["Cnt.a"], DR["M1.a"], DR["M1.b"]
    m2, m2s = DR["M2.a"], DR["M2.b"]
    gap = max(DR["Cnt.e"], DR["M1.b"])                 # gate Cont clear of Activ and strip ends
    pad_l = DR["V1.a"] / 2 + DR["V1.c1"]                # Via1 pad along a strip
    keepout = r["rails.clock.width"] / 2 + r["rails.clock.keepout"]

    # NMOS row: the diodes' gate bar and bus below, as in isq_buf, and their bus above
    a0 = _up(max(bands["p"][0][1] + bands["p"][0][2] + gap + c,
                  t["p"][0] + w + DR["Gat.d"] + gap + c + DR["Cnt.d"]), g)
    n_top = _down(bands["p"][1][0] - bands["p"][1][2] - sp - m1, g)

    # Metal2 tracks: the networks' own two, then two more above, all under the rails' keep-out band
    # A network puts its tracks down from its Activ's top, so the two above move up with net_w.
    net_w = r["sizes.isq_srff"]["net_w"]
    if net_w > n_top - a0 + EPS:
        raise LayoutError(f"isq_srff: networks of {net_w} um are one finger taller than the NMOS row "
                          f"({n_top - a0:.3f} um)")
    top = round(a0 + net_w - pad_l, 6)
    tracks = [round(top + k * (m2 + m2s), 6) for k in range(-1, 3)]
    if tracks[0] - pad_l < a0 - EPS:
        raise LayoutError(f"isq_srff: networks of {net_w} um hold fewer than two Metal2 tracks")
    if tracks[-1] + m2 / 2 > r.y_a - keepout + EPS:
        raise LayoutError(f"isq_srff: networks of {net_w} um put the Metal2 track {tracks[-1]:.3f} um into "
                          f"the rails' keep-out band")

    # Capacitors: the longest l that fills the n+ ring with w = m_area / l on the grid
    inner0, inner1 = t["n"][0] + w, t["n"][1] - w
    area = r["sizes.isq_srff"]["m_area"]
    k_max = int((inner1 - inner0 - 2 * DR["Act.b"]) / g + EPS)
    k = next((k for k in range(k_max, 0, -1) if abs(area / (k * g * g) - round(area / (k * g * g))) < 1e-6),
             None)
    if k is None:
        raise LayoutError(f"isq_srff: no dpantenna of m_area {area} um2 fits the n+ ring on the grid")
    l_cap = k * g
    y_cap = _grid((inner0 + inner1 - l_cap) / 2, g)

    # PMOS row: a gate Cont below the Activ clear of the n+ ring's Metal1, where the output pairs
    # cross
    p_m = _up(bands["n"][0][1] + sp + gap + c, g)

    # Metal2 over the PMOS row: a VDD shield on the rails' keep-out band, M's track one free track
    # above it and MB's as high as its Via1 pads allow, on the pair's gate and in the plate
    # The shield takes rail B off M, whose track screens MB's in turn. A second shield between the
    # tracks would load M and MB more than their coupling costs.
    p_m1_top = bands["n"][1][0] - bands["n"][1][2]
    w_cap = _grid(area / l_cap, g)
    shield = _up(r.y_b + keepout + m2 / 2, g)
    plate_top = y_cap + l_cap - _plate(r, w_cap, l_cap)[1]
    node = [round(shield + 2 * (m2 + m2s), 6),
            _down(min(p_m1_top - via1_pad(r)[1], plate_top - DR["V1.a"] / 2 - DR["V1.c1"]), g)]
    if node[1] - node[0] < m2 + m2s - EPS:
        raise LayoutError(f"isq_srff: capacitors of {area} um2 drawn {l_cap:.3f} um long bring MB's Metal2 "
                          f"track {node[1]:.3f} um within M2.b of M's")

    # Output capacitors: as long as M's, w = out_q_area / l on the grid, none at 0
    q_area = r["sizes.isq_srff"]["out_q_area"]
    w_q = _grid(q_area / l_cap, g) if q_area > 0 else 0.0
    if q_area > 0 and (w_q < DR["Act.a"] - EPS or w_q - 2 * _plate(r, w_q, l_cap)[0] < DR["M1.a"] - EPS):
        raise LayoutError(f"isq_srff: output capacitors of {q_area} um2 drawn {l_cap:.3f} um long are "
                          f"{w_q:.3f} um wide, too narrow a plate for the output's riser")
    return {"a0": a0, "n_top": n_top, "tracks": tracks, "l_cap": l_cap, "w_cap": w_cap, "y_cap": y_cap,
            "w_q": w_q, "p_m": p_m, "p_m1_top": p_m1_top, "shield": shield, "node": node}


def finger_plan(r) -> dict:
    """Device key -> (ng, finger width): the fewest equal fingers that fit each device's row."""
    buf = drawing.recipe("isq_buf")
    lv = levels(r)
    gap = max(DR["Cnt.e"], DR["M1.b"])
    rows = {"nmos": lv["n_top"] - lv["a0"],
            "pmos": lv["p_m1_top"] - gap - DR["Cnt.a"] / 2 - DR["M1.a"] / 2 - lv["p_m"]}  # diode bus above
    out = {}
    for key, (kind, w, _) in sizes(r).items():
        try:
            out[key] = buf.fingers(w, rows[kind], r["kit.mfg_grid"])
        except buf.FingerError as e:
            raise LayoutError(f"isq_srff {key}: {e}") from None
    return out


def _pin_tracks(r, gates: dict, x: float, out: str) -> dict | None:
    """Pin -> x track of each network gate but the output's for the network at x, or None where a
    gate lies farther than half a pin strip from its nearest track or two pins share one."""
    xp = r["pins.x_pitch"]
    tracks = {}
    for pin, xs in gates.items():
        if pin != out:
            t = round((x + xs[0]) / xp) * xp
            if abs(x + xs[0] - t) > r["pins.strip_width"] / 2 + EPS:
                return None
            tracks[pin] = t
    return tracks if len({round(t, 6) for t in tracks.values()}) == len(tracks) else None


def _riser_clear(r) -> float:
    """Least distance (um) from the node column's centre to the centre of the output gate's riser,
    both as wide as a Via1 pad where they pass each other."""
    return 2 * via1_pad(r)[0] + DR["M1.b"]


def _half_network(r, half: dict, x_col: float, outward: int, fp: dict) -> dict:
    """Network and recovering diode of a half beside its node column at x_col.

    The network stands on the column's outer side (outward -1 for the left half, +1 for the right),
    as near as the column's Via1 pad and the output gate's riser allow, with its pins on tracks. The
    diode stands Act.b beyond it."""
    g = r["kit.mfg_grid"]
    geo = _network_geom(r, half)
    first, last = min(a for a, _ in geo["strips"]), max(b for _, b in geo["strips"])
    strip_w = geo["strips"][0][1] - geo["strips"][0][0]

    # Column's Via1 from the network's nearest strip: Metal1 pads M1.b apart, Via1 V1.b apart, and a
    # node wire that holds M2.d where the node has that strip alone
    apart = max(via1_pad(r)[0] + DR["M1.b"] + DR["V1.a"] / 2 + DR["V1.c"], DR["V1.a"] + V1_SPACE,
                M2_AREA / DR["M2.a"] - DR["V1.a"] - 2 * DR["M2.c1"])
    reach = apart - strip_w / 2
    kind, w, l = sizes(r)["MND"]
    diode = _geom(r, kind, w, fp["MND"][0], l)["width"]
    x_out = geo["gates"][half["out"]][0]
    for k in range(int(round(r["pins.x_pitch"] / g)) + 1):
        if outward < 0:
            x = _down(x_col - reach - last, g) - k * g
            x_diode = x - DR["Act.b"] - diode
        else:
            x = _up(x_col + reach - first, g) + k * g
            x_diode = x + geo["x1"] + DR["Act.b"]
        ok = outward * (x + x_out - x_col) > _riser_clear(r) - EPS
        pins = _pin_tracks(r, geo["gates"], x, half["out"]) if ok else None
        if pins is not None:
            return {"x": x, "pins": pins, "x_diode": x_diode, "x_col": x_col}
    net = r["sizes.isq_srff"]
    raise LayoutError(f"isq_srff: network {half['network']!r} of {net['net_w']}/{net['net_l']} um: no place "
                      f"beside its column puts its pins on tracks")


@dataclass
class Plan:
    W: float
    sites: int
    fingers: dict
    levels: dict
    x: dict          # left half: device key -> Activ left edge, and the columns
    y: dict          # output stage's PMOS row
    halves: list     # each half's network, pin tracks, diode and node column


def plan(r) -> Plan:
    """Finger counts, device positions and the cell width, without drawing."""
    g = r["kit.mfg_grid"]
    lv = levels(r)
    fp = finger_plan(r)
    s = sizes(r)
    geo = {k: _geom(r, kind, w, fp[k][0], l) for k, (kind, w, l) in s.items()}
    xp, s_qq = r["pins.x_pitch"], r["harden.s_qq"]
    inset, _ = _plate(r, lv["w_cap"], lv["l_cap"])
    x = {}

    # Finger counts that the drawing takes: one finger, and one PHI strip on the master diode
    for key, most in (("MP", 1), ("QPD", 1), ("QP", 1), ("QN", 1), ("MPD", 2)):
        if fp[key][0] > most:
            raise LayoutError(f"isq_srff {key}: {s[key][1]} um takes {fp[key][0]} fingers in its row, "
                              f"over the {most} that the recipe draws")

    # PMOS row from the cell's side: capacitor, master pair and diode, output capacitor, output diode
    # and pair
    x["cap"] = r["template.edge_margin"] + r["ring.width"] + DR["Act.b"]
    x["MP"] = x["cap"] + lv["w_cap"] + DR["Act.b"]
    x["MPD"] = x["MP"] + geo["MP"]["width"] + DR["Act.b"]

    # Output diode with its PHIB diffusion inwards, harden.s_qq from the master diode's PHI diffusion
    # The PHI diffusion ends at the second gate of a two-finger diode and at the Activ's end of a
    # one-finger one.
    mpd_gates = geo["MPD"]["gates"]
    phi_end = mpd_gates[1][0] if len(mpd_gates) > 1 else geo["MPD"]["width"]
    x["QPD"] = _up(max(x["MPD"] + geo["MPD"]["width"] + DR["Act.b"],
                       x["MPD"] + phi_end + s_qq - geo["QPD"]["gates"][-1][1]), g)

    # Node column under the plate's inner end
    x["col"] = _grid(x["cap"] + lv["w_cap"] - inset - DR["M1.a"] / 2, g)

    # Output network beside the column, its NQ strip nearest, and its recovering diode beyond it
    x["QN"] = _up(x["col"] + via1_pad(r)[0] + DR["M1.b"] + NQ_APART - geo["QN"]["strips"][0][0], g)
    x["QND"] = _up(x["QN"] + geo["QN"]["width"] + DR["Act.b"], g)

    # PHI column on the master diode's middle strip
    x["phi"] = x["MPD"] + sum(geo["MPD"]["strips"][1]) / 2

    # Output capacitor between the two diodes, its riser at the middle of its plate
    # The riser crosses the NMOS row, so it keeps M1.b beyond the output diode's PHI bus and the PHI
    # column's Via1 pad, and the capacitor moves inwards where they reach under its plate.
    x["q_cap"] = _up(x["MPD"] + geo["MPD"]["width"] + Q_APART, g)
    x["riser"] = _grid(x["q_cap"] + lv["w_q"] / 2, g)
    if lv["w_q"]:
        wide = via1_pad(r)[0]
        bus_end = max(x["QND"] + geo["QND"]["strips"][-1][1], x["phi"] + wide)
        x["riser"] = max(x["riser"], _up(bus_end + DR["M1.b"] + wide, g))
        q_inset = _plate(r, lv["w_q"], lv["l_cap"])[0]
        x["q_cap"] = max(x["q_cap"], _up(x["riser"] + DR["M1.a"] / 2 + q_inset - lv["w_q"], g))
        x["QPD"] = max(x["QPD"], x["q_cap"] + lv["w_q"] + Q_APART)

    # Output pair, its inner strip within half a pin strip of a track for the pin
    sq = geo["QP"]["strips"][-1]
    x["QP"] = x["QPD"] + geo["QPD"]["width"] + DR["Act.b"]
    while abs(x["QP"] + (sq[0] + sq[1]) / 2 - _grid(x["QP"] + (sq[0] + sq[1]) / 2, xp)) > \
            (r["pins.strip_width"] - DR["M1.a"]) / 2 + EPS:
        x["QP"] = round(x["QP"] + g, 6)
    x["q"] = x["QP"] + (sq[0] + sq[1]) / 2
    x["pin"] = _grid(x["q"], xp)

    # Cell width: half of harden.s_qq past the output pair and the output diode
    edge = max(x["QP"] + geo["QP"]["width"], x["QND"] + geo["QND"]["width"])
    sites = math.ceil(2 * (edge + s_qq / 2) / r.site_width - EPS)
    W = round(sites * r.site_width, 6)

    # Master networks beside the mirrored columns
    left, right = halves(r)
    nets = [_half_network(r, left, x["col"], -1, fp), _half_network(r, right, W - x["col"], 1, fp)]
    pl = Plan(W=W, sites=sites, fingers=fp, levels=lv, x=x, y={"p_q": lv["p_m"]}, halves=nets)
    _check(r, pl, geo)
    return pl


def _check(r, pl: Plan, geo: dict):
    """Refuses a plan whose sizes bring the recipe's own wires within a rule of each other."""
    s, lv, net = sizes(r), pl.levels, r["sizes.isq_srff"]
    wide, long_ = via1_pad(r)
    sp, m1, c, ce = DR["M1.b"], DR["M1.a"], DR["Cnt.a"] / 2, DR["M1.c1"]
    x = pl.x

    # Pair gates' Via1 on the node tracks and the shield's tie under the pair
    # Each Metal1 pad lies along its riser over the pair's gate, so a short pair brings its strips
    # within reach.
    mp = geo["MP"]
    gx = sum(mp["gates"][0]) / 2
    dx = min(gx - wide - mp["strips"][0][1], mp["strips"][1][0] - gx - wide)
    fw = s["MP"][1] / pl.fingers["MP"][0]
    for track in lv["node"] + [lv["shield"]]:
        dy = max(lv["p_m"] - track - long_, track - long_ - lv["p_m"] - fw)
        if max(dx, dy) < sp - EPS:
            raise LayoutError(f"isq_srff MP: a master pair of {s['MP'][1]}/{s['MP'][2]} um puts its strips "
                              f"{max(dx, dy):.3f} um from the gate's Via1 on the Metal2 track "
                              f"{track:.3f} um, under M1.b")

    # Output pair's cross-coupling line beside the PQ strips that rise to their diode's Cont row
    qp = geo["QP"]
    gxq = sum(qp["gates"][0]) / 2
    side = min(gxq - qp["strips"][0][1], qp["strips"][1][0] - gxq)
    gap = max(DR["Cnt.e"], sp)
    y_line = pl.y["p_q"] + s["QP"][1] / pl.fingers["QP"][0] + gap + c
    y_strip = pl.y["p_q"] + s["QPD"][1] / pl.fingers["QPD"][0] + gap + c + m1 / 2
    if side - c - ce < sp - EPS and y_line - m1 / 2 < y_strip + sp - EPS:
        raise LayoutError(f"isq_srff QP: an output pair of {s['QP'][1]}/{s['QP'][2]} um puts its PQ strip "
                          f"{side - c - ce:.3f} um from the cross-coupling beside it, under M1.b")

    # Node tracks' Via1 inside the plates
    inset, inset_bottom = _plate(r, lv["w_cap"], lv["l_cap"])
    plate = (lv["y_cap"] + inset_bottom, lv["y_cap"] + lv["l_cap"] - inset_bottom)
    reach = DR["V1.a"] / 2 + DR["V1.c1"]
    if lv["node"][0] - reach < plate[0] - EPS or lv["node"][1] + reach > plate[1] + EPS:
        raise LayoutError(f"isq_srff: capacitors of {net['m_area']} um2 drawn {lv['l_cap']:.3f} um long "
                          f"leave the node tracks {lv['node'][0]:.3f} and {lv['node'][1]:.3f} um off their "
                          f"plates")

    # Output stage's NMOS between the column and the output column
    # The PHI column meets the output diode's PHI bus beyond the output network, and the bus ends
    # M1.b short of the output column's Via1 pad.
    qnd = geo["QND"]
    bus_end = max(x["QND"] + qnd["strips"][-1][1], x["phi"] + m1 / 2)
    room = x["q"] - wide - bus_end
    if x["phi"] < x["QND"] - EPS or room < sp - EPS:
        raise LayoutError(f"isq_srff QND: an output recovering diode of {s['QND'][1]} um beside output "
                          f"networks of {s['QN'][1]} um brings its PHI bus {room:.3f} um from the output "
                          f"column, under M1.b")

    # Output capacitors' riser between the PHI column and the output column, and clear of the output
    # diode's PHIB drop, each with its Via1 pad
    if lv["w_q"]:
        x_drop = x["QPD"] + sum(geo["QPD"]["strips"][-1]) / 2
        room = min(x["riser"] - wide - max(bus_end, x["phi"] + wide), x["q"] - wide - x["riser"] - wide,
                   x_drop - wide - x["riser"] - wide)
        if room < sp - EPS:
            raise LayoutError(f"isq_srff: output capacitors of {net['out_q_area']} um2 drawn {lv['w_q']:.3f} um "
                              f"wide put their riser {room:.3f} um from the Metal1 beside it, under M1.b")

    # Master recovering diodes' NM bus under the networks
    # The bus joins the network's bottom strip nearest the diode and passes under any strip before it,
    # which must end M1.b above the bus with the Via1 pads of its net's track.
    for right, half in enumerate(halves(r)):
        low = _bus_clearance(r, pl, half, pl.halves[right], right)
        if low < sp - EPS:
            raise LayoutError(f"isq_srff: network {half['network']!r} of {net['net_w']}/{net['net_l']} um "
                              f"puts Metal1 {low:.3f} um over its recovering diode's bus, under M1.b")

    # Master networks and recovering diodes inside the p+ ring
    inner = r["template.edge_margin"] + r["ring.width"] + DR["Act.b"]
    kind, w, l = s["MND"]
    diode = _geom(r, kind, w, pl.fingers["MND"][0], l)["width"]
    if pl.halves[0]["x_diode"] < inner - EPS or pl.halves[1]["x_diode"] + diode > pl.W - inner + EPS:
        raise LayoutError(f"isq_srff: capacitors of {net['m_area']} um2 drawn {lv['w_cap']:.3f} um wide "
                          f"leave no room for the master's network and recovering diode beside the node "
                          f"column")


def _nearest_bottom(nw, right: bool):
    """The network's bottom strip nearest its recovering diode, which stands beyond its outer edge."""
    edge = nw.x1 if right else nw.x0
    return min(nw.bottom_strips, key=lambda st: abs(st.xc - edge))


def _bus_clearance(r, pl: Plan, half: dict, hp: dict, right: bool) -> float:
    """Least height (um) over the NM bus's top of the Metal1 of a half's network, strip or Via1
    pad, where the bus passes under it."""
    s = r["sizes.isq_srff"]
    lv = pl.levels
    x_col = hp["x_col"]
    cv = Canvas("isq_srff_plan", r)
    nw = network(cv, half["network"], hp["x"], lv["a0"], s["net_w"], s["net_l"], half["node"], half["bottom"],
                 half["inner"], reach={half["node"]: x_col}, reach_below=True)

    # Bus from the diode's side of the network to the bottom strip nearest it
    edge = nw.x1 if right else nw.x0
    near = _nearest_bottom(nw, right)
    span = (min(edge, near.x0), max(edge, near.x1))

    # Metal1 of the other strips over that span
    gap = max(DR["Cnt.e"], DR["M1.b"])
    top = lv["a0"] - gap - DR["Cnt.a"] / 2 + DR["M1.a"] / 2
    pad_l = DR["V1.a"] / 2 + DR["V1.c1"]
    low = math.inf
    for net, strips in nw.strips.items():
        y_track = nw.tracks[net][0] - pad_l if net in nw.tracks else math.inf
        for st in strips:
            if st is not near and st.x1 > span[0] and st.x0 < span[1]:
                low = min(low, min(st.y0, y_track) - top)
    return low


def width(r) -> float:
    """Cell width (um), a whole number of isq_site sites, without drawing or writing a file."""
    return plan(r).W


# Left half (M and QB) mirrored on the right (MB and Q), the output pairs at the centre
#   PMOS row, n+ ring to VDD:  [dpantenna on M][MP][MPD][dpantenna on QB][QPD][QP] |
#   NMOS row, p+ ring to VSS:     [MND][M network] column [QN][QND]   riser   output column |
# Each half's network is drawn as it stands, beside the mirrored node column.
#
# Wiring, which keeps M off QB, MB off Q and both off the clock rails
#   M and MB cross the PMOS row in Metal2 over a VDD shield on rail B's keep-out band, M's track a
#   free track above the shield and MB's at the top of the row.
#   QB and Q run in the NMOS row's Metal2 from their network gates to their output columns, on the
#   networks' top track, away from rail A. Each output capacitor takes its output from that Metal2
#   on a riser in Metal1. M's and MB's tracks pass over both output capacitors' plates, which costs
#   M and QB, and MB and Q, about a quarter of their coupling bound (tests/test_isq_srff.py).
#   Each node meets its output network beside its own column in Metal1, and the output pairs cross
#   in Metal1 over the pair and in GatPoly under it, so that no Metal2 runs at the centre.
def draw(cv: Canvas, variant: str):
    """Draws isq_srff in variant 'p0' or 'p1' on cv and returns its width."""
    r = cv.r
    pl = plan(r)
    lv = pl.levels
    W, H = pl.W, r.height
    g = r["kit.mfg_grid"]
    s = sizes(r)
    net = r["sizes.isq_srff"]
    c, m1, sp, ce = DR["Cnt.a"] / 2, DR["M1.a"], DR["M1.b"], DR["M1.c1"]
    m2, m2s = DR["M2.a"], DR["M2.b"]
    m2_end = DR["V1.a"] / 2 + DR["M2.c1"]
    wide, long_ = via1_pad(r)
    pin_w, yp = r["pins.strip_width"], r["pins.y_pitch"]
    ng = {k: v[0] for k, v in pl.fingers.items()}
    a0, p_m, p_q = lv["a0"], lv["p_m"], pl.y["p_q"]
    t1, t3 = lv["tracks"][1], lv["tracks"][3]
    bands = ring_m1_bands(r)
    riser = 2 * wide                   # a short riser as wide as its Via1 pad leaves no Metal1 notch
    ports = set(schematic_ports(cv.name) or ())
    frame(cv, W, variant)

    # Take the rails from the variant. p0 and p1 differ only in the rail that each power-clock drop
    # lands on (rule table variants.*).
    rail_phi = r.rail_y(r.variant_rail(variant, "PHI"))
    rail_phib = r.rail_y(r.variant_rail(variant, "PHIB"))

    def X(x, right):
        return W - x if right else x

    def place(key, x, y, right):
        kind, w, l = s[key]
        w_act = cv.mos_width(kind, w, ng[key], l)
        return cv.mos(kind, w, ng[key], X(x + w_act, right) if right else x, y, l)

    def strips(d, right):              # from the cell's side inwards
        return d.strips[::-1] if right else d.strips

    def hbar(y, a, b):                 # Metal1 across from strip a to strip b
        cv.box("Metal1", min(a.x0, b.x0), y - m1 / 2, max(a.x1, b.x1), y + m1 / 2)

    def bus(y, conts, others=()):      # Metal1 along a Cont row, over strips that reach it
        xs = [st.xc - c - ce for st in conts] + [st.xc + c + ce for st in conts] + \
             [st.x0 for st in others] + [st.x1 for st in others]
        cv.box("Metal1", min(xs), y - m1 / 2, max(xs), y + m1 / 2)

    def drop(x, y_from, rail):         # Metal1 to a Via1 on a power-clock rail
        end = rail - long_ if rail < y_from else rail + long_
        cv.m1v(x, y_from, end)
        cv.via1(x, rail)

    gates, plates, outs = {}, {}, {}
    for right in (False, True):
        half = halves(r)[right]
        hp = pl.halves[right]
        own, other = lv["node"][right], lv["node"][not right]

        # Capacitor, the node track's Via1 inside its plate
        x_cap = X(pl.x["cap"] + (lv["w_cap"] if right else 0), right)
        plate = junction_capacitor(cv, lv["w_cap"], lv["l_cap"], x_cap, lv["y_cap"]).plate
        x_in = plate[0] if right else plate[2]
        x_via = X(X(x_in, right) - long_ - DR["V1.c"], right)
        cv.via1(x_via, own, m1_vertical=False, m2_vertical=False)
        plates[right] = (x_via, own)

        # Master pair bridged to the plate
        mp = place("MP", pl.x["MP"], p_m, right)
        mp_node, mp_p = strips(mp, right)
        y_bar = _grid(p_m + mp.finger_width / 2, g)
        cv.box("Metal1", x_in, y_bar - m1 / 2, mp_node.x0 if right else mp_node.x1, y_bar + m1 / 2)

        # Its gate from the other half's node track, taken near the gate's inner end, which shortens
        # the stretch where M's and MB's tracks run one above the other
        gx = sum(mp.gates[0]) / 2
        g_in = X(max(X(gx, right), X(mp_p.x1 if right else mp_p.x0, right) - sp - wide), right)
        yg = gate_bar(cv, mp, "top", [g_in])
        cv.box("Metal1", g_in - c - ce, yg - m1 / 2, g_in + c + ce, yg + m1 / 2)
        cv.m1v(g_in, yg, other, w=riser)
        cv.via1(g_in, other, m2_vertical=False)
        gates[right] = (g_in, other)

        # Shield's VDD tie from the n+ ring, under the left pair's gate
        if not right:
            cv.via1(gx, lv["shield"], m2_vertical=False)
            ring_tie(cv, r["rails.supply.vdd_net"], gx, lv["shield"], sum(bands["n"][0][:2]) / 2, riser)

        # Master charging diode, its gate bar above with the PM bus, its PHI strip in the middle
        mpd = place("MPD", pl.x["MPD"], p_m, right)
        pm = strips(mpd, right)[0::2]
        x_phi = strips(mpd, right)[1].xc
        bus(diode_mos(cv, mpd, "top", pm, endcap=False), pm)
        hbar(y_bar, mp_p, pm[0])

        # Output charging diode and pair, the PQ bus along the diode's Cont row over the diode's
        # inner PHIB strip, which drops to its rail
        qpd = place("QPD", pl.x["QPD"], p_q, right)
        qpd_pq, qpd_phib = strips(qpd, right)
        qp = place("QP", pl.x["QP"], p_q, right)
        qp_pq, qp_q = strips(qp, right)
        yc = diode_mos(cv, qpd, "top", [qpd_pq], endcap=False)
        cv.box("Metal1", qp_pq.x0, qp.top, qp_pq.x1, yc)
        bus(yc, [qpd_pq], [qp_pq])
        drop(qpd_phib.xc, p_q, rail_phib)
        outs[right] = (qp, [qp_q])

        # pSD over the row's devices, since their own leaves gaps under pSD.b between them
        boxes = [_psd_box(cv, key, d) for key, d in (("MP", mp), ("MPD", mpd), ("QPD", qpd), ("QP", qp))]
        cv.box("pSD", min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes),
               max(b[3] for b in boxes))

        # Master network beside the node column, its node's Metal2 taken on to the column under the
        # network's other tracks, so that the output's wire over the network does not run beside it
        x_col = hp["x_col"]
        nw = network(cv, half["network"], hp["x"], a0, net["net_w"], net["net_l"], half["node"],
                     half["bottom"], half["inner"], pins=ports or None, reach={half["node"]: x_col},
                     reach_below=True)

        # Node column from that Metal2 up to the plate
        y_node = nw.tracks[half["node"]][0]
        cv.via1(x_col, y_node, m2_vertical=False)
        cv.m1v(x_col, y_node, plate[1] + m1)

        # Output network beside the column, its gate on the node by Metal1 at the gate's Cont row
        qn = place("QN", pl.x["QN"], a0, right)
        qn_nq, qn_q = strips(qn, right)
        x_g = qn_nq.xc
        yg = gate_bar(cv, qn, "top", [x_g])
        cv.box("Metal1", min(x_col - m1 / 2, x_g - c - ce), yg - m1 / 2, max(x_col + m1 / 2, x_g + c + ce),
               yg + m1 / 2)

        # Widen the column from its Via1 to that Metal1, since a gate row just over the Via1's pad
        # would leave a notch under M1.b between them.
        cv.m1v(x_col, y_node, yg, w=riser)

        # Output recovering diode: gate bar below with the NQ bus to the output network, PHI bus
        # above, which takes the PHI column from the master diode and the rail's Via1
        qnd = place("QND", pl.x["QND"], a0, right)
        qnd_strips = strips(qnd, right)
        nq, phi = qnd_strips[0::2], qnd_strips[1::2]
        yb = diode_mos(cv, qnd, "bottom", nq, endcap=False)
        cv.box("Metal1", qn_nq.x0, yb, qn_nq.x1, a0)
        bus(yb, nq, [qn_nq])
        y_bus = qnd.top + sp + m1 / 2
        for st in phi:
            cv.box("Metal1", st.x0, qnd.top, st.x1, y_bus + m1 / 2)
        xs = [st.x0 for st in phi] + [st.x1 for st in phi] + [x_phi - m1 / 2, x_phi + m1 / 2]
        cv.box("Metal1", min(xs), y_bus - m1 / 2, max(xs), y_bus + m1 / 2)
        cv.m1v(x_phi, y_bus, p_m)
        cv.via1(x_phi, rail_phi)

        # Output wire from the network's gate past the output network's drain to the output column
        # A Via1 on the gate's pad would come within M1.b of the strips beside the gate, so the gate
        # rises to a Via1 on the top track, whose Metal2 passes over the network's own wires and
        # comes down to the networks' top track beyond them.
        (xo, yo), = nw.gates[half["out"]]
        y_up = t3 + m2 / 2 - m2_end
        cv.m1v(xo, yo - m1 / 2, y_up, w=riser)
        cv.via1(xo, y_up)
        ends = [e for _, lo, hi in nw.tracks.values() for e in (lo, hi)]
        x_j = max(ends) + m2s + m2 / 2 if not right else min(ends) - m2s - m2 / 2
        x_q = X(pl.x["q"], right)
        cv.m2h(t3, min(xo, x_j) - m2 / 2, max(xo, x_j) + m2 / 2)
        cv.m2v(x_j, t1, t3)
        cv.m1v(qn_q.xc, qn.top, t1)
        cv.via1(qn_q.xc, t1, m2_vertical=False)
        cv.via1(x_q, t1, m2_vertical=False)
        cv.m2h(t1, min(x_j, x_q) - m2_end, max(x_j, x_q) + m2_end)

        # Output capacitor between the diodes, its plate on a riser from that Metal2
        if lv["w_q"]:
            x_qc = X(pl.x["q_cap"] + (lv["w_q"] if right else 0), right)
            q_plate = junction_capacitor(cv, lv["w_q"], lv["l_cap"], x_qc, lv["y_cap"]).plate
            x_r = X(pl.x["riser"], right)
            cv.via1(x_r, t1, m2_vertical=False)
            cv.m1v(x_r, t1, q_plate[1] + m1)

        # Output column from that Via1 to the pair's strip, the pin on it
        cv.m1v(x_q, t1, qp.y)
        y_pin, x_pin = _up(t1 + long_ + sp + yp / 2, yp), X(pl.x["pin"], right)

        # Take the pin strip down over the Via1's pad where the two would leave a notch under M1.b,
        # since the strip is wider than the column between them.
        y_strip = y_pin - yp / 2
        if y_strip < t1 + long_ + sp - EPS:
            y_strip = min(y_strip, t1)
        cv.box("Metal1", x_pin - pin_w / 2, y_strip, x_pin + pin_w / 2, y_pin + yp / 2)
        cv.label("Metal1.text", half["out"], x_pin, y_pin)

        # Pin strips from the network's gates across a y track
        for pin, xt in hp["pins"].items():
            (_, yg), = nw.gates[pin]
            y_lab = _up(yg + sp + yp, yp)
            cv.box("Metal1", xt - pin_w / 2, yg - m1 / 2, xt + pin_w / 2, y_lab + yp / 2)
            cv.label("Metal1.text", pin, xt, y_lab)

        # Master recovering diode: gate bar below with the NM bus to the network's bottom strip nearest
        # it, PHIB bus above, dropping to its rail from the outer strip
        # The network joins its bottom strips in Metal2 already, and a bus on to the farther ones
        # would pass under the Via1 pads that its lowest track takes below the Activ.
        kind, w, l = s["MND"]
        mnd = cv.mos(kind, w, ng["MND"], hp["x_diode"], a0, l)
        outward = mnd.strips if right else mnd.strips[::-1]        # from the network outwards
        nm, phib = outward[0::2], outward[1::2]
        yb = diode_mos(cv, mnd, "bottom", nm, endcap=False)
        near = _nearest_bottom(nw, right)
        cv.box("Metal1", near.x0, yb, near.x1, a0)
        bus(yb, nm, [near])
        y_bus = mnd.top + sp + m1 / 2
        for st in phib:
            cv.box("Metal1", st.x0, mnd.top, st.x1, y_bus + m1 / 2)
        bus(y_bus, [], phib)
        drop(phib[-1].xc, y_bus, rail_phib)

    # Node tracks across the cell, each from its plate to the other half's pair
    for right in (False, True):
        (x_via, y), (gx, _) = plates[right], gates[not right]
        cv.m2h(y, min(x_via, gx) - m2_end, max(x_via, gx) + m2_end)

    # VDD shield under the node tracks, from plate to plate
    x_lo = _down(plates[False][0] - m2_end, g)
    cv.m2h(lv["shield"], x_lo, W - x_lo)

    # Output pair cross-coupling, QB over the pair in Metal1 and Q under it in GatPoly
    cross_couple_below(cv, outs[False][0], outs[False][1], outs[True][0], outs[True][1], g)

    # Draw the guard rings last, since they take Metal1 and Cont only where nothing else runs.
    rows = template_rows(r)
    m = r["template.edge_margin"]
    guard_ring(cv, "p", m, rows["p"][0], W - m, rows["p"][1], pSD_to_edges=(0, 0, W, H))
    guard_ring(cv, "n", m, rows["n"][0], W - m, rows["n"][1])
    return W


def _psd_box(cv: Canvas, key: str, d) -> tuple:
    """pSD extent (um) of the kit PCell of device key placed as d."""
    kind, w, l = sizes(cv.r)[key]
    b = cv.pcell(kind, w, d.ng, l).dbbox_per_layer(cv.li["pSD"])
    return (d.x + b.left, d.y + b.bottom, d.x + b.right, d.y + b.top)
