"""isq_buf size tests."""
import copy
import math
import re

import klayout.db as db
import pytest

from isophase import draw, rules
from isophase.kit import DR
from isophase.pcells import Canvas, template_rows
from isophase.rules import ROOT

table = rules.load()
RECIPE = draw.recipe("isq_buf")
GRID = table["kit.mfg_grid"]
SCHEMATIC = ROOT / "cells" / "isq_buf_p0.spice"
KEYS = ("wn", "wp", "wd_top", "wd_bot")
# device name prefix in the schematic -> size key of sizes.isq_buf (longest prefix first)
DEVICE_KEY = (("XMPD", "wd_top"), ("XMND", "wd_bot"), ("XMP", "wp"), ("XMN", "wn"))
CAPACITORS = {"XCQ": "Q", "XCQB": "QB"}     # instance -> output, as roles.isq_buf.capacitors lists them
# sizings (wn, wp, wd_top, wd_bot in um) across the sizing study's range of wn 0.5-8, wp 0.3-4,
# wd_top 0.5-16 and wd_bot 0.5-16
SIZINGS = [(4, 0.5, 4, 8), (2, 0.5, 2, 2), (1, 0.3, 1, 1), (8, 1, 8, 16), (3, 1.5, 6, 4),
           (0.5, 4, 16, 0.5), (6, 3, 2, 6), (0.9, 0.75, 2.45, 1.55), (8, 4, 16, 16)]
# corners (q_area in um2, wn, wp and lp in um) of the held-run resize's range of q_area 0 and 3-12,
# wn 1.5-4, wp 0.3-0.5 and lp 0.6-1.5
CAP_SIZINGS = [(0, 1.5, 0.3, 0.6), (0, 4, 0.5, 1.5), (3, 1.5, 0.3, 0.6), (3, 4, 0.5, 1.5),
               (3, 1.5, 0.5, 1.5), (12, 1.5, 0.3, 0.6), (12, 4, 0.5, 1.5), (12, 4, 0.3, 0.6)]


def sized(sz, **more) -> rules.Rules:
    """Rule table with the widths of sizes.isq_buf set to sz, in the order of KEYS, and the other
    keys of sizes.isq_buf in more."""
    t = copy.deepcopy(table.t)
    t["sizes"]["isq_buf"] = dict(table.t["sizes"]["isq_buf"], **dict(zip(KEYS, sz)), **more)   # lengths kept
    return rules.Rules(table.path, t)


def capacitor_mismatches(r: rules.Rules, text: str) -> list[str]:
    """Where the schematic's capacitors differ from sizes.isq_buf.q_area and the recipe's drawing."""
    area = r["sizes.isq_buf"]["q_area"]
    cap = RECIPE.capacitor(r)
    bad, seen = [], set()
    for line in text.splitlines():
        tok = line.split()
        if not tok or not tok[0].upper().startswith("XC"):
            continue
        seen.add(tok[0])
        kv = dict(t.split("=", 1) for t in tok if "=" in t)
        w, l = float(kv["w"].rstrip("u")), float(kv["l"].rstrip("u"))
        if tok[1:4] != [CAPACITORS.get(tok[0]), r["rails.supply.vdd_net"], r["devices.capacitor"]]:
            bad.append(f"{tok[0]}: {' '.join(tok[1:4])}, not {CAPACITORS.get(tok[0])} to the well")
        if abs(w * l - area) > l * GRID / 2 + 1e-9:
            bad.append(f"{tok[0]}: w x l = {w * l:.4f} um2, rule table q_area = {area} um2")
        if cap is None or abs(l - cap["l"]) > 1e-9 or abs(w - cap["w"]) > 1e-9:
            bad.append(f"{tok[0]}: w = {w} um, l = {l} um, recipe {cap and (cap['w'], cap['l'])}")
    want = set(CAPACITORS) if area > 0 else set()
    if seen != want:
        bad.append(f"capacitors {sorted(seen)}, {sorted(want)} for q_area = {area} um2")
    m = re.search(r"q_area ([0-9.]+) um2", text)
    if area > 0 and (not m or float(m.group(1)) != area):
        bad.append("Sizes comment's q_area differs from the rule table")
    return bad


def schematic_mismatches(r: rules.Rules, text: str) -> list[str]:
    """Where the schematic's devices and its Sizes, Lengths and Fingers comments differ from the
    rule table's sizes and the recipe's finger counts."""
    want = r["sizes.isq_buf"]
    fp = RECIPE.finger_plan(r)
    bad, seen = [], set()
    for line in text.splitlines():
        tok = line.split()
        if not tok or not tok[0].upper().startswith("XM"):
            continue
        key = next(k for p, k in DEVICE_KEY if tok[0].upper().startswith(p))
        seen.add(key)
        kv = dict(t.split("=", 1) for t in tok if "=" in t)
        w = float(kv["w"].rstrip("u"))
        ng = int(kv.get("ng", "1"))
        if abs(w - want[key]) > 1e-9:
            bad.append(f"{tok[0]}: w = {w} um, rule table {key} = {want[key]} um")
        if ng != fp[key][0]:
            bad.append(f"{tok[0]}: ng = {ng}, recipe {fp[key][0]}")
        lk = RECIPE.LENGTH[key]
        if abs(float(kv["l"].rstrip("u")) - want[lk]) > 1e-9:
            bad.append(f"{tok[0]}: l = {kv['l']}, rule table {lk} = {want[lk]} um")
    if seen != set(KEYS):
        bad.append(f"devices for {sorted(set(KEYS) - seen)} missing")
    m = re.search(r"wn/wp/wd_top/wd_bot = ([0-9./]+) um", text)
    if not m or [float(x) for x in m.group(1).split("/")] != [want[k] for k in KEYS]:
        bad.append("Sizes comment differs from the rule table")
    m = re.search(r"ln/lp/ld_top/ld_bot = ([0-9./]+) um", text)
    if not m or [float(x) for x in m.group(1).split("/")] != [want[RECIPE.LENGTH[k]] for k in KEYS]:
        bad.append("Lengths comment differs from the rule table")
    for k in KEYS:
        m = re.search(rf"\b{k} (\d+) x ([0-9.]+) um", text)
        if not m or (int(m.group(1)), float(m.group(2))) != fp[k]:
            bad.append(f"Fingers comment of {k} differs from the recipe's {fp[k]}")
    return bad


# Schematic against rule table and recipe

def test_schematic_agrees_with_rule_table_and_recipe():
    assert schematic_mismatches(table, SCHEMATIC.read_text()) == []


def test_schematic_capacitors_agree_with_rule_table_and_recipe():
    print("q_area", table["sizes.isq_buf"]["q_area"], "um2, recipe", RECIPE.capacitor(table))
    assert capacitor_mismatches(table, SCHEMATIC.read_text()) == []


def test_capacitor_roles_follow_q_area():
    want = CAPACITORS if table["sizes.isq_buf"]["q_area"] > 0 else {}
    assert table["roles.isq_buf.capacitors"] == want


def test_p1_schematic_has_the_same_devices():
    p0 = [ln for ln in SCHEMATIC.read_text().splitlines() if ln[:2].upper() in ("XM", "XC")]
    p1 = [ln for ln in (ROOT / "cells" / "isq_buf_p1.spice").read_text().splitlines()
          if ln[:2].upper() in ("XM", "XC")]
    assert p0 and p1 == p0


@pytest.mark.parametrize("key", KEYS)
def test_resize_without_schematic_fails(key):
    """A rule table resized past a row's largest finger, with the schematic left as it is."""
    row = "n" if key in ("wn", "wd_bot") else "p"
    y0, y1 = RECIPE.rows(table)[row]
    sz = [table["sizes.isq_buf"][k] for k in KEYS]
    sz[KEYS.index(key)] = round(2 * (math.floor((y1 - y0) / 2 / GRID + 1e-6) + 1) * GRID, 4)
    bad = schematic_mismatches(sized(sz), SCHEMATIC.read_text())
    assert any(f"rule table {key} =" in b for b in bad), bad


def test_capacitor_resize_without_schematic_fails():
    for area in [a for a in (0.0, 3.0, 12.0) if a != table["sizes.isq_buf"]["q_area"]]:
        bad = capacitor_mismatches(sized((), q_area=area), SCHEMATIC.read_text())
        print(f"q_area {area} um2:", *bad, sep="\n  ")
        assert bad


# Capacitor size

@pytest.mark.parametrize("area", [3.0, 8.0, 12.0, 7.3])
def test_capacitor_fills_the_n_ring_and_keeps_its_area(area):
    r = sized((), q_area=area)
    cap = RECIPE.capacitor(r)
    t = template_rows(r)
    inner = t["n"][1] - t["n"][0] - 2 * r["ring.width"]
    assert inner - 2 * DR["Act.b"] - GRID < cap["l"] <= inner - 2 * DR["Act.b"] + 1e-9
    assert abs(cap["w"] / GRID - round(cap["w"] / GRID)) < 1e-6
    assert abs(cap["w"] * cap["l"] - area) <= cap["l"] * GRID / 2 + 1e-9


def test_no_capacitor_at_q_area_zero():
    assert RECIPE.capacitor(sized((), q_area=0.0)) is None
    assert RECIPE.plan(sized((), q_area=0.0)).cap is None


# Finger counts

@pytest.mark.parametrize("row", ["n", "p"])
def test_row_largest_finger_and_one_past(row):
    y0, y1 = RECIPE.rows(table)[row]
    w_max = round(math.floor((y1 - y0) / GRID + 1e-6) * GRID, 4)
    assert RECIPE.fingers(w_max, y1 - y0, GRID) == (1, pytest.approx(w_max))
    past = round(2 * (math.floor(w_max / 2 / GRID + 1e-6) + 1) * GRID, 4)     # just past, two on-grid halves
    assert w_max < past <= w_max + 2 * GRID
    assert RECIPE.fingers(past, y1 - y0, GRID) == (2, pytest.approx(past / 2))
    assert RECIPE.fingers(round(3 * w_max, 4), y1 - y0, GRID)[0] == 3
    assert RECIPE.fingers(round(3 * w_max + 3 * GRID, 4), y1 - y0, GRID)[0] > 3


def test_rows_hold_the_committed_fingers():
    fp = RECIPE.finger_plan(table)
    rw = RECIPE.rows(table)
    for k, row in (("wn", "n"), ("wd_bot", "n"), ("wp", "p"), ("wd_top", "p")):
        ng, wf = fp[k]
        assert ng * wf == pytest.approx(table["sizes.isq_buf"][k])
        assert wf <= rw[row][1] - rw[row][0] + 1e-9


@pytest.mark.parametrize("w, why", [
    (0.123, "not a positive multiple"),          # off the 5 nm grid
    (0.155, "cannot be split"),                  # one finger under 0.3 um, no multiple of 10 nm
    (2.065, "cannot be split"),                  # 7 x 0.295 um or 59 x 0.035 um only
])
def test_undrawable_width_raises(w, why):
    with pytest.raises(RECIPE.FingerError, match=why):
        RECIPE.fingers(w, 2.0, GRID)


def test_undrawable_size_names_the_key():
    sz = [table["sizes.isq_buf"][k] for k in KEYS]
    sz[KEYS.index("wd_top")] = 9.93                 # 2 x 3 x 331 x 5 nm, no split fits the row
    with pytest.raises(RECIPE.FingerError, match=r"sizes\.isq_buf\.wd_top: .*nearest drawable"):
        RECIPE.width(sized(sz))


# width() against the drawn cells
# The cells are drawn in memory and no file is written.

@pytest.mark.parametrize("sz", SIZINGS, ids=lambda s: "/".join(f"{x:g}" for x in s))
def test_width_is_drawn_width_and_halves_keep_s_qq(sz):
    r = sized(sz)
    W = RECIPE.width(r)
    sites = W / r.site_width
    assert abs(sites - round(sites)) < 1e-9 and W > 0
    for variant in ("p0", "p1"):
        cv = Canvas(f"isq_buf_{variant}", r)
        assert RECIPE.draw(cv, variant) == pytest.approx(W)
        bnd = cv.region("prBoundary").bbox()
        assert bnd.width() * cv.ly.dbu == pytest.approx(W)
        act = cv.region("Activ").merged()
        devs = [p for p in act.each() if p.holes() == 0]
        mid = round(W / 2 / cv.ly.dbu)
        left = db.Region([p for p in devs if p.bbox().right <= mid])
        right = db.Region([p for p in devs if p.bbox().left >= mid])
        assert left.count() + right.count() == len(devs), "Activ across the centre line"
        assert left.separation_check(right, round(r["harden.s_qq"] / cv.ly.dbu)).is_empty()


def test_width_grows_with_size():
    # Compare without capacitors, which set the width of the smaller sizings alone
    none = {"q_area": 0.0}
    assert RECIPE.width(sized((8, 4, 16, 16), **none)) > RECIPE.width(sized((), **none)) > \
        RECIPE.width(sized((1, 0.3, 1, 1), **none))


def test_width_grows_with_the_capacitor():
    widths = [RECIPE.width(sized((), q_area=a)) for a in (0.0, 3.0, 8.0, 12.0)]
    print("widths at q_area 0, 3, 8 and 12 um2:", widths)
    assert widths == sorted(widths) and widths[-1] > widths[0]


# Capacitors in the drawn cells

@pytest.mark.parametrize("case", CAP_SIZINGS, ids=lambda c: "q{:g}-{:g}/{:g}/{:g}".format(*c))
def test_capacitors_sit_on_their_outputs_half(case):
    area, wn, wp, lp = case
    r = sized((wn, wp), q_area=float(area), lp=lp)
    W = RECIPE.width(r)
    for variant in ("p0", "p1"):
        cv = Canvas(f"isq_buf_{variant}", r)
        assert RECIPE.draw(cv, variant) == pytest.approx(W)
        dbu = cv.ly.dbu
        diodes = [p.bbox() for p in cv.region("Recog.diode").merged().each()]
        assert len(diodes) == (2 if area else 0)
        mid = round(W / 2 / dbu)
        assert sum(b.right <= mid for b in diodes) == sum(b.left >= mid for b in diodes)

        # Each capacitor inside the n+ ring, its plate joined in Metal1 to its half's output pin
        ring = template_rows(r)["n"]
        m1 = cv.region("Metal1").merged()
        pins = {s.text.string: s.text.position() for s in cv.top.shapes(cv.li["Metal1.text"]).each()
                if s.is_text()}
        for b in diodes:
            assert ring[0] < b.bottom * dbu and b.top * dbu < ring[1]
            net = m1.interacting(db.Region(b.enlarged(-round(0.2 / dbu))))
            out = "Q" if b.right <= mid else "QB"
            assert net.count() == 1
            assert net.interacting(db.Region(db.Box(pins[out], pins[out]).enlarged(1))).count() == 1, out
