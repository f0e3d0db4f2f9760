"""Rule-table loader tests."""
import json
import math
import tomllib

import pytest

from isophase import rules
from isophase.rules import RuleError

# Each check runs on a modified copy of the committed table
BASE = tomllib.loads(rules.DEFAULT.read_text(encoding="utf-8"))
DROP = object()                                                     # marker: delete the key
RANGED = [(k, s) for k, s in rules.SCHEMA.items() if len(s) == 3]   # (type, low, high)


def _value(v) -> str:
    """TOML text of one value."""
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, (int, float)):
        return repr(v)   # repr of a float is a TOML float ('nan', 'inf' included)
    if isinstance(v, str):
        return json.dumps(v)
    if isinstance(v, list):
        return "[" + ", ".join(_value(x) for x in v) + "]"
    raise TypeError(v)


def _dump(t: dict, prefix=()) -> list[str]:
    """TOML lines of a table, plain keys before subtables."""
    out = [f"{json.dumps(k)} = {_value(v)}" for k, v in t.items() if not isinstance(v, dict)]
    for k, v in t.items():
        if isinstance(v, dict):
            out.append("[" + ".".join(json.dumps(x) for x in prefix + (k,)) + "]")
            out += _dump(v, prefix + (k,))
    return out


def table(tmp_path, changes=None):
    """Copy of the table with {dotted key: value or DROP} applied; returns its path."""
    t = json.loads(json.dumps(BASE))   # deep copy; the table holds only JSON types
    for key, v in (changes or {}).items():
        *parents, last = key.split(".")
        node = t
        for p in parents:
            node = node[p]
        if v is DROP:
            del node[last]
        else:
            node[last] = v
    p = tmp_path / "isophase.toml"
    p.write_text("\n".join(_dump(t)) + "\n", encoding="utf-8")
    return p


def fails(path, *words):
    with pytest.raises(RuleError) as e:
        rules.load(path)
    msg = str(e.value)
    assert str(path) in msg, msg
    for w in words:
        assert w in msg, msg
    return msg


def test_table_and_copy_load(tmp_path):
    assert rules.load().path == rules.DEFAULT

    # Control: the writer alone changes nothing
    r = rules.load(table(tmp_path))
    assert r.t == BASE


def _past(spec, side):
    """The nearest value of the key's type past its low or high bound."""
    typ, lo, hi = spec
    b = lo if side == "lo" else hi
    if typ is int:
        return b - 1 if side == "lo" else b + 1
    return math.nextafter(float(b), -math.inf if side == "lo" else math.inf)


CASES = [(k, s, side) for k, s in RANGED for side in ("lo", "hi")]
IDS = [f"{k}-{side}" for k, _, side in CASES]


@pytest.mark.parametrize("key,spec,side", CASES, ids=IDS)
def test_past_limit_fails(tmp_path, key, spec, side):
    fails(table(tmp_path, {key: _past(spec, side)}), f"key {key}", "outside")


FLOATS = [k for k, s in RANGED if s[0] is not int]   # TOML has no integer NaN


@pytest.mark.parametrize("key", FLOATS)
def test_nan_fails(tmp_path, key):
    fails(table(tmp_path, {key: math.nan}), f"key {key}", "outside")


@pytest.mark.parametrize("key,spec,side", CASES, ids=IDS)
def test_at_limit_passes_range(tmp_path, key, spec, side):
    """Bounds are inclusive: the limit itself loads, or fails only on another check of the table."""
    v = spec[1] if side == "lo" else spec[2]
    p = table(tmp_path, {key: v})
    try:
        assert rules.load(p)[key] == v
    except RuleError as e:
        assert "outside" not in str(e), str(e)


def test_at_limit_mostly_loads(tmp_path):
    """The table leaves room: most keys load at either limit (guards the test above)."""
    ok = 0
    for key, spec, side in CASES:
        try:
            rules.load(table(tmp_path, {key: spec[1] if side == "lo" else spec[2]}))
            ok += 1
        except RuleError:
            pass
    assert ok >= len(CASES) // 2, f"{ok} of {len(CASES)}"


@pytest.mark.parametrize("key", list(rules.SCHEMA))
def test_missing_key_fails(tmp_path, key):
    fails(table(tmp_path, {key: DROP}), f"missing key {key}")


@pytest.mark.parametrize("data", [b"[kit\nname = \"ihp-sg13g2\"\n", b"kit = = 1\n", b"\xff\xfe[kit]\n"],
                         ids=["open-bracket", "double-equals", "not-utf8"])
def test_garbled_fails(tmp_path, data):
    p = tmp_path / "isophase.toml"
    p.write_bytes(data)
    fails(p, "garbled")


def test_missing_file_fails(tmp_path):
    fails(tmp_path / "none.toml", "can't read")


@pytest.mark.parametrize("changes,words", [
    ({"kit.name": "nokit"}, ["key kit.name", "nokit"]),
    ({"template.height": BASE["template"]["height"] + BASE["template"]["height_pitch"] / 2},
     ["key template.height", "multiple"]),
    ({"variants.p1": dict(BASE["variants"]["p0"])}, ["key variants.p1", "equal to p0"]),
    ({"levels.low_max": "0.3 * vcc"}, ["key levels.low_max"]),
    ({"levels.high_min": "1.2.3 * vdd"}, ["key levels.high_min"]),
    ({"levels.low_max": "."}, ["key levels.low_max"]),
    ({"operating.vpc": "1.2"}, ["key operating.vpc", "type"]),
    ({"operating.provisional": 1}, ["key operating.provisional", "type"]),
    ({"phases.isq_buf": 3}, ["key phases.isq_buf"]),
    ({"variants.p1": {"PHI": 1, "PHIB": "A"}}, ["key variants.p1"]),
    ({"shmoo.search.mismatch_seeds": [101, 101]}, ["key shmoo.search.mismatch_seeds"]),
    ({"shmoo.search.mismatch_seeds": [0]}, ["key shmoo.search.mismatch_seeds"]),
    ({"shmoo.search.mismatch_seeds": [101.0]}, ["key shmoo.search.mismatch_seeds"]),
    ({"shmoo.search.mismatch_seeds": []}, ["key shmoo.search.mismatch_seeds"]),
    ({"shmoo.search.mismatch_corner": "nokit_corner"}, ["key shmoo.search.mismatch_corner"]),
], ids=["kit", "height-pitch", "p1-eq-p0", "level-vcc", "level-1.2.3", "level-dot", "type-str",
        "type-bool", "phases-not-table", "variant-int", "seeds-twice", "seed-zero", "seed-float", "seeds-empty",
        "mismatch-corner"])
def test_cross_checks_fail(tmp_path, changes, words):
    fails(table(tmp_path, changes), *words)


@pytest.mark.parametrize("expr,vdd,want", [
    ("0.3 * vdd", 1.2, 0.36), ("vdd - 0.35", 1.2, 0.85), ("0.4", 1.2, 0.4), ("0.30*vdd", 1.08, 0.324),
])
def test_level(expr, vdd, want):
    assert rules.level(expr, vdd) == pytest.approx(want)


@pytest.mark.parametrize("expr", ["0.3 * vcc", "vdd + 0.1", "", ".", "1.2.3 * vdd", "vdd * 0.3"])
def test_level_unparsed_fails(expr):
    with pytest.raises(RuleError, match="level expression"):
        rules.level(expr, 1.2)


def test_cell_args_all_expands_from_the_rule_table():
    r = rules.load()
    assert rules.cell_args(["--all"], r) == list(r["cells.logic"]) + list(r["cells.physical"])
    assert rules.cell_args(["isq_tap"], r) == ["isq_tap"]


# Pin phases and device roles against the schematics

def test_a_pin_without_a_phase_fails_by_name(tmp_path):
    for pin in ("RST", "Q", "SB"):
        print(f"phases.isq_srff without {pin}")
        fails(table(tmp_path, {f"phases.isq_srff.{pin}": DROP}), "phases.isq_srff", f"pin {pin}", "isq_srff_p0")


def test_a_phase_for_a_pin_the_cell_lacks_fails(tmp_path):
    print("phases.isq_srff.T on a cell without T")
    fails(table(tmp_path, {"phases.isq_srff.T": "PHI"}), "phases.isq_srff.T", "no pin T")


def test_a_cell_without_phases_or_roles_fails(tmp_path):
    print("no phases.isq_srff, then no roles.isq_srff")
    fails(table(tmp_path, {"phases.isq_srff": DROP}), "phases.isq_srff", "missing")
    fails(table(tmp_path, {"roles.isq_srff": DROP}), "roles.isq_srff")
    fails(table(tmp_path, {"roles.isq_buf.latch": DROP}), "roles.isq_buf")


def test_roles_must_match_the_schematic(tmp_path):
    print("capacitor on the wrong node, a capacitor the cell lacks, latch roles")
    fails(table(tmp_path, {"roles.isq_srff.capacitors": {"XCM": "MB", "XCMB": "MB"}}), "capacitors.XCM", "joins M")
    fails(table(tmp_path, {"roles.isq_srff.capacitors": {"XCG": "G"}}), "capacitors.XCG", "no two-terminal")
    fails(table(tmp_path, {"roles.isq_srff.latch": {"XMNA1": "PHI"}}), "latch.XMNA1", "gate is on RST")
    fails(table(tmp_path, {"roles.isq_srff.latch": {"XMNA1": "VDD"}}), "latch.XMNA1", "not PHI or PHIB")
    fails(table(tmp_path, {"roles.isq_srff.latch": {"XCM": "PHI"}}), "latch.XCM", "no MOS")
