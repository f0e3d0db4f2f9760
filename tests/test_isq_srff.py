"""isq_srff layout tests."""
import copy
import re
import shutil
import subprocess
from collections import defaultdict

import pytest

from isophase import deck, draw, rules
from isophase.pcells import Canvas, LayoutError, template_rows
from isophase.rules import ROOT

table = rules.load()
RECIPE = draw.recipe("isq_srff")
CELL = "isq_srff_p0"

# Sizes of sizes.isq_srff that the recipe was first drawn at
EARLIER = {"net_w": 0.7, "pair_w": 0.45, "pair_l": 0.6, "top_w": 2.0, "top_l": 0.18, "m_area": 54.0,
           "out_net_w": 0.7, "out_pair_w": 0.55, "out_pair_l": 1.2}

# Schematic instance -> device key of the recipe's sizes(); the networks' devices take net_w and net_l
DEVICE = {"XMPDM": "MPD", "XMPDMB": "MPD", "XMPM": "MP", "XMPMB": "MP", "XMNDM": "MND", "XMNDMB": "MND",
          "XMPDQ": "QPD", "XMPDQB": "QPD", "XMPQ": "QP", "XMPQB": "QP", "XMNQ": "QN", "XMNQB": "QN",
          "XMNDQ": "QND", "XMNDQB": "QND"}
NETWORK = re.compile(r"XMN[AB]\d+$")
NETWORK_DEVICES = 8
CAPACITORS = ("XCM", "XCMB")
OUTPUT_CAPACITORS = {"XCQ": "Q", "XCQB": "QB"}     # instance -> output, as in roles.isq_srff.capacitors
SCHEMATIC = ROOT / "cells" / f"{CELL}.spice"
GRID = table["kit.mfg_grid"]


def sized(changes: dict) -> rules.Rules:
    """Rule table with sizes.isq_srff changed as given; without output capacitors, roles.isq_srff
    no longer lists them."""
    t = copy.deepcopy(table.t)
    t["sizes"]["isq_srff"] = dict(t["sizes"]["isq_srff"], **changes)
    if t["sizes"]["isq_srff"]["out_q_area"] == 0:
        caps = t["roles"]["isq_srff"]["capacitors"]
        t["roles"]["isq_srff"]["capacitors"] = {k: v for k, v in caps.items() if k not in OUTPUT_CAPACITORS}
    return rules.Rules(table.path, t)


def schematic(r: rules.Rules, path):
    """cells/isq_srff_p0.spice with the sizes and finger counts that the recipe draws at r."""
    devices = RECIPE.sizes(r)
    pl = RECIPE.plan(r)
    net = r["sizes.isq_srff"]
    outputs = len(OUTPUT_CAPACITORS) if net["out_q_area"] > 0 else 0
    lines, changed = [], 0
    for line in SCHEMATIC.read_text().splitlines():
        name = line.split()[0] if line.strip() else ""
        if name in OUTPUT_CAPACITORS and not outputs:
            continue
        if name in OUTPUT_CAPACITORS:
            values = {"w": pl.levels["w_q"], "l": pl.levels["l_cap"]}
        elif name in DEVICE:
            _, w, l = devices[DEVICE[name]]
            values = {"w": w, "l": l, "ng": pl.fingers[DEVICE[name]][0]}
        elif NETWORK.match(name):
            values = {"w": net["net_w"], "l": net["net_l"], "ng": 1}
        elif name in CAPACITORS:
            values = {"w": pl.levels["w_cap"], "l": pl.levels["l_cap"]}
        else:
            lines.append(line)
            continue
        for key, v in values.items():
            unit = "" if key == "ng" else "u"
            line = re.sub(rf"\b{key}=\S+", f"{key}={v:g}{unit}", line)
        lines.append(line)
        changed += 1
    assert changed == len(DEVICE) + NETWORK_DEVICES + len(CAPACITORS) + outputs, f"{changed} devices resized"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("name, changes", [("current", {}), ("earlier", EARLIER),
                                           ("no output capacitors", {"out_q_area": 0.0})])
def test_draws_clean_in_the_own_deck(tmp_path, name, changes):
    r = sized(changes)
    s = r["sizes.isq_srff"]
    pl = RECIPE.plan(r)
    print(f"{name} sizes: networks {s['net_w']} um, capacitors {s['m_area']} um2, output networks "
          f"{s['out_net_w']} um, output capacitors {s['out_q_area']} um2; {CELL} {pl.W} um wide")

    # Layout and schematic at these sizes
    gds = draw.draw(CELL, out_dir=tmp_path, rules=r)
    sch = schematic(r, tmp_path / f"{CELL}.spice")
    print(f"drew {gds.name}, wrote its schematic at the same sizes")

    # Own deck
    result = deck.run(CELL, r, gds, sch)
    for v in result.violations:
        print(v)
    assert not result.violations, f"{name} sizes: {len(result.violations)} violations"
    assert "netlist match yes" in result.info
    caps = "capacitors 2: 1 on M, 1 on MB"
    if s["out_q_area"] > 0:
        caps = "capacitors 4: 1 on M, 1 on MB, 1 on Q, 1 on QB"
    assert caps in result.info
    print(f"{name} sizes: own deck clean")


# Capacitors of the schematic

def capacitor_mismatches(r: rules.Rules, text: str) -> list[str]:
    """Where the schematic's capacitors differ from m_area and out_q_area of sizes.isq_srff and from
    the recipe's drawing."""
    s, lv = r["sizes.isq_srff"], RECIPE.levels(r)
    want = {"XCM": ("M", s["m_area"], lv["w_cap"]), "XCMB": ("MB", s["m_area"], lv["w_cap"])}
    if s["out_q_area"] > 0:
        want.update({name: (node, s["out_q_area"], lv["w_q"]) for name, node in OUTPUT_CAPACITORS.items()})
    bad, seen = [], set()
    for line in text.splitlines():
        tok = line.split()
        if not tok or not tok[0].upper().startswith("XC"):
            continue
        seen.add(tok[0])
        if tok[0] not in want:
            continue
        node, area, w_drawn = want[tok[0]]
        kv = dict(t.split("=", 1) for t in tok if "=" in t)
        w, l = float(kv["w"].rstrip("u")), float(kv["l"].rstrip("u"))
        if tok[1:4] != [node, r["rails.supply.vdd_net"], r["devices.capacitor"]]:
            bad.append(f"{tok[0]}: {' '.join(tok[1:4])}, not {node} to the well")
        if abs(w * l - area) > l * GRID / 2 + 1e-9:
            bad.append(f"{tok[0]}: w x l = {w * l:.4f} um2, rule table {area} um2")
        if abs(l - lv["l_cap"]) > 1e-9 or abs(w - w_drawn) > 1e-9:
            bad.append(f"{tok[0]}: w = {w} um, l = {l} um, recipe {w_drawn:g} um, {lv['l_cap']:g} um")
    if seen != set(want):
        bad.append(f"capacitors {sorted(seen)}, {sorted(want)} for out_q_area = {s['out_q_area']} um2")
    m = re.search(r"out_q_area ([0-9.]+) um2", text)
    if s["out_q_area"] > 0 and (not m or float(m.group(1)) != s["out_q_area"]):
        bad.append("the output capacitors' comment gives another out_q_area than the rule table")
    return bad


def test_schematic_capacitors_agree_with_rule_table_and_recipe():
    s, lv = table["sizes.isq_srff"], RECIPE.levels(table)
    print(f"m_area {s['m_area']} um2, out_q_area {s['out_q_area']} um2; recipe w {lv['w_cap']:g} and "
          f"{lv['w_q']:g} um at l {lv['l_cap']:g} um")
    assert capacitor_mismatches(table, SCHEMATIC.read_text()) == []


def test_capacitor_resize_without_schematic_fails():
    for area in [a for a in (0.0, 2.0, 6.0) if a != table["sizes.isq_srff"]["out_q_area"]]:
        bad = capacitor_mismatches(sized({"out_q_area": area}), SCHEMATIC.read_text())
        print(f"out_q_area {area} um2:", *bad, sep="\n  ")
        assert bad


def test_capacitor_roles_follow_out_q_area():
    want = {"XCM": "M", "XCMB": "MB"}
    if table["sizes.isq_srff"]["out_q_area"] > 0:
        want.update(OUTPUT_CAPACITORS)
    print("roles.isq_srff.capacitors:", table["roles.isq_srff.capacitors"])
    assert table["roles.isq_srff.capacitors"] == want


def test_output_capacitors_grow_the_cell_by_whole_sites():
    widths = {area: RECIPE.width(sized({"out_q_area": area})) for area in (0.0, 3.0, 6.0)}
    print("widths at out_q_area 0, 3 and 6 um2:", widths)
    assert widths[0.0] < widths[3.0] <= widths[6.0]
    for w in widths.values():
        assert abs(w / table.site_width - round(w / table.site_width)) < 1e-6


def test_p1_schematic_has_the_same_devices():
    p0 = [ln for ln in SCHEMATIC.read_text().splitlines() if ln[:2].upper() in ("XM", "XC")]
    p1 = [ln for ln in (ROOT / "cells" / "isq_srff_p1.spice").read_text().splitlines()
          if ln[:2].upper() in ("XM", "XC")]
    assert p0 and p1 == p0


@pytest.mark.parametrize("variant", ["p0", "p1"])
def test_output_capacitors_sit_on_their_outputs_half(variant):
    lv = RECIPE.levels(table)
    cv = Canvas(f"isq_srff_{variant}", table)
    W = RECIPE.draw(cv, variant)
    dbu = cv.ly.dbu
    mid = round(W / 2 / dbu)

    # The output capacitors by their area, each inside the n+ ring
    want = round(lv["w_q"] * lv["l_cap"] / dbu ** 2)
    diodes = (cv.region("Activ") & cv.region("Recog.diode")).merged()
    caps = [p.bbox() for p in diodes.each() if abs(p.area() - want) < 10]
    ring = template_rows(table)["n"]
    print(f"{variant}: output capacitors at", [str(b.to_dtype(dbu)) for b in caps])
    assert len(caps) == 2
    assert all(ring[0] < b.bottom * dbu and b.top * dbu < ring[1] for b in caps)

    # One on each half, the half of its output's pin
    pins = {s.text.string: s.text.position() for s in cv.top.shapes(cv.li["Metal1.text"]).each() if s.is_text()}
    for out in OUTPUT_CAPACITORS.values():
        left = pins[out].x < mid
        assert sum((b.right <= mid) == left and (b.left >= mid) != left for b in caps) == 1, out


# Sizings that the recipe cannot draw clean, with the size that its refusal names
PAIR_W, OUT_PAIR_W = table["sizes.isq_srff"]["pair_w"], table["sizes.isq_srff"]["out_pair_w"]
REFUSED = [
    ({"net_w": 2.0}, "networks of 2.0 um"),
    ({"net_w": 1.5}, "networks of 1.5 um"),
    ({"net_w": 0.5}, "networks of 0.5 um"),
    ({"out_net_w": 2.5}, "QN: 2.5 um takes 2 fingers"),
    ({"pair_l": 0.3}, f"master pair of {PAIR_W}/0.3 um"),
    ({"out_pair_l": 0.13}, f"output pair of {OUT_PAIR_W}/0.13 um"),
    ({"m_area": 13.5}, "capacitors of 13.5 um2"),
    ({"m_area": 6.75}, "capacitors of 6.75 um2"),
    ({"out_q_area": 0.2}, "output capacitors of 0.2 um2"),
]


@pytest.mark.parametrize("changes, words", REFUSED, ids=[str(c) for c, _ in REFUSED])
def test_refuses_sizes_it_cannot_draw(changes, words):
    print(f"planning isq_srff at {changes}")
    with pytest.raises(LayoutError, match=re.escape(words)) as e:
        RECIPE.plan(sized(changes))
    print(f"refused: {e.value}")


# Extracted coupling of the master nodes
# M and MB hold their state on about 20 fF while the output stage switches Q and QB, so that every fF
# from M to QB or from MB to Q costs tens of mV of the form bench's margin. The output bound is about
# a tenth of what M's and QB's wires coupled side by side, and the rail bounds keep the clock rails'
# pull on M and MB small and alike.
NODE_OUTPUT_MAX_FF = 0.3            # M to QB, MB to Q
NODE_RAIL_MAX_FF = 0.6              # M or MB to PHI or PHIB
NODE_RAIL_SPREAD_MAX_FF = 0.1       # M against MB, to one power-clock rail
PROJECT_FOLDERS = ("signoff", "verilog", "benches", "cells")


def couplings(netlist: str) -> dict:
    """Coupling capacitance (fF) of each pair of nets, lower-case names, in an extracted netlist."""
    c = defaultdict(float)
    for line in netlist.splitlines():
        f = line.split()
        if len(f) >= 4 and f[0].startswith("C"):
            c[frozenset((f[1].lower(), f[2].lower()))] += float(f[3]) * 1e15
    return c


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """isq_srff_p0/p1 drawn and extracted by signoff in a scratch copy of the project."""
    work = tmp_path_factory.mktemp("project")
    for sub in PROJECT_FOLDERS:
        shutil.copytree(ROOT / sub, work / sub)
    cells = ("isq_srff_p0", "isq_srff_p1")
    for cell in cells:
        draw.draw(cell, out_dir=work / "build" / "gds")
    print(f"drew {', '.join(cells)} in {work.name}, extracting with signoff")
    p = subprocess.run(["signoff", "extract", "signoff/isophase.toml", *cells], cwd=work, capture_output=True,
                       text=True, timeout=600)
    assert p.returncode == 0, f"signoff extract: exit {p.returncode}: {(p.stdout + p.stderr)[-400:]}"
    return {cell: couplings((work / "build" / "extracted" / f"{cell}.spice").read_text()) for cell in cells}


@pytest.mark.parametrize("cell", ["isq_srff_p0", "isq_srff_p1"])
def test_nodes_keep_off_the_other_outputs(extracted, cell):
    c = extracted[cell]
    for node, out in (("m", "qb"), ("mb", "q")):
        value = c[frozenset((node, out))]
        print(f"{cell}: {node.upper()} to {out.upper()} = {value:.3f} fF")
        assert value < NODE_OUTPUT_MAX_FF, f"{cell}: {node.upper()} to {out.upper()} {value:.3f} fF"


@pytest.mark.parametrize("cell", ["isq_srff_p0", "isq_srff_p1"])
def test_nodes_see_the_clock_rails_alike(extracted, cell):
    c = extracted[cell]
    for rail in ("phi", "phib"):
        m, mb = c[frozenset(("m", rail))], c[frozenset(("mb", rail))]
        print(f"{cell}: M to {rail.upper()} = {m:.3f} fF, MB to {rail.upper()} = {mb:.3f} fF")
        assert max(m, mb) < NODE_RAIL_MAX_FF, f"{cell}: {rail.upper()} {m:.3f} and {mb:.3f} fF"
        assert abs(m - mb) < NODE_RAIL_SPREAD_MAX_FF, f"{cell}: {rail.upper()} {m:.3f} against {mb:.3f} fF"
