"""Held-clock bench tests."""
import json
import re
import tomllib
from pathlib import Path

import pytest

from isophase import rules
from isophase.studies import hold, spice
from isophase.studies.latch import LatchError

table = rules.load()
LO, HI = 0.4, 0.7


def test_model_is_a_flip_flop_on_phi_falling():
    rows = [[1, 0, 0, 1], [0, 0, 0, 1], [0, 1, 0, 0], [1, 1, 0, 0], [1, 0, 1, 0], [1, 1, 1, 0],
            [0, 1, 1, 0], [1, 0, 1, 0], [0, 0, 1, 0], [1, 1, 0, 1], [0, 1, 0, 1]]
    seq = [dict(zip(hold.PINS, r)) for r in rows]
    got = hold.expected(seq)
    print(got)
    # reset, inputs move with PHI low and high (held), set and reset together (set wins), reset,
    # RST over S
    assert got == [None, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0]


def test_sequence_refuses_phi_and_an_input_in_one_step(tmp_path):
    t = json.loads(json.dumps(table.t))
    t["hold"]["sequence"] = [[1, 0, 0, 1], [0, 1, 0, 1]]
    print("PHI and S move together")
    with pytest.raises(LatchError, match="move together"):
        hold.sequence(rules.Rules(tmp_path / "t.toml", t))
    t["hold"]["sequence"] = [[1, 0, 0], [0, 0, 0]]
    with pytest.raises(LatchError, match="four values"):
        hold.sequence(rules.Rules(tmp_path / "t.toml", t))


def synthetic(fail_at=None, node="q", value=None, short=False):
    """Columns whose Q and QB sit where the model says (0.1 V and 0.9 V), one judged step moved to
    value where asked."""
    seq, at = hold.timeline(table)
    exp = hold.expected(seq)
    t, q, qb = [], [], []
    for i, e in enumerate(exp):
        for frac in (1e-9, 0.5, 0.9, 1.0):
            t.append(at[i] + frac * (at[i + 1] - at[i]))
            one = 0.5 if e is None else (0.9 if e else 0.1)
            vq, vqb = one, 0.5 if e is None else 1.0 - one
            if fail_at == i and frac >= 0.9:
                if node == "q":
                    vq = value
                else:
                    vqb = value
            q.append(vq)
            qb.append(vqb)
    if short:
        t, q, qb = t[:-10], q[:-10], qb[:-10]
    return {"time": t, "v(q)": q, "v(qb)": qb}


def test_judge_passes_a_run_that_follows_the_model():
    r = hold.judge(synthetic(), table, LO, HI)
    print(r.passed, r.margin_v, r.worst)
    assert r.passed and r.fails == 0 and r.margin_v == pytest.approx(0.2, abs=1e-9)


def test_judge_just_inside_and_just_past_each_level():
    exp = hold.expected(hold.timeline(table)[0])
    zero = next(k for k, e in enumerate(exp) if e == 0)
    one = next(k for k, e in enumerate(exp) if e == 1)
    for i, node, inside, past in ((zero, "q", LO - 0.001, LO + 0.001), (one, "q", HI + 0.001, HI - 0.001),
                                  (zero, "qb", HI + 0.001, HI - 0.001), (one, "qb", LO - 0.001, LO + 0.001)):
        a = hold.judge(synthetic(i, node, inside), table, LO, HI)
        b = hold.judge(synthetic(i, node, past), table, LO, HI)
        print(f"step {i} {node}: {inside} -> {a.margin_v:.4f} V, {past} -> {b.margin_v:.4f} V")
        assert a.passed and a.margin_v == pytest.approx(0.001, abs=1e-9)
        assert not b.passed and b.margin_v == pytest.approx(-0.001, abs=1e-9)


def test_judge_reports_the_worse_of_two_misses_in_both_orders():
    exp = hold.expected(hold.timeline(table)[0])
    a, b = [k for k, e in enumerate(exp) if e == 1][:2]
    for first, second in ((a, b), (b, a)):
        cols = synthetic(first, "q", 0.6)
        late = synthetic(second, "q", 0.5)
        cols["v(q)"] = [min(x, y) for x, y in zip(cols["v(q)"], late["v(q)"])]
        r = hold.judge(cols, table, LO, HI)
        print(first, second, r.margin_v, r.worst)
        assert r.margin_v == pytest.approx(0.5 - HI, abs=1e-9) and f"step {second} " in r.worst


def test_a_short_run_fails():
    with pytest.raises(LatchError, match="before the last judged instant"):
        hold.judge(synthetic(short=True), table, LO, HI)


def test_post_refuses_a_missing_or_garbled_output(tmp_path):
    with pytest.raises(spice.SimError):
        hold.post(tmp_path, table, 1.2)
    (tmp_path / hold.OUT).write_text(" ".join(hold.NAMES) + "\n1 2 3\n")
    with pytest.raises(spice.SimError):
        hold.post(tmp_path, table, 1.2)


def test_signoff_decks_are_current():
    from isophase import config
    for p, t in config.bench_texts(table).items():
        if p.name.startswith("hold"):
            print(p.name)
            assert p.read_text() == t


def test_judged_values_against_the_decks_own_measures(tmp_path):
    # Second reading of one run: ngspice's `meas` at the judged instants against the judge's
    # interpolation of the written columns, on the schematic at the typical corner
    corner = spice.corners(table)["typ_1p20V_25C"]
    netlist = (rules.ROOT / "cells" / "isq_srff_p0.spice").read_text()
    text = hold.deck(table, corner, netlist, "isq_srff_p0")
    print("running the held-clock bench on the schematic, tt")
    cols = spice.run(text, tmp_path, hold.OUT, hold.NAMES)
    lo = rules.level(table["levels.low_max"], corner.vdd)
    hi = rules.level(table["levels.high_min"], corner.vdd)
    r = hold.judge(cols, table, lo, hi, corner.name)
    log = (tmp_path / "run.log").read_text()
    meas = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(q[b]?_[me]\d\d)\s*=\s*(\S+)", log, re.M)}
    print(f"{len(meas)} measures, judge margin {r.margin_v * 1e3:.1f} mV")
    assert meas and set(meas) <= set(r.values)
    worst = max(abs(meas[k] - r.values[k]) for k in meas)
    print(f"largest difference {worst * 1e3:.2f} mV")
    assert worst < 0.005


def test_long_steps_cover_the_step_that_signoff_takes_from_the_liberty():
    """hold.long_step_ns at each corner is at least signoff's step for isq_srff from the committed
    Liberty (isophase.studies.latch.signoff_step_ns)."""
    from isophase.studies.latch import signoff_step_ns
    for c in table["corners.signed"]:
        need = signoff_step_ns(rules.ROOT / "lib" / f"isophase_{c}.lib", "isq_srff")
        print(f"{c}: signoff's step {need:.0f} ns, the bench's long step {table['hold.long_step_ns'][c]:g} ns")
        assert need <= table["hold.long_step_ns"][c]


def test_signoff_step_of_cells_the_library_lacks_fails():
    from isophase.studies.latch import signoff_step_ns
    print("a prefix that names no cell of the committed Liberty")
    with pytest.raises(LatchError, match="no delay table"):
        signoff_step_ns(rules.ROOT / "lib" / "isophase_typ_1p20V_25C.lib", "nokit_")
