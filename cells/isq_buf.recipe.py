"""Recipe of isq_buf_p0 / isq_buf_p1: placement order and wiring on the template.

Devices and sizes are those of cells/isq_buf_p0.spice (rule table sizes.isq_buf); the variants
differ only in the rail each power-clock drop lands on (rule table variants.*).

Left half: the Q side; the right half mirrors it about the cell's centre line (the QB side), so
every Activ of X lies on the left and every Activ of XB on the right (pairs Q/QB, PQ/PQB, NQ/NQB).

    NMOS row (p+ ring to VSS):  [MND_Q w=wd_bot, 4 fingers][MN_Q w=wn, 2 fingers]  |  mirror
    PMOS row (n+ ring to VDD):  [MPD_Q w=wd_top, 4 fingers]   [MP_Q w=wp]          |  mirror

- MND_Q: gate bar below, Cont on the NQ strips (diode); PHIB strips up to a bus, drop to the rail.
- MN_Q shares its outer NQ strip with MND_Q (same finger width); gate bar above, input pad
  led to the pin strip in the centre channel.
- MPD_Q: gate bar above, Cont on the PQ strips (diode); PHI strips up to a bus; drop at the
  left edge down to the rail.
- MP_Q: PQ strip linked below to MPD_Q's outer PQ strip; its gate (QB) reached in Metal2 from
  the QB column; MP_QB's gate (Q) reached in Metal1 from the Q column (one of the two crossings
  must change layer).
"""
from isophase.kit import DR
from isophase.pcells import (Canvas, cross_couple, diode_mos, frame, guard_ring, network_input,
                             template_rows)

SITES = 21          # cell width in sites: two halves plus the centre channel with the A/AB pin strips
A0 = 0.97           # NMOS Activ bottom: ring, NQ bus and gate bar below it
P0 = 5.07           # PMOS Activ bottom: ring and PQ link below it
GL_RISE = 0.50      # MP_Q's gate contact above MP_QB's, so the Q line passes beneath it
PIN_TRACKS = 3      # A/AB pin strips reach this many Metal1 tracks below their gate pads


def draw(cv: Canvas, variant: str):
    r = cv.r
    sz = r["sizes.isq_buf"]
    W = SITES * r.site_width
    H = r.height
    m = r["template.edge_margin"]
    w_ring = r["ring.width"]
    m1 = DR["M1.a"]
    sp = DR["M1.b"]
    ce = DR["M1.c1"]
    pins = r["pins.strip_width"]
    xp = r["pins.x_pitch"]
    frame(cv, W, variant)

    def X(x, right):
        return W - x if right else x

    def hbox(layer, x0, y0, x1, y1, right):
        cv.box(layer, X(x0, right), y0, X(x1, right), y1)

    rail_phi = r.rail_y(r.variant_rail(variant, "PHI"))
    rail_phib = r.rail_y(r.variant_rail(variant, "PHIB"))

    # columns and device origins (left half; every number below is placement, not a rule)
    x_phi = m + w_ring + sp + m1 / 2                   # PHI drop column, next to the ring's side
    x_dev = x_phi + m1 / 2 + sp - DR["Cnt.c"]          # MND/MPD Activ left edge
    wf_n = sz["wn"] / 2                                # finger widths (see the schematic)
    assert abs(sz["wd_bot"] / 4 - wf_n) < 1e-9, "MND and MN share a strip: equal finger widths"

    dev = {}
    for right in (False, True):
        side = "R" if right else "L"
        # --- devices (placed unmirrored at the mirrored Activ box)
        sd = DR["Cnt.a"] + 2 * DR["Cnt.c"]             # Activ width of one source/drain strip
        mnd_w = cv.mos_width("nmos", sz["wd_bot"], 4)
        mnd = cv.mos("nmos", sz["wd_bot"], 4, X(x_dev + mnd_w, right) if right else x_dev, A0)
        x_mn = x_dev + mnd_w - sd                       # MN's outer strip on MND's inner one
        mn_w = cv.mos_width("nmos", sz["wn"], 2)
        mn = cv.mos("nmos", sz["wn"], 2, X(x_mn + mn_w, right) if right else x_mn, A0)
        mpd_w = cv.mos_width("pmos", sz["wd_top"], 4)
        mpd = cv.mos("pmos", sz["wd_top"], 4, X(x_dev + mpd_w, right) if right else x_dev, P0)
        x_mp = x_dev + mpd_w + DR["Act.b"]
        mp_w = cv.mos_width("pmos", sz["wp"], 1)
        mp = cv.mos("pmos", sz["wp"], 1, X(x_mp + mp_w, right) if right else x_mp, P0)
        dev[side] = (mnd, mn, mpd, mp)

        def strips(d):              # strips ordered from the cell edge inwards
            return d.strips[::-1] if right else d.strips

        n_s, m_s, s_s, t_s = strips(mnd), strips(mn), strips(mpd), strips(mp)
        a1 = mnd.top
        # --- MND: diode, gate bar below with Cont on NQ strips 0 and 2
        yb = diode_mos(cv, mnd, "bottom", [n_s[0], n_s[2]], endcap=False)
        nq_lo = yb - DR["Cnt.a"] / 2
        for s in (n_s[4], m_s[2]):                      # the other NQ strips down to the NQ bus
            cv.box("Metal1", s.x0, nq_lo, s.x1, A0)
        x_a, x_b = sorted((n_s[0].x0 - ce, m_s[2].x1)) if not right else sorted((n_s[0].x1 + ce, m_s[2].x0))
        cv.box("Metal1", x_a, nq_lo, x_b, yb + DR["Cnt.a"] / 2)
        # PHIB strips 1, 3 up to the PHIB bus; strip 3 is the drop to the PHIB rail
        y_bus = a1 + sp + m1 / 2
        for s in (n_s[1], n_s[3]):
            cv.box("Metal1", s.x0, a1, s.x1, y_bus + m1 / 2)
        cv.box("Metal1", min(n_s[1].x0, n_s[3].x0), y_bus - m1 / 2, max(n_s[1].x1, n_s[3].x1), y_bus + m1 / 2)
        cv.box("Metal1", n_s[3].x0, y_bus, n_s[3].x1, rail_phib)
        cv.via1(n_s[3].xc, rail_phib)
        # --- MN: network, gate bar above, Cont at the inner strip's column, pad to the pin strip
        x_pin = X(round((W / 2 - xp / 2) / xp) * xp, right)
        network_input(cv, mn, "top", m_s[2], x_pin, "A" if right else "AB", PIN_TRACKS)
        # --- MPD: diode, gate bar above with Cont on PQ strips 0, 2, 4; PHI strips 1, 3 to the bus
        yp = diode_mos(cv, mpd, "top", [s_s[0], s_s[2], s_s[4]])
        pq_hi = yp + DR["Cnt.a"] / 2 + ce
        y_phi = pq_hi + sp + m1 / 2
        for s in (s_s[1], s_s[3]):
            cv.box("Metal1", s.x0, mpd.top, s.x1, y_phi + m1 / 2)
        hbox("Metal1", x_phi - m1 / 2, y_phi - m1 / 2, s_s[3].x1 if not right else W - s_s[3].x0,
             y_phi + m1 / 2, right)
        hbox("Metal1", x_phi - m1 / 2, rail_phi, x_phi + m1 / 2, y_phi + m1 / 2, right)
        cv.via1(X(x_phi, right), rail_phi)
        # --- MP: PQ link below to MPD's inner strip 4
        y_link = P0 - sp - m1 / 2
        for s in (s_s[4], t_s[0]):
            cv.box("Metal1", s.x0, y_link - m1 / 2, s.x1, P0)
        cv.box("Metal1", min(s_s[4].x0, t_s[0].x0), y_link - m1 / 2, max(s_s[4].x1, t_s[0].x1),
               y_link + m1 / 2)
        # --- output column: MN's drain strip 1 up, jog, MP's drain strip 1
        q = t_s[1]
        y_jog = (r.y_a + r.y_b) / 2
        cv.box("Metal1", m_s[1].x0, a1, m_s[1].x1, y_jog + m1 / 2)
        cv.box("Metal1", min(m_s[1].x0, q.x0), y_jog - m1 / 2, max(m_s[1].x1, q.x1), y_jog + m1 / 2)
        cv.box("Metal1", q.x0, y_jog - m1 / 2, q.x1, P0)
        # pin stub on the nearest track towards the centre, crossing one Metal1 track
        x_track = X((int(X(q.x1, right) / xp) + 1) * xp, right)
        y_stub = int((P0 + mp.top) / 2 / r["pins.y_pitch"]) * r["pins.y_pitch"]
        lo, hi = sorted((q.xc, x_track + (pins / 2 if not right else -pins / 2)))
        cv.box("Metal1", lo, y_stub - r["pins.y_pitch"] / 2, hi, y_stub + r["pins.y_pitch"] / 2)
        cv.label("Metal1.text", "QB" if right else "Q", x_track, y_stub)
        dev[side] = (mnd, mn, mpd, mp, q)

    # --- cross-coupling: MP_QB's gate <- Q in Metal1; MP_Q's gate <- QB in Metal2
    cross_couple(cv, dev["L"][3], dev["L"][4], dev["R"][3], dev["R"][4], GL_RISE)

    # --- guard rings last: they take Metal1 and Cont only where nothing else runs
    rows = template_rows(r)
    guard_ring(cv, "p", m, rows["p"][0], W - m, rows["p"][1], pSD_to_edges=(0, 0, W, H))
    guard_ring(cv, "n", m, rows["n"][0], W - m, rows["n"][1])
    return W
