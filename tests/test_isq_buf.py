"""isq_buf size tests."""
import copy
import math
import re

import klayout.db as db
import pytest

from isophase import draw, rules
from isophase.pcells import Canvas
from isophase.rules import ROOT

table = rules.load()
RECIPE = draw.recipe("isq_buf")
GRID = table["kit.mfg_grid"]
SCHEMATIC = ROOT / "cells" / "isq_buf_p0.spice"
KEYS = ("wn", "wp", "wd_top", "wd_bot")
# device name prefix in the schematic -> size key of sizes.isq_buf (longest prefix first)
DEVICE_KEY = (("XMPD", "wd_top"), ("XMND", "wd_bot"), ("XMP", "wp"), ("XMN", "wn"))
# sizings (wn, wp, wd_top, wd_bot in um) across the sizing study's range of wn 0.5-8, wp 0.3-4,
# wd_top 0.5-16 and wd_bot 0.5-16
SIZINGS = [(4, 0.5, 4, 8), (2, 0.5, 2, 2), (1, 0.3, 1, 1), (8, 1, 8, 16), (3, 1.5, 6, 4),
           (0.5, 4, 16, 0.5), (6, 3, 2, 6), (0.9, 0.75, 2.45, 1.55), (8, 4, 16, 16)]


def sized(sz) -> rules.Rules:
    """Rule table with the widths of sizes.isq_buf set to sz, in the order of KEYS."""
    t = copy.deepcopy(table.t)
    t["sizes"]["isq_buf"] = dict(table.t["sizes"]["isq_buf"], **dict(zip(KEYS, sz)))   # lengths kept
    return rules.Rules(table.path, t)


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


def test_p1_schematic_has_the_same_devices():
    p0 = [ln for ln in SCHEMATIC.read_text().splitlines() if ln[:2].upper() == "XM"]
    p1 = [ln for ln in (ROOT / "cells" / "isq_buf_p1.spice").read_text().splitlines()
          if ln[:2].upper() == "XM"]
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
    assert RECIPE.width(sized((8, 4, 16, 16))) > RECIPE.width(table) > RECIPE.width(sized((1, 0.3, 1, 1)))
