"""Latch bench tests."""
import pytest

from isophase import rules
from isophase.studies import latch

table = rules.load()


def test_model_follows_a_while_phi_is_high_and_holds_otherwise():
    seq = [(0, 1), (1, 1), (1, 0), (0, 0), (0, 1), (1, 1), (0, 1), (0, 0)]
    assert latch.expected(seq) == [None, 1, 0, 0, 0, 1, 1, 1]


def test_sequence_runs_once_at_each_step_length():
    st = latch.steps(table)
    assert st[0] == pytest.approx(0.5e-6 / table["operating.f_op"])
    assert all(b > a for a, b in zip(st, st[1:]))
    n = len(table["latch.sequence"])
    assert len(latch.sequence(table)) == n * len(st)
    at = latch.starts(table)
    assert at[n] == pytest.approx(n * st[0]) and at[-1] == pytest.approx(sum(n * x for x in st))


def synthetic(lo, hi, fail_at=None, value=None, short=False):
    """Columns of a run whose Q and QB sit exactly where the model says (0.1 V and 0.9 V), with
    one judged instant moved to value where asked."""
    seq = latch.sequence(table)
    exp = latch.expected(seq)
    at = latch.starts(table)
    t, q, qb = [], [], []
    for i, e in enumerate(exp):
        for frac in (1e-9, 0.5, 0.9, 1.0):
            x = at[i] + frac * (at[i + 1] - at[i])
            one = 0.9 if e else 0.1
            if e is None:
                one = 0.5
            v = one
            if fail_at == i and frac >= 0.9:
                v = value
            t.append(x)
            q.append(v)
            qb.append(1.0 - one if e is not None else 0.5)
    if short:
        t, q, qb = t[:-10], q[:-10], qb[:-10]
    return {"time": t, "v(q)": q, "v(qb)": qb}


def test_judge_passes_a_run_that_follows_the_model():
    r = latch.judge(synthetic(0.4, 0.7), table, 0.4, 0.7)
    assert r.passed and r.fails == 0
    assert r.margin_v == pytest.approx(0.2, abs=1e-9)
    assert r.held0_max == pytest.approx(0.1) and r.held1_min == pytest.approx(0.9)


def test_judge_just_inside_and_just_past_a_level():
    exp = latch.expected(latch.sequence(table))
    i = next(k for k, e in enumerate(exp) if e == 0)        # a step whose Q is 0
    inside = latch.judge(synthetic(0.4, 0.7, i, 0.399), table, 0.4, 0.7)
    past = latch.judge(synthetic(0.4, 0.7, i, 0.401), table, 0.4, 0.7)
    assert inside.passed and inside.margin_v == pytest.approx(0.001, abs=1e-9)
    assert not past.passed and past.margin_v == pytest.approx(-0.001, abs=1e-9)
    assert f"step {i}" in past.worst
    j = next(k for k, e in enumerate(exp) if e == 1)        # a 1 just under the lowest 1
    low1 = latch.judge(synthetic(0.4, 0.7, j, 0.699), table, 0.4, 0.7)
    assert not low1.passed and low1.held1_min == pytest.approx(0.699)


def test_judge_keeps_the_greater_held_0_in_both_orders():
    exp = latch.expected(latch.sequence(table))
    zeros = [k for k, e in enumerate(exp) if e == 0]
    a = latch.judge(synthetic(0.4, 0.7, zeros[0], 0.3), table, 0.4, 0.7)
    b = latch.judge(synthetic(0.4, 0.7, zeros[-1], 0.3), table, 0.4, 0.7)
    assert a.held0_max == b.held0_max == pytest.approx(0.3)


def test_a_flipped_output_fails():
    exp = latch.expected(latch.sequence(table))
    j = next(k for k, e in enumerate(exp) if e == 1)
    r = latch.judge(synthetic(0.4, 0.7, j, 0.1), table, 0.4, 0.7)
    assert not r.passed and r.margin_v == pytest.approx(-0.6, abs=1e-9)


def test_a_short_or_missing_run_fails(tmp_path):
    with pytest.raises(latch.LatchError, match="before the last judged instant"):
        latch.judge(synthetic(0.4, 0.7, short=True), table, 0.4, 0.7)
    with pytest.raises(latch.SimError, match="no output"):
        latch.post(tmp_path, table, 1.2)


def test_rule_table_refuses_a_race_and_a_sequence_without_phi_high(tmp_path):
    text = table.path.read_text()
    old = text[text.index("sequence = [[0, 1]"):text.index("]]", text.index("sequence = [[0, 1]")) + 2]
    for seq, msg in (("[[0, 0], [1, 1]]", "moves PHI and A together"), ("[[0, 0], [0, 1]]", "never high")):
        p = tmp_path / "isophase.toml"
        p.write_text(text.replace(old, f"sequence = {seq}"))
        with pytest.raises(rules.RuleError, match=msg):
            rules.load(p)


def test_p1_instance_puts_phi_on_phi():
    line = latch.instance("isq_buf_p1")
    ports = line.split()[1:-1]
    sub = (rules.ROOT / "cells" / "isq_buf_p1.spice").read_text()
    order = next(l for l in sub.splitlines() if l.lower().startswith(".subckt")).split()[2:]
    assert [p.lower() for p in order] == ports
    assert order.index("PHIB") < order.index("PHI")     # rail order of _p1


def test_long_steps_cover_the_step_that_signoff_takes_from_the_liberty():
    """The long step at each corner is at least signoff's step from the committed Liberty.

    Signoff's logic and arcs checks hold each vector for the longer of step_ns and 4 delays + 5
    transitions at the least slew, its rig's rule at its 2 fF load."""
    for c in table["corners.signed"]:
        need = latch.signoff_step_ns(rules.ROOT / "lib" / f"isophase_{c}.lib", "isq_buf")
        print(f"{c}: signoff's step {need:.0f} ns, the latch bench's long step {table['latch.long_step_ns'][c]:g} ns")
        assert need <= table["latch.long_step_ns"][c]
