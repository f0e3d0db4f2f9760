"""Template PCell and draw tests."""
import copy
import math

import klayout.db as db
import pytest

from isophase import draw, rules
from isophase.kit import DR, LAYERS
from isophase.pcells import (Canvas, LayoutError, check_ring_contacts, frame, guard_ring, n, network,
                             psd_band_top, ring_contacts, template_rows, write)

table = rules.load()
margin = table["template.edge_margin"]
ring_width = table["ring.width"]
gap_max = table["ring.contact_gap_max"]
grid = table["kit.mfg_grid"]
rows = template_rows(table)

# Test canvas: whole sites, with room for a stretch of d_gc
W = table.site_width * math.ceil((2 * gap_max + 8 * ring_width) / table.site_width)


def canvas():
    cv = Canvas("isq_t", table)
    frame(cv, W)
    return cv


def centre(x0, y0, x1, y1):
    """Centre-line rectangle of a ring with outer box (x0, y0)-(x1, y1)."""
    return (x0 + ring_width / 2, y0 + ring_width / 2, x1 - ring_width / 2, y1 - ring_width / 2)


def ring_box(kind):
    y0, y1 = rows[kind]
    return (margin, y0, W - margin, y1)


# Guard rings on a bare canvas

@pytest.mark.parametrize("kind", ["p", "n"])
def test_free_ring_closed_and_contacted(kind):
    cv = canvas()
    box = ring_box(kind)
    conts = guard_ring(cv, kind, *box)
    act = cv.region("Activ").merged()
    polys = list(act.each())
    assert len(polys) == 1 and polys[0].holes() == 1, "ring Activ is not one closed loop"
    outer = db.Region(db.Box(*(n(v) for v in box)))
    inner = db.Region(db.Box(n(box[0] + ring_width), n(box[1] + ring_width),
                             n(box[2] - ring_width), n(box[3] - ring_width)))
    assert (act ^ (outer - inner)).is_empty()
    assert len(conts) >= table["ring.contacts_min"]
    cont = cv.region("Cont")
    assert cont.count() == len(conts)
    assert (cont - act).is_empty(), "Cont off the ring Activ"
    assert (cont - cv.region("Metal1")).is_empty(), "Cont without Metal1"
    assert check_ring_contacts(table, conts, centre(*box)) <= gap_max


def test_ring_metal_keeps_space_to_crossing_metal1():
    cv = canvas()
    box = ring_box("p")
    x = W / 2

    # Foreign strip across the top segment
    cv.m1v(x, box[3] - 2 * ring_width, box[3] + 2 * ring_width)
    cv.label("Metal1.text", "Q", x, box[3])
    before = cv.region("Metal1").merged()
    strip = db.Region(db.Box(n(x - DR["M1.a"] / 2), n(box[3] - 2 * ring_width), n(x + DR["M1.a"] / 2),
                             n(box[3] + 2 * ring_width)))
    conts = guard_ring(cv, "p", *box)
    ring_m1 = cv.region("Metal1").merged() - before
    assert not ring_m1.is_empty()
    assert (ring_m1 & strip.sized(n(DR["M1.b"]) - 1)).is_empty(), "ring Metal1 within M1.b of the strip"
    assert check_ring_contacts(table, conts, centre(*box)) <= gap_max


def test_blocked_ring_raises_contact_count():
    cv = canvas()
    x0, y0, x1, y1 = box = ring_box("p")

    # Cover the ring with Metal1 of net Q, not the ring's net
    g = DR["M1.b"] + ring_width
    cv.box("Metal1", x0 - g, y0 - g, x1 + g, y1 + g)
    cv.label("Metal1.text", "Q", (x0 + x1) / 2, (y0 + y1) / 2)
    with pytest.raises(LayoutError, match="fewer than") as e:
        guard_ring(cv, "p", *box)
    assert "holds 0 contacts" in str(e.value)


def test_long_blocked_stretch_raises_gap():
    cv = canvas()
    x0, y0, x1, y1 = box = ring_box("p")

    # Block the top segment over d_gc
    xa = x0 + 4 * ring_width
    cv.box("Metal1", xa, y1 - ring_width, xa + gap_max, y1)
    with pytest.raises(LayoutError, match="between contacts"):
        guard_ring(cv, "p", *box)


def test_p_ring_takes_no_contact_under_vdd_rail():
    cv = canvas()
    H = table.height
    hw = table["rails.supply.width"] / 2
    vdd = db.Region(db.Box(0, n(H - hw), n(W), n(H + hw))).sized(n(DR["M1.b"]) - 1)

    # VSS ring in the row under VDD; a refusal is also correct
    try:
        guard_ring(cv, "p", *ring_box("n"))
    except LayoutError:
        return
    assert cv.region("Cont").interacting(vdd).is_empty(), "p ring Cont on or near the VDD rail"


# Contact gaps on synthetic lists

def points(rect, positions):
    """Points on the centre line of rect at the given distances, counter-clockwise from (x0, y0)."""
    x0, y0, x1, y1 = rect
    a, b = x1 - x0, y1 - y0
    out = []
    for s in positions:
        if s < a:
            out.append((x0 + s, y0))
        elif s < a + b:
            out.append((x1, y0 + s - a))
        elif s < 2 * a + b:
            out.append((x1 - (s - a - b), y1))
        else:
            out.append((x0, y1 - (s - 2 * a - b)))
    return out


def even(gap):
    """Ten contacts at equal gaps on a 3 x 2 gap rectangle (perimeter 10 gaps)."""
    rect = (0.0, 0.0, 3 * gap, 2 * gap)
    return rect, points(rect, [i * gap for i in range(10)])


@pytest.mark.parametrize("gap", [gap_max - grid, gap_max])
def test_gap_inside_passes(gap):
    rect, pts = even(gap)
    assert check_ring_contacts(table, pts, rect) == pytest.approx(gap)


def test_gap_just_past_fails():
    rect, pts = even(gap_max + grid)
    with pytest.raises(LayoutError, match=f"{gap_max + grid:.3f} um between contacts"):
        check_ring_contacts(table, pts, rect)


def test_no_contacts_fails():
    with pytest.raises(LayoutError, match="holds 0 contacts, fewer than"):
        check_ring_contacts(table, [], even(gap_max)[0])


def unequal(big, small, where):
    """Contacts on a 3 x 2 gap_max rectangle with gaps big > small next to each other.

    where is 'big first', 'small first' or 'big wraps' (the big gap across the start point).
    """
    rect = (0.0, 0.0, 3 * gap_max, 2 * gap_max)
    per = 10 * gap_max
    rest = [(per - big - small) / 9] * 9
    gaps = {"big first": [big, small] + rest, "small first": [small, big] + rest,
            "big wraps": [small] + rest + [big]}[where]
    pos, s = [], 0.0
    for g in gaps[:-1]:
        pos.append(s)
        s += g
    pos.append(s)
    return rect, points(rect, pos)


@pytest.mark.parametrize("where", ["big first", "small first", "big wraps"])
@pytest.mark.parametrize("reverse", [False, True])
def test_unequal_gaps_report_larger(where, reverse):
    big, small = gap_max + 4 * grid, gap_max + 2 * grid
    rect, pts = unequal(big, small, where)
    with pytest.raises(LayoutError, match=f"{big:.3f} um between contacts"):
        check_ring_contacts(table, pts[::-1] if reverse else pts, rect)
    big, small = gap_max - 2 * grid, gap_max - 4 * grid
    rect, pts = unequal(big, small, where)
    assert check_ring_contacts(table, pts[::-1] if reverse else pts, rect) == pytest.approx(big)


# Drawn cells

def read(path, cell):
    ly = db.Layout()
    ly.read(str(path))
    top = ly.cell(cell)
    assert top is not None, f"{path}: no cell {cell}"
    li = {k: ly.layer(*v) for k, v in LAYERS.items()}
    return ly, top, li


def outline(path, cell):
    ly, top, li = read(path, cell)
    bnd = [s for s in top.shapes(li["prBoundary"]).each()]
    assert len(bnd) == 1, f"{cell}: {len(bnd)} prBoundary shapes"
    b = bnd[0].bbox()
    assert (b.left, b.bottom) == (0, 0)
    return b.width() * ly.dbu, b.height() * ly.dbu


def check_outline(path, cell, sites=None):
    w, h = outline(path, cell)
    assert h == pytest.approx(table.height)
    k = round(w / table.site_width)
    assert k >= 1 and w == pytest.approx(k * table.site_width), f"{cell}: width {w} um"
    if sites is not None:
        assert k == sites
    return w


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Logic cells drawn into a temporary folder; build/ is not read."""
    d = tmp_path_factory.mktemp("gds")
    return {c: draw.draw(c, out_dir=d) for c in table["cells.logic"]}


def texts(top, li, layer):
    out = {}
    for s in top.shapes(li[layer]).each():
        if s.is_text():
            out.setdefault(s.text_string, []).append(db.Point(s.text_pos.x, s.text_pos.y))
    return out


@pytest.mark.parametrize("cell", ["isq_buf_p0", "isq_buf_p1"])
def test_q_qb_halves_and_s_qq(drawn, cell):
    path = drawn[cell]
    W_cell = check_outline(path, cell)
    ly, top, li = read(path, cell)
    dbu = ly.dbu
    mid = round(W_cell / 2 / dbu)
    m1 = db.Region(top.begin_shapes_rec(li["Metal1"])).merged()
    act = db.Region(top.begin_shapes_rec(li["Activ"])).merged()
    rings = [p for p in act.each() if p.holes() > 0]
    devs = [p for p in act.each() if p.holes() == 0]
    assert len(rings) == 2, f"{cell}: {len(rings)} closed ring loops"
    lab = texts(top, li, "Metal1.text")
    left, right = db.Region(), db.Region()
    for p in devs:
        b = p.bbox()
        assert b.right <= mid or b.left >= mid, f"{cell}: Activ {b.to_dtype(dbu)} across the centre"
        (left if b.right <= mid else right).insert(p)
    for net, half, name in (("Q", left, "left"), ("QB", right, "right")):
        assert len(lab.get(net, [])) == 1, f"{cell}: {net} label count"
        pt = lab[net][0]
        strip = db.Region([p for p in m1.each() if p.inside(pt)])
        assert not strip.is_empty(), f"{cell}: {net} label on no Metal1"
        touched = db.Region(devs).interacting(strip)
        assert not touched.is_empty(), f"{cell}: {net} Metal1 touches no Activ"
        assert (touched - half).is_empty(), f"{cell}: Activ of {net} outside the {name} half"
    assert not left.is_empty() and not right.is_empty()
    close = left.separation_check(right, round(table["harden.s_qq"] / dbu))
    assert close.is_empty(), f"{cell}: Activ of the halves closer than harden.s_qq: {list(close.each())[:3]}"


@pytest.mark.parametrize("cell", ["isq_buf_p0", "isq_buf_p1"])
def test_phi_rails(drawn, cell):
    ly, top, li = read(drawn[cell], cell)
    variant = cell.rsplit("_", 1)[1]
    lab = texts(top, li, "Metal2.text")
    m2 = db.Region(top.begin_shapes_rec(li["Metal2"])).merged()
    W_cell = outline(drawn[cell], cell)[0]
    want = {"p0": {"PHI": table.y_a, "PHIB": table.y_b}, "p1": {"PHI": table.y_b, "PHIB": table.y_a}}[variant]
    assert table.rail_y(table.variant_rail(variant, "PHI")) == pytest.approx(want["PHI"])
    for pin, y in want.items():
        assert len(lab.get(pin, [])) == 1, f"{cell}: {pin} label count"
        pt = lab[pin][0]
        assert pt.y * ly.dbu == pytest.approx(y), f"{cell}: {pin} at y = {pt.y * ly.dbu}"
        rail = [p for p in m2.each() if p.inside(pt)]
        assert rail and rail[0].bbox().width() * ly.dbu == pytest.approx(W_cell), \
            f"{cell}: {pin} not on a Metal2 rail across the cell"


@pytest.mark.parametrize("cell", table["cells.physical"])
def test_physical_cells_draw(tmp_path, cell):
    p = draw.draw(cell, out_dir=tmp_path)
    assert p == tmp_path / f"{cell}.gds" and p.is_file()
    sites = table["cells.tap_sites"] if cell == "isq_tap" else table["cells.fill_sites"][cell]
    check_outline(p, cell, sites)


def test_unknown_cell_raises(tmp_path):
    with pytest.raises(draw.DrawError, match="isq_nope"):
        draw.draw("isq_nope", out_dir=tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_missing_recipe_raises(tmp_path):
    t = copy.deepcopy(table.t)
    t["cells"]["logic"] = list(t["cells"]["logic"]) + ["isq_nope_p0"]
    r2 = rules.Rules(table.path, t)
    with pytest.raises(draw.DrawError, match="no recipe for isq_nope"):
        draw.draw("isq_nope_p0", out_dir=tmp_path, rules=r2)
    with pytest.raises(draw.DrawError, match="no recipe"):
        draw.recipe("isq_nope")
    assert list(tmp_path.iterdir()) == []


def metal2_in_keepout(top, li, dbu, width):
    """Metal2 other than the two power-clock rails that lies within rails.clock.keepout of them."""
    m2 = db.Region(top.begin_shapes_rec(li["Metal2"])).merged()
    hw, keepout = table["rails.clock.width"] / 2, table["rails.clock.keepout"]
    rails = db.Region()
    for y in (table.y_a, table.y_b):
        rails.insert(db.Box(0, n(y - hw), n(width), n(y + hw)))
    band = rails.sized(0, n(keepout), 2)
    return (m2 - rails) & band


@pytest.mark.parametrize("cell", ["isq_buf_p0", "isq_buf_p1"])
def test_no_metal2_in_rail_keepout(drawn, cell):
    ly, top, li = read(drawn[cell], cell)
    w = check_outline(drawn[cell], cell)
    bad = metal2_in_keepout(top, li, ly.dbu, w)
    assert bad.is_empty(), f"{cell}: Metal2 in the rails' keep-out band at {bad.bbox()}"


def test_keepout_check_catches_metal2_just_inside(tmp_path):
    """A Metal2 wire 5 nm inside the keep-out band above rail B is found; one 5 nm outside is not."""
    for inside, found in ((True, True), (False, False)):
        cv = Canvas("isq_fill4", table)
        w = 4 * table.site_width
        frame(cv, w)
        edge = table.y_b + table["rails.clock.width"] / 2 + table["rails.clock.keepout"]
        y0 = edge + (-0.005 if inside else 0.005)
        cv.box("Metal2", 0.5, y0, 1.5, y0 + DR["M2.a"])
        li = cv.li
        bad = metal2_in_keepout(cv.top, li, cv.ly.dbu, w)
        assert (not bad.is_empty()) == found


# pSD band and ring contact stretches

@pytest.mark.parametrize("cell", table["cells.physical"] + table["cells.logic"])
def test_every_cell_holds_the_psd_band(tmp_path, cell):
    """pSD up to psd_band_top along the bottom edge, so abutted rows never meet at a pSD corner only.

    A corner-only meeting with the flipped row's pSD would break pSD.a and pSD.b.
    """
    p = draw.draw(cell, out_dir=tmp_path)
    w, _ = outline(p, cell)
    ly, top, li = read(p, cell)
    psd = db.Region(top.begin_shapes_rec(li["pSD"])).merged()
    band = db.Region(db.Box(0, 0, n(w), n(psd_band_top(table))))
    assert (band - psd).is_empty(), f"{cell}: pSD band broken at {(band - psd).bbox()}"


def test_ring_stretch_of_island_length_holds_a_contact():
    isl = table["ring.m1_island_min"]
    assert len(ring_contacts(table, 1.0, 1.0 + isl)) == 1
    assert ring_contacts(table, 1.0, 1.0 + isl - grid) == []
    t = ring_contacts(table, 0.3, 0.3 + 3 * isl)
    assert all(abs(b - a - table["ring.cont_step"]) < 1e-9 for a, b in zip(t, t[1:]))


def test_kit_pcells_load_through_a_folder_of_their_own(tmp_path):
    """The kit's loader writes fixed names in the temp folder, so each process needs a folder of its own.

    Processes that load at once (signoff's fault builds, parallel draws) would race on one file.
    Each child records the temp folders the loader asked for: all must be its own folder, gone
    afterwards, with the caller's temp folder restored.
    """
    import os
    import subprocess
    import sys
    env = dict(os.environ, TMPDIR=str(tmp_path))

    # Record the temp folders the loader asks for
    code = ("import os, tempfile\n"
            "from isophase import kit\n"
            "seen = []\n"
            "orig = tempfile.gettempdir\n"
            "tempfile.gettempdir = lambda: seen.append(orig()) or seen[-1]\n"
            "kit.load_pcells()\n"
            "tempfile.gettempdir = orig\n"
            "own = [d for d in seen if os.path.basename(d).startswith('isophase-pcells-')]\n"
            "print('seen', len(seen), 'own', len(own), 'left', sum(os.path.exists(d) for d in own),\n"
            "      'restored', tempfile.gettempdir() == os.environ['TMPDIR'])\n")

    # Load in 6 children at once
    procs = [subprocess.Popen([sys.executable, "-c", code], env=env, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True) for _ in range(6)]
    outs = [p.communicate(timeout=300)[0] for p in procs]
    assert all(p.returncode == 0 for p in procs), outs
    for o in outs:
        line = next(x for x in o.splitlines() if x.startswith("seen "))
        f = line.split()
        # Allow one call besides the loader's own: mkdtemp's, which makes the folder
        assert int(f[3]) > 0 and int(f[1]) - int(f[3]) <= 1, line
        assert f[5] == "0" and f[7] == "True", line


# Series-parallel networks

def extract(path, cell):
    """(class, gate net, {source and drain nets}) of each device of a GDS, by KLayout's netlist
    extraction of the two MOS classes as the own deck does it, nets named by their Metal1 labels."""
    ly = db.Layout()
    ly.read(str(path))
    top = ly.cell(cell)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    lay = {k: l2n.make_layer(ly.layer(*LAYERS[k]), k)
           for k in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "pSD", "NWell")}
    text = l2n.make_text_layer(ly.layer(*LAYERS["Metal1.text"]), "m1_text")

    # Devices
    activ, poly, nwell, psd = lay["Activ"], lay["GatPoly"], lay["NWell"], lay["pSD"]
    nact, pact = (activ - psd) - nwell, (activ & psd) & nwell
    ngate, pgate = nact & poly, pact & poly
    nsd, psdr = nact - poly, pact - poly
    pwell = (activ + poly).extents().sized(1000) - nwell
    for name, reg in (("ngate", ngate), ("pgate", pgate), ("nsd", nsd), ("psdr", psdr), ("pwell", pwell)):
        l2n.register(reg, name)
    for cls, sd, gate, bulk in ((table["devices.nmos"], nsd, ngate, pwell),
                                (table["devices.pmos"], psdr, pgate, nwell)):
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor(cls),
                            {"SD": sd, "G": gate, "tS": sd, "tD": sd, "tG": poly, "W": bulk})

    # Connectivity
    for a, b in ((poly, lay["Cont"]), (nsd, lay["Cont"]), (psdr, lay["Cont"]), (lay["Cont"], lay["Metal1"]),
                 (lay["Metal1"], lay["Via1"]), (lay["Via1"], lay["Metal2"]), (lay["Metal1"], text)):
        l2n.connect(a, b)
    for reg in (poly, nsd, psdr, lay["Metal1"], lay["Metal2"], pwell, nwell):
        l2n.connect(reg)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(cell)
    out = []
    for dv in circ.each_device():
        dc = dv.device_class()
        net = {t: dv.net_for_terminal(dc.terminal_id(t)).name for t in ("S", "G", "D")}
        out.append((dc.name, net["G"], frozenset((net["S"], net["D"]))))
    return sorted(out, key=str)


NETWORKS = [
    ("series pair", "A & B", ["N1"], [("A", "X", "N1"), ("B", "N1", "Y")]),
    ("parallel pair", "A | B", [], [("A", "X", "Y"), ("B", "X", "Y")]),
    ("series-parallel", "A & (B | C)", ["N1"], [("A", "X", "N1"), ("B", "N1", "Y"), ("C", "N1", "Y")]),
]


@pytest.mark.parametrize("name, expression, inner, want", NETWORKS, ids=[c[0] for c in NETWORKS])
def test_network_extracts_to_its_expression(tmp_path, name, expression, inner, want):
    print(f"drawing the {name} {expression!r} alone")
    cv = Canvas("isq_t", table)
    nw = network(cv, expression, 1.0, 1.0, 0.7, table["devices.l"], "X", "Y", inner, pins={"A", "B", "C"})

    # Label each net on its strips and each gate on its Cont, from the positions returned
    for net, strips in nw.strips.items():
        cv.label("Metal1.text", net, strips[0].xc, (strips[0].y0 + strips[0].y1) / 2)
    for pin, points in nw.gates.items():
        for x, y in points:
            cv.label("Metal1.text", pin, x, y)
    path = tmp_path / "isq_t.gds"
    write(cv, path)

    print("extracting the devices back from the GDS")
    got = extract(path, "isq_t")
    nmos = table["devices.nmos"]
    assert got == sorted(((nmos, g, frozenset((a, b))) for g, a, b in want), key=str), got
    assert [(d.pin, d.top, d.bottom) for d in nw.devices] == want
    assert nw.top_strips and nw.bottom_strips
    print(f"{len(got)} {nmos} devices on the expected nets")


def test_network_naming_a_missing_pin_fails_by_name():
    print("drawing 'A & Z' in a cell with the pins A and B")
    cv = Canvas("isq_t", table)
    with pytest.raises(LayoutError, match=r"names pin Z, which isq_t lacks"):
        network(cv, "A & Z", 1.0, 1.0, 0.7, table["devices.l"], "X", "Y", ["N1"], pins={"A", "B"})
    print("refused, naming Z")
