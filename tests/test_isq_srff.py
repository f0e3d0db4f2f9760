"""isq_srff layout tests."""
import copy
import re

import pytest

from isophase import deck, draw, rules
from isophase.pcells import LayoutError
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


def sized(changes: dict) -> rules.Rules:
    """Rule table with sizes.isq_srff changed as given."""
    t = copy.deepcopy(table.t)
    t["sizes"]["isq_srff"] = dict(t["sizes"]["isq_srff"], **changes)
    return rules.Rules(table.path, t)


def schematic(r: rules.Rules, path):
    """cells/isq_srff_p0.spice with the sizes and finger counts that the recipe draws at r."""
    devices = RECIPE.sizes(r)
    pl = RECIPE.plan(r)
    net = r["sizes.isq_srff"]
    lines, changed = [], 0
    for line in (ROOT / "cells" / f"{CELL}.spice").read_text().splitlines():
        name = line.split()[0] if line.strip() else ""
        if name in DEVICE:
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
    assert changed == len(DEVICE) + NETWORK_DEVICES + len(CAPACITORS), f"{changed} devices resized"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("name, changes", [("current", {}), ("earlier", EARLIER)])
def test_draws_clean_in_the_own_deck(tmp_path, name, changes):
    r = sized(changes)
    s = r["sizes.isq_srff"]
    pl = RECIPE.plan(r)
    print(f"{name} sizes: networks {s['net_w']} um, capacitors {s['m_area']} um2, "
          f"output networks {s['out_net_w']} um; {CELL} {pl.W} um wide")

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
    assert "capacitors 2: 1 on M, 1 on MB" in result.info
    print(f"{name} sizes: own deck clean")


# Sizings that the recipe cannot draw clean, with the size that its refusal names
REFUSED = [
    ({"net_w": 2.0}, "networks of 2.0 um"),
    ({"net_w": 0.5}, "networks of 0.5 um"),
    ({"out_net_w": 1.4}, "output networks of 1.4 um"),
    ({"pair_l": 0.43}, "master pair of 0.6/0.43 um"),
    ({"out_pair_l": 0.5}, "output pair of 0.3/0.5 um"),
    ({"m_area": 19.0}, "capacitors of 19.0 um2"),
    ({"m_area": 6.75}, "capacitors of 6.75 um2"),
]


@pytest.mark.parametrize("changes, words", REFUSED, ids=[str(c) for c, _ in REFUSED])
def test_refuses_sizes_it_cannot_draw(changes, words):
    print(f"planning isq_srff at {changes}")
    with pytest.raises(LayoutError, match=re.escape(words)) as e:
        RECIPE.plan(sized(changes))
    print(f"refused: {e.value}")
