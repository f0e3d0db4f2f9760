"""Own rule deck tests."""
from __future__ import annotations

import concurrent.futures as cf
import copy
import os
import re
import sys
from pathlib import Path

import pytest

from isophase import deck
from isophase.rules import ROOT, Rules, load

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import deck_cases as dc  # noqa: E402



def with_roles(latch=None, capacitors=None, base="mini"):
    """The rule table with device roles for the drawn cases' cell base."""
    table = load()
    t = copy.deepcopy(table.t)
    t.setdefault("roles", {})[base] = {"latch": latch or {}, "capacitors": capacitors or {}}
    return Rules(table.path, t)


rules = with_roles()
separation = rules["harden.s_qq"]
contact_gap = rules["ring.contact_gap_max"]
contacts_min = rules["ring.contacts_min"]
keepout = rules["rails.clock.keepout"]
grid = rules["kit.mfg_grid"]          # 5 nm, the step past each limit

WIDE = dc.EXTRA_SITES
BOTH_CAPACITORS = {"XCC": "C", "XCD": "D"}

# case name -> (drawn case, cell kind[, roles of the rule table as with_roles() arguments])
CASES = {
    "clean_p1": (dc.Mini(), "logic"),
    "clean_p0": (dc.Mini(name="mini_p0", variant="p0"), "logic"),
    "sqq_at": (dc.Mini(gap_n=separation), "logic"),
    "sqq_past": (dc.Mini(gap_n=separation - grid), "logic"),
    "sqq_unlabelled_past": (dc.Mini(gap_n=separation - grid, labels=False), "logic"),
    "sqq_nearer_n": (dc.Mini(join=True, gap_n=separation - 0.10, gap_p=separation - 0.05), "logic"),
    "sqq_nearer_p": (dc.Mini(join=True, gap_n=separation - 0.05, gap_p=separation - 0.10), "logic"),
    "gap_at": (dc.Mini(p_gaps=[(1.0, contact_gap)]), "logic"),
    "gap_past": (dc.Mini(p_gaps=[(1.0, contact_gap + grid)]), "logic"),
    "gap_two_a": (dc.Mini(p_gaps=[(0.5, contact_gap + 0.05), (3.0, contact_gap + 0.10)]), "logic"),
    "gap_two_b": (dc.Mini(p_gaps=[(0.5, contact_gap + 0.10), (3.0, contact_gap + 0.05)]), "logic"),
    "count_at": (dc.Mini(p_contacts=[1.0 + 0.5 * i for i in range(contacts_min)]), "logic"),
    "count_past": (dc.Mini(p_contacts=[1.0 + 0.5 * i for i in range(contacts_min - 1)]), "logic"),
    "p_ring_cut": (dc.Mini(p_cut=grid), "logic"),
    "n_ring_cut": (dc.Mini(n_cut=grid), "logic"),
    "labels_swapped": (dc.Mini(swap_labels=True), "logic"),
    "source_on_vss": (dc.Mini(x_source="VSS"), "logic"),
    "source_on_vss_interface": (dc.Mini(x_source="VSS"), "interface"),
    "taller": (dc.Mini(height_extra=grid), "logic"),
    "wider": (dc.Mini(width_extra=grid), "logic"),
    "vdd_rail_narrow": (dc.Mini(vdd_rail_narrow=grid), "logic"),
    "clock_rail_narrow": (dc.Mini(clock_rail_narrow=grid), "logic"),
    "unmatched_pair": (dc.Mini(sch_extra=["XMNY Y Y PHIB VSS {nmos} w=1u l=0.13u ng=1",
                                          "XMNYB YB YB PHIB VSS {nmos} w=1u l=0.13u ng=1"]), "logic"),
    "m2_at_keepout": (dc.Mini(m2_below_a=keepout), "logic"),
    "m2_past_keepout": (dc.Mini(m2_below_a=keepout - grid), "logic"),
    "output_stage": (dc.Mini(stage="output"), "logic"),
    "output_stage_written_as_master": (dc.Mini(stage="output", sch_stage="master"), "logic"),
    "latch_right_rail": (dc.Mini(sites=WIDE, latch="PHI"), "logic", {"latch": {"XML": "PHI"}}),
    "latch_right_rail_p0": (dc.Mini(name="mini_p0", variant="p0", sites=WIDE, latch="PHI"), "logic",
                            {"latch": {"XML": "PHI"}}),
    "latch_wrong_rail": (dc.Mini(sites=WIDE, latch="PHIB"), "logic", {"latch": {"XML": "PHI"}}),
    "latch_on_vdd": (dc.Mini(sites=WIDE, latch="VDD"), "logic", {"latch": {"XML": "PHI"}}),
    "latch_unlisted": (dc.Mini(sites=WIDE, latch="PHI"), "logic"),
    "capacitors_clean": (dc.Mini(sites=WIDE, capacitors=2), "logic", {"capacitors": BOTH_CAPACITORS}),
    "capacitors_joined": (dc.Mini(sites=WIDE, capacitors=2, capacitors_joined=True), "logic",
                          {"capacitors": BOTH_CAPACITORS}),
    "capacitor_unlisted": (dc.Mini(sites=WIDE, capacitors=2), "logic", {"capacitors": {"XCC": "C"}}),
    "capacitor_well_apart": (dc.Mini(sites=WIDE, capacitors=1, capacitor_apart=True), "logic",
                             {"capacitors": {"XCC": "C"}}),
}


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    """Deck results of every case, one KLayout a case on each core this process may use."""
    base = tmp_path_factory.mktemp("deck")

    def one(name):
        m, k, *roles = CASES[name]
        table = with_roles(**roles[0]) if roles else rules
        out = base / name
        out.mkdir()
        gds, sp = dc.draw(m, table, out)
        result = deck.run(m.name, table, gds, sp, k=k)
        print(f"deck case {name}: {len(result.violations)} violations")
        return name, result

    workers = max(1, len(os.sched_getaffinity(0)))
    with cf.ThreadPoolExecutor(workers) as ex:
        return dict(ex.map(one, CASES))


def rules_of(res):
    return sorted({v.rule for v in res.violations})


def of(res, rule):
    return [v for v in res.violations if v.rule == rule]


@pytest.mark.parametrize("name", ["clean_p1", "clean_p0", "sqq_at", "gap_at", "m2_at_keepout",
                                  "output_stage", "latch_right_rail", "latch_right_rail_p0",
                                  "capacitors_clean"])
def test_cases_at_the_limit_are_clean(results, name):
    assert results[name].violations == [], [str(v) for v in results[name].violations]


def test_separation_past_the_limit(results):
    v = of(results["sqq_past"], "harden.s_qq")
    assert len(v) == 1 and "pair X/XB" in v[0].message
    assert f"{separation - grid:.3f} um apart" in v[0].message
    assert rules_of(results["sqq_past"]) == ["harden.s_qq"]


def test_separation_finds_unlabelled_pairs_through_the_netlist(results):
    v = of(results["sqq_unlabelled_past"], "harden.s_qq")
    assert len(v) == 1 and f"{separation - grid:.3f} um apart" in v[0].message


@pytest.mark.parametrize("name,row_y", [("sqq_nearer_n", dc.Y_NMOS + dc.FINGER_WIDTH / 2),
                                        ("sqq_nearer_p", dc.Y_PMOS + dc.FINGER_WIDTH / 2)])
def test_separation_reports_the_nearer_of_two_distances(results, name, row_y):
    v = of(results[name], "harden.s_qq")
    assert len(v) == 1
    assert f"{separation - 0.10:.3f} um apart" in v[0].message
    assert v[0].y == pytest.approx(row_y, abs=0.01)


def test_contact_gap_past_the_limit(results):
    v = of(results["gap_past"], "ring.contact_gap_max")
    assert len(v) == 1 and f"{contact_gap + grid:.3f} um between" in v[0].message
    assert "p+ ring" in v[0].message


@pytest.mark.parametrize("name", ["gap_two_a", "gap_two_b"])
def test_contact_gap_reports_the_larger_of_two(results, name):
    v = of(results[name], "ring.contact_gap_max")
    assert len(v) == 1 and f"{contact_gap + 0.10:.3f} um between" in v[0].message


def test_contact_count(results):
    assert of(results["count_at"], "ring.contacts_min") == []
    v = of(results["count_past"], "ring.contacts_min")
    assert len(v) == 1 and f"holds {contacts_min - 1} contacts" in v[0].message


def test_ring_without_contacts_is_not_tied(results):
    assert any("not tied to" in v.message for v in of(results["count_past"], "ring.closed"))


def test_opened_p_ring_leaves_every_nmos_outside(results):
    v = of(results["p_ring_cut"], "ring.closed")
    assert len(v) == 2 and all("sg13_lv_nmos" in x.message and "p+ ring" in x.message for x in v)


def test_opened_n_ring_leaves_the_charging_diodes_outside(results):
    v = of(results["n_ring_cut"], "ring.closed")
    assert len(v) == 2 and all("sg13_lv_pmos diode" in x.message and "n+ ring" in x.message for x in v)


def test_rail_labels_of_the_other_variant(results):
    v = of(results["labels_swapped"], "variants")
    msgs = " | ".join(x.message for x in v)
    assert "rail A of a p1 cell carries PHI, not PHIB" in msgs
    assert "rail B of a p1 cell carries PHIB, not PHI" in msgs
    assert of(results["labels_swapped"], "match")


def test_diodes_sit_on_the_rails_that_the_schematic_names(results):
    v = of(results["output_stage_written_as_master"], "variants")
    msgs = [x.message for x in v]
    print(*msgs, sep="\n")
    assert len(v) == 4
    assert sum("sg13_lv_nmos diode" in m and "not rail A (PHIB in a p1 cell)" in m for m in msgs) == 2
    assert sum("sg13_lv_pmos diode" in m and "not rail B (PHI in a p1 cell)" in m for m in msgs) == 2


def test_latch_gate_on_the_other_rail(results):
    v = of(results["latch_wrong_rail"], "roles.latch")
    assert len(v) == 1
    assert "latch device XML" in v[0].message
    assert "gate on rail A (PHIB in p1), not rail B (PHI in a p1 cell)" in v[0].message


def test_latch_gate_on_vdd(results):
    v = of(results["latch_on_vdd"], "roles.latch")
    assert len(v) == 1 and "gate on VDD, not rail B (PHI in a p1 cell)" in v[0].message


def test_power_clock_on_a_gate_that_no_role_lists(results):
    v = of(results["latch_unlisted"], "roles.latch")
    assert len(v) == 1 and "tied to no latch device that roles.mini.latch lists" in v[0].message
    assert rules_of(results["latch_unlisted"]) == ["roles.latch"]


def test_capacitor_joining_its_node_to_a_second_net(results):
    v = of(results["capacitors_joined"], "roles.capacitors")
    assert len(v) == 1 and "XCC joins C to D" in v[0].message


def test_capacitor_that_no_role_lists(results):
    v = of(results["capacitor_unlisted"], "roles.capacitors")
    msgs = " | ".join(x.message for x in v)
    assert "dpantenna XCD of the schematic is in no role of roles.mini.capacitors" in msgs
    assert "on D is no capacitor of roles.mini.capacitors" in msgs
    assert rules_of(results["capacitor_unlisted"]) == ["roles.capacitors"]


def test_capacitor_in_a_well_not_tied_to_vdd(results):
    v = of(results["capacitor_well_apart"], "roles.capacitors")
    assert len(v) == 1 and "cathode is an NWell not tied to VDD" in v[0].message


def test_supply_use_in_logic_cells_only(results):
    v = of(results["source_on_vss"], "cells.supply_use")
    assert len(v) == 1 and "S on" in v[0].message and "VSS" in v[0].message
    assert of(results["source_on_vss_interface"], "cells.supply_use") == []


@pytest.mark.parametrize("name,rule", [("taller", "template.boundary"), ("wider", "template.boundary"),
                                       ("vdd_rail_narrow", "rails.supply"),
                                       ("clock_rail_narrow", "rails.clock"),
                                       ("m2_past_keepout", "rails.clock.keepout")])
def test_template_past_the_limit(results, name, rule):
    assert of(results[name], rule), rules_of(results[name])


def test_a_pair_the_layout_lacks_fails(results):
    v = of(results["unmatched_pair"], "match")
    assert any("does not match" in x.message for x in v)
    assert [x for x in v if "pair Y/YB" in x.message]


def test_keepout_reports_the_distance(results):
    v = of(results["m2_past_keepout"], "rails.clock.keepout")
    assert f"{keepout - grid:.3f} um from a power-clock rail" in v[0].message


# Inputs that cannot be judged

def test_missing_layout_fails(tmp_path):
    with pytest.raises(deck.DeckError, match="layout .* missing"):
        deck.run("isq_buf_p0", rules, tmp_path / "none.gds", ROOT / "cells" / "isq_buf_p0.spice")


def test_missing_schematic_fails(tmp_path):
    gds, _ = dc.draw(dc.Mini(), rules, tmp_path)
    with pytest.raises(deck.DeckError, match="schematic .* missing"):
        deck.run("mini_p1", rules, gds, tmp_path / "none.spice", k="logic")


def test_garbled_rule_table_fails(tmp_path):
    bad = tmp_path / "isophase.toml"
    bad.write_text((ROOT / "rules" / "isophase.toml").read_text().replace("[harden]", "[harden"))
    assert deck.main(["--rules", str(bad), "isq_buf_p0"]) == 1


def test_logic_cell_without_roles_fails(tmp_path):
    table = load()
    with pytest.raises(deck.DeckError, match="no roles.mini in the rule table"):
        deck.rd_vars("mini_p1", table, tmp_path / "a.gds", tmp_path / "a.spice", tmp_path / "r.tsv", k="logic")


def test_cell_in_no_list_fails():
    with pytest.raises(deck.DeckError, match="in no cell list"):
        deck.kind("nokit_cell_p0", rules)


def test_crashing_deck_fails(tmp_path):
    gds, sp = dc.draw(dc.Mini(), rules, tmp_path)
    broken = tmp_path / "broken.lydrc"
    text = deck.DECK.read_text()
    broken.write_text(text.replace("nl = netlist", "raise 'deliberate test bug: the deck stops here'"))
    with pytest.raises(deck.DeckError):
        deck.run("mini_p1", rules, gds, sp, deck=broken, k="logic")


def test_garbled_schematic_fails(tmp_path):
    gds, sp = dc.draw(dc.Mini(), rules, tmp_path)
    sp.write_text(sp.read_text().replace("w=1u", "w=1q", 1))
    with pytest.raises(deck.DeckError):
        deck.run("mini_p1", rules, gds, sp, k="logic")


@pytest.mark.parametrize("text,why", [
    ("info\tx\n", "no closing line"),
    ("info\tx\nend\t1\n", "closes with 1"),
    ("harden.s_qq\t1.0\t2.0\tm\nend\t0\n", "closes with 0"),
    ("harden.s_qq\t1.0\tnan?\tm\nend\t1\n", "unreadable"),
    ("nokit.rule\t1.0\t2.0\tm\nend\t1\n", "unreadable"),
    ("end\t0\ninfo\tlate\n", "after its closing line"),
    ("", "no closing line"),
])
def test_report_reader_refuses(text, why):
    with pytest.raises(deck.DeckError, match=why):
        deck.parse(text, "c")


def test_report_reader_reads():
    res = deck.parse("info\tm\nharden.s_qq\t1.000\t2.500\tpair X/XB\nend\t1\n", "c")
    assert res.info == ["m"] and len(res.violations) == 1
    v = res.violations[0]
    assert (v.rule, v.x, v.y) == ("harden.s_qq", 1.0, 2.5)
    assert str(v) == "deck: c harden.s_qq at (1.000, 2.500) um: pair X/XB"


def test_every_deck_number_comes_from_the_rule_table(tmp_path):
    v = deck.rd_vars("isq_buf_p1", rules, Path("a.gds"), Path("a.spice"), Path("r.tsv"))
    assert v["s_qq"] == separation and v["contact_gap_max"] == contact_gap
    assert v["contacts_min"] == contacts_min
    assert v["keepout"] == keepout and v["height"] == rules.height and v["y_a"] == rules.y_a
    assert (v["rail_a_pin"], v["rail_b_pin"]) == ("PHIB", "PHI")        # p1 (variants.p1)
    v = deck.rd_vars("isq_srff_p0", rules, Path("a.gds"), Path("a.spice"), Path("r.tsv"))
    assert v["roles"] == "roles.isq_srff" and v["latch"] == "none"
    assert v["capacitors"] == ",".join(f"{c}:{n}" for c, n in rules["roles.isq_srff.capacitors"].items())
    assert v["capacitor"] == rules["devices.capacitor"]


def test_deck_reads_exactly_the_variables_it_is_passed():
    text = deck.DECK.read_text()
    listed = re.search(r"%w\(([^)]*)\)\.each do \|k\|", text).group(1).split()
    passed = deck.rd_vars("isq_srff_p0", rules, Path("a.gds"), Path("a.spice"), Path("r.tsv"))
    print("deck variables:", " ".join(listed))
    assert sorted(listed) == sorted(passed)
