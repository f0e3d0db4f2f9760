"""LEF writer tests."""
import klayout.db as db
import pytest

from isophase import lef, rules

table = rules.load()
H, site_width = table["template.height"], table["template.site_width"]
W = 4 * site_width
DBU = 0.001
layers = lef.LAYERS

# Shapes as (layer, box in um). The SUBCELL shapes go into a subcell, so that the writer must flatten.
SUBCELL = [("Metal1", (0.38, 1.0, 0.58, 3.0)), ("Metal1", (0.38, 1.0, 1.2, 1.2))]       # A, L-shape
TOP = [("Metal1", (0, -0.24, W, 0.24)), ("Metal1", (0, H - 0.24, W, H + 0.24)),        # VSS, VDD rails
       ("Metal1", (1.7, 6.0, 1.9, 6.5)),                                               # VDD, 2nd piece
       ("Metal1", (1.34, 4.0, 1.54, 6.0)),                                             # Q
       ("Metal1", (0.9, 2.0, 1.2, 3.5)),                                               # OBS
       ("Metal2", (0, table.y_a - 0.24, W, table.y_a + 0.24)),                         # PHI rail
       ("Metal2", (0, table.y_b - 0.24, W, table.y_b + 0.24)),                         # PHIB rail
       ("Metal2", (0.5, 1.0, 0.7, 2.0)),                                               # OBS
       ("Via1", (0.52, 1.05, 0.62, 1.15))]
LABELS = [("Metal1", "VSS", 0.5, 0.0), ("Metal1", "VSS", 1.5, 0.1), ("Metal1", "VDD", 0.5, H),
          ("Metal1", "VDD", 1.8, 6.2), ("Metal1", "A", 0.58, 2.0), ("Metal1", "Q", 1.44, 5.0),
          ("Metal2", "PHI", 1.0, table.y_a), ("Metal2", "PHIB", 1.0, table.y_b)]


def make_gds(path, cell="isq_t", w=W, h=H, top=TOP, sub=SUBCELL, labels=LABELS, boundary=True):
    ly = db.Layout()
    ly.dbu = DBU
    c = ly.create_cell(cell)
    if boundary:
        c.shapes(ly.layer(*layers["prBoundary"])).insert(db.DBox(0, 0, w, h))
    if sub:
        s = ly.create_cell(cell + "_sub")
        for layer, b in sub:
            s.shapes(ly.layer(*layers[layer])).insert(db.DBox(*b))
        c.insert(db.CellInstArray(s.cell_index(), db.Trans()))
    for layer, b in top:
        c.shapes(ly.layer(*layers[layer])).insert(db.DBox(*b))
    for layer, name, x, y in labels:
        c.shapes(ly.layer(*layers[layer + ".text"])).insert(db.DText(name, x, y))
    ly.write(str(path))
    return path


def parse(text):
    """LEF macro -> {'SIZE', 'SITE', 'CLASS', 'pins': {name: {DIRECTION, USE, SHAPE, rects}}, 'obs'}."""
    d, rects, pin, layer = {"pins": {}, "obs": {}}, None, None, None
    for t in (ln.split() for ln in text.splitlines()):
        if not t or t[0] == "#":
            continue
        if t[0] == "PIN":
            pin = d["pins"][t[1]] = {"rects": {}}
            rects = pin["rects"]
        elif t[0] == "OBS":
            pin, rects = None, d["obs"]
        elif t[0] in ("DIRECTION", "USE", "SHAPE") and pin is not None:
            pin[t[0]] = t[1]
        elif t[0] == "LAYER":
            layer = rects.setdefault(t[1], [])
        elif t[0] == "RECT":
            layer.append(db.DBox(*map(float, t[1:5])))
        elif t[0] == "SIZE":
            d["SIZE"] = (float(t[1]), float(t[3]))
        elif t[0] in ("SITE", "CLASS") and rects is None:
            d[t[0]] = " ".join(t[1:-1])
    return d


def region(boxes):
    return db.Region([b.to_itype(DBU) for b in boxes]).merged()


def expected(top=TOP, sub=SUBCELL, labels=LABELS):
    """Merged metal by layer, and by label name and layer the polygons holding or touching the label."""
    metal = {m: region([db.DBox(*b) for l, b in top + sub if l == m]) for m in lef.METALS}
    out = {}
    for layer, name, x, y in labels:
        p = db.DPoint(x, y).to_itype(DBU)
        hit = [q for q in metal[layer].each() if q.inside(p)]
        r = out.setdefault(name, {}).setdefault(layer, db.Region())
        r.insert(hit)
    return metal, {n: {m: r.merged() for m, r in d.items()} for n, d in out.items()}


@pytest.fixture
def good(tmp_path):
    return parse(lef.macro("isq_t", make_gds(tmp_path / "isq_t.gds"), table))


def test_pins_on_labelled_metal(good):
    _, exp = expected()
    assert set(good["pins"]) == set(exp)
    for name, pin in good["pins"].items():
        assert [pin["DIRECTION"], pin["USE"]] == table["pins.use"][name]
        assert pin.get("SHAPE") == ("ABUTMENT" if pin["USE"] in ("POWER", "GROUND") else None)
        assert set(pin["rects"]) == set(exp[name])
        for m, boxes in pin["rects"].items():
            assert (region(boxes) ^ exp[name][m]).is_empty(), (name, m)


def test_size_site(good, tmp_path):
    assert good["SIZE"] == pytest.approx((W, H))
    assert good["SITE"] == table["template.site"] and good["CLASS"] == "CORE"
    s = lef.write_site(tmp_path, table)
    assert s.name == table["template.site"] + ".lef"
    t = s.read_text()
    assert f"SITE {table['template.site']}\n" in t and "CLASS CORE ;" in t and "SYMMETRY Y ;" in t
    assert f"SIZE {site_width:.3f} BY {H:.3f} ;" in t


@pytest.mark.parametrize("cell,cls", [("isq_tap", "CORE WELLTAP"), ("isq_fill2", "CORE SPACER")])
def test_physical_class(tmp_path, cell, cls):
    g = make_gds(tmp_path / f"{cell}.gds", cell, sub=[], top=TOP[:2], labels=LABELS[:3])
    assert parse(lef.macro(cell, g, table))["CLASS"] == cls


def test_obs_is_rest_of_metal(good):
    metal, _ = expected()
    for m in lef.METALS:
        pins = region([b for p in good["pins"].values() for b in p["rects"].get(m, [])])
        obs = region(good["obs"][m])
        assert not obs.is_empty() and (obs & pins).is_empty(), m
        assert (obs ^ (metal[m] - pins)).is_empty(), m


@pytest.mark.parametrize("case,kw,msg", [
    ("no metal", dict(labels=LABELS + [("Metal1", "A", 1.0, 6.8)]), "on no Metal1"),
    ("outside", dict(labels=LABELS + [("Metal1", "A", W + 0.5, 2.0)]), "outside the prBoundary"),
    ("unknown pin", dict(labels=LABELS + [("Metal1", "ZZ", 1.0, 3.0)]), "pin ZZ"),
    ("two names", dict(labels=LABELS + [("Metal1", "Q", 0.38, 2.0)]), "labels A and Q"),
    ("height", dict(h=H + table["template.height_pitch"]), "height"),
    ("width", dict(w=W + site_width / 2), "width"),
    ("no boundary", dict(boundary=False), "no prBoundary"),
])
def test_fails(tmp_path, case, kw, msg):
    g = make_gds(tmp_path / "isq_t.gds", **kw)
    with pytest.raises(lef.LefError, match=msg) as e:
        lef.macro("isq_t", g, table)
    assert str(g) in str(e.value) and "isq_t" in str(e.value)


@pytest.mark.parametrize("cell", ["isq_t", "isq_u"])   # missing file, file without top cell isq_u
def test_missing(tmp_path, cell):
    g = tmp_path / "isq_t.gds"
    if cell == "isq_u":
        make_gds(g)
    with pytest.raises(lef.LefError, match="missing|no top cell") as e:
        lef.macro(cell, g, table)
    assert str(g) in str(e.value) and cell in str(e.value)


@pytest.mark.parametrize("order", [("A", "Q"), ("Q", "A")])
def test_unequal_pins_keep_own_shapes(tmp_path, order):
    shapes = {"A": (0.2, 1.0, 1.7, 3.0), "Q": (0.9, 4.0, 1.1, 4.5)}
    pts = {"A": (1.0, 2.0), "Q": (1.0, 4.2)}
    g = make_gds(tmp_path / "isq_t.gds", sub=[], top=[("Metal1", shapes[n]) for n in order],
                 labels=[("Metal1", n, *pts[n]) for n in order])
    d = parse(lef.macro("isq_t", g, table))
    for n in order:
        assert (region(d["pins"][n]["rects"]["Metal1"]) ^ region([db.DBox(*shapes[n])])).is_empty()
    assert d["obs"] == {}


def test_cli_keeps_good_lef(tmp_path):
    gd, out = tmp_path / "gds", tmp_path / "lef"
    gd.mkdir()
    make_gds(gd / "isq_t.gds")
    assert lef.main(["isq_t"], gds_dir=gd, out_dir=out) == 0
    good = (out / "isq_t.lef").read_text()
    assert "from " in good.splitlines()[0] and "isq_t.gds" in good.splitlines()[0]
    make_gds(gd / "isq_t.gds", h=H + table["template.height_pitch"])
    assert lef.main(["isq_t"], gds_dir=gd, out_dir=out) == 1
    assert lef.main(["isq_none"], gds_dir=gd, out_dir=out) == 1
    assert (out / "isq_t.lef").read_text() == good
    assert sorted(p.name for p in out.iterdir()) == sorted(["isq_t.lef", table["template.site"] + ".lef"])
