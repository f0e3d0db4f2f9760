"""Held-run bench tests."""
import re

import pytest

from isophase import rules
from isophase.studies import heldrun, heldrun_post
from isophase.studies.heldrun import HeldRunError, Point

table = rules.load()
VPC = 1.2
THRESHOLD = heldrun.threshold(table, VPC)
T = heldrun.period(table)


def columns(values: dict[str, list[float]], times: list[float]) -> dict:
    return {"time": list(times), **{k: list(v) for k, v in values.items()}}


def two_points(first_bit=1, second_bit=0):
    """Two decisions of one pair, at 1 and 2 us."""
    return [Point("chain isq_buf_p0 stage 2", 3, first_bit, "v(a)", "v(ab)", 1e-6),
            Point("chain isq_buf_p0 stage 2", 4, second_bit, "v(a)", "v(ab)", 2e-6)]


def run_of(d1: float, d2: float, short=False):
    """Columns whose Q - QB is d1 at 1 us and d2 at 2 us, QB at 0.3 V."""
    times = [0.0, 0.5e-6, 1e-6, 1.5e-6, 2e-6, 2.5e-6]
    q = [0.3, 0.3, 0.3 + d1, 0.3, 0.3 + d2, 0.3]
    if short:
        times, q = times[:4], q[:4]
    return columns({"v(a)": q, "v(ab)": [0.3] * len(times)}, times)


# Judge

def test_a_decision_just_past_the_threshold_is_right_and_just_inside_it_wrong():
    pts = two_points(1, 1)
    right = heldrun.judge(run_of(THRESHOLD + 0.001, 0.5), pts, THRESHOLD)
    short = heldrun.judge(run_of(THRESHOLD - 0.001, 0.5), pts, THRESHOLD)
    print(f"threshold {THRESHOLD:.3f} V: {right.margin * 1e3:.1f} mV, {short.margin * 1e3:.1f} mV")
    assert right.passed and right.wrong == 0 and right.margin == pytest.approx(0.001, abs=1e-9)
    assert not short.passed and short.wrong == 1 and short.margin == pytest.approx(-0.001, abs=1e-9)
    assert short.first.point.cycle == 3


def test_the_least_margin_is_found_in_either_order():
    pts = two_points(1, 1)
    a = heldrun.judge(run_of(0.3, 0.5), pts, THRESHOLD)
    b = heldrun.judge(run_of(0.5, 0.3), pts, THRESHOLD)
    print(a.worst, "|", b.worst)
    assert a.margin == pytest.approx(0.3 - THRESHOLD) and a.worst.point.cycle == 3
    assert b.margin == pytest.approx(0.3 - THRESHOLD) and b.worst.point.cycle == 4


def test_a_wrong_sign_is_counted():
    pts = two_points(1, 0)
    j = heldrun.judge(run_of(0.5, 0.4), pts, THRESHOLD)         # the 0 of cycle 4 reads as a 1
    print(j.first)
    assert not j.passed and j.wrong == 1
    assert j.margin == pytest.approx(-0.4 - THRESHOLD)
    assert j.first.point.cycle == 4 and j.first.q == pytest.approx(0.7) and j.first.qb == pytest.approx(0.3)
    assert heldrun.figures(j) == {"pass": 0, "wrong": 1, "margin_mv": round((-0.4 - THRESHOLD) * 1e3, 1)}


def test_a_missing_column_a_short_run_and_a_garbled_file_raise(tmp_path):
    pts = two_points()
    cols = run_of(0.5, 0.5)
    del cols["v(ab)"]
    with pytest.raises(HeldRunError, match=r"no v\(ab\) column"):
        heldrun.judge(cols, pts, THRESHOLD)
    with pytest.raises(HeldRunError, match="before the last judged instant"):
        heldrun.judge(run_of(0.5, 0.5, short=True), pts, THRESHOLD)
    with pytest.raises(HeldRunError, match="no judged point"):
        heldrun.judge(run_of(0.5, 0.5), [], THRESHOLD)

    # garbled and missing output files
    (tmp_path / heldrun.OUT).write_text("time v(a) v(ab)\n0 0.1 0.2\n1e-6 0.1 x\n2e-6 0.1 0.2\n")
    with pytest.raises(HeldRunError, match="not a number"):
        heldrun.post(tmp_path, table, VPC, "heldrun_light")
    (tmp_path / heldrun.OUT).unlink()
    with pytest.raises(HeldRunError, match="no output"):
        heldrun.post(tmp_path, table, VPC, "heldrun_light")


def write_output(folder, name, flip=None):
    """heldrun.txt of a run whose every judged pair holds its bit 0.4 V apart, one decision
    flipped where asked."""
    pts = heldrun.points(table, name)
    times = sorted({0.0} | {p.time for p in pts})
    nodes = sorted({n for p in pts for n in (p.q, p.qb)})
    cols = {n: [0.5] * len(times) for n in nodes}
    for i, p in enumerate(pts):
        k = times.index(p.time)
        bit = 1 - p.bit if i == flip else p.bit
        cols[p.q][k], cols[p.qb][k] = (0.7, 0.3) if bit else (0.3, 0.7)
    lines = [" ".join(["time"] + nodes)]
    lines += [" ".join(f"{x:.9e}" for x in [t] + [cols[n][k] for n in nodes]) for k, t in enumerate(times)]
    (folder / heldrun.OUT).write_text("\n".join(lines) + "\n")
    return pts


def test_post_script_prints_the_figures(tmp_path, monkeypatch, capsys):
    pts = write_output(tmp_path, "heldrun_srff_p1", flip=5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VPC))
    assert heldrun_post.main(["heldrun_srff_p1"]) == 0
    out = capsys.readouterr()
    print(out.out, out.err)
    assert out.out.splitlines() == ["pass = 0", "wrong = 1", f"margin_mv = {round((-0.4 - THRESHOLD) * 1e3, 1)}"]
    assert f"first wrong at {pts[5].stage}, cycle {pts[5].cycle}" in out.err
    assert heldrun_post.main(["heldrun_none"]) == 1


# Flip-flop model

def test_next_state_from_an_unknown_start():
    rows = [[0, 0, 0], [0, 0, 1], [0, 1, 0], [0, 0, 0], [0, 1, 1], [0, 0, 1], [1, 1, 0], [0, 0, 0]]
    got = heldrun.expected([dict(zip(heldrun.PINS, r)) for r in rows])
    print(got)
    # unknown, reset, set, held, set wins over reset, reset, RST wins over set, held
    assert got == [None, 0, 1, 1, 1, 0, 0, 0]


def test_next_state_of_the_rule_tables_sequence():
    got = heldrun.expected(heldrun.sequence(table))
    # two resets, five held 0s, a set, five held 1s, a reset, six held 0s, S high for five cycles,
    # five held 1s, a reset, five held 0s, a set and one held 1
    want = [0, 0] + [0] * 5 + [1] + [1] * 5 + [0] + [0] * 6 + [1] * 5 + [1] * 5 + [0] + [0] * 5 + [1, 1]
    print(got)
    assert got == want


# Loads

def liberty_capacitance(cell: str, pin: str) -> float:
    """A pin's capacitance (pF) read from the committed Liberty text by pattern."""
    text = heldrun.liberty(table).read_text()
    body = text[text.index(f"cell ({cell})"):]
    body = body[body.index(f"pin ({pin})"):]
    return float(re.search(r"capacitance : ([0-9.eE+-]+);", body).group(1))


def wire(deck: str, node: str) -> float:
    return float(re.search(rf"^cw{node} {node} 0 (\S+)$", deck, re.M).group(1))


def test_the_least_input_pin_is_isq_srff_r():
    assert heldrun.least_pin(table, heldrun.pin_capacitances(table)) == ("isq_srff", "R")


def test_heavy_wire_is_the_largest_load_less_the_followers_pin():
    deck = heldrun.signoff_deck(table, "heldrun_heavy")
    top = table["charz.load_pf"][-1]
    # chain 1 starts with isq_buf_p0: stage 1 drives isq_buf_p1, stage 6 (a p1) isq_srff_p0 R/RB
    for node, cell, pin in (("c1q1", "isq_buf_p1", "A"), ("c1q1b", "isq_buf_p1", "AB"),
                            ("c1q6", "isq_srff_p0", "R"), ("c1q6b", "isq_srff_p0", "RB"),
                            ("c2q6", "isq_srff_p1", "R")):
        want = (top - liberty_capacitance(cell, pin)) * 1e-12
        print(f"{node}: {wire(deck, node):.4e} F, {want:.4e} F")
        assert wire(deck, node) == pytest.approx(want, rel=1e-5)
    light = heldrun.signoff_deck(table, "heldrun_light")
    assert wire(light, "c1q6") == pytest.approx(table["heldrun.wire_ff"] * 1e-15)


def test_each_phi_pin_sits_on_its_variants_rail():
    deck = heldrun.signoff_deck(table, "heldrun_light")
    nets = {"A": table["rails.clock.net_a"], "B": table["rails.clock.net_b"]}
    from isophase.charz import ports_of
    seen = 0
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            cell = words[-1]
            ports = dict(zip(ports_of(cell), words[1:-1]))
            for pin in ("PHI", "PHIB"):
                assert ports[pin] == nets[table.variant_rail(cell.rsplit("_", 1)[1], pin)], line
            seen += 1
    assert seen == 2 * table["heldrun.stages"] + 2


# Deck timing

def pwl(deck: str, source: str) -> list[tuple[float, str]]:
    """(time, value) points of a PWL source of the deck."""
    m = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", deck, re.M)
    words = m.group(1).split()
    return [(float(words[i]), words[i + 1]) for i in range(0, len(words), 2)]


def test_clock_and_input_edges_at_the_rule_tables_times():
    deck = heldrun.signoff_deck(table, "heldrun_light")
    f, edge = table["operating.f_op"] * 1e6, table["heldrun.edge_ns"] * 1e-9
    param = next(l for l in deck.splitlines() if l.startswith(".param"))
    print(param)
    assert f"f={f:g}" in param and f"rclk={table['heldrun.clock_ohm']:g}" in param
    assert f"rin={table['heldrun.input_ohm']:g}" in param
    assert "vphi clk_a 0 sin({vpc/2} {-vpc/2} {f} 0 0 90)" in deck
    assert f"rphi clk_a {table['rails.clock.net_a']} {{rclk}}" in deck

    # each change of the pattern mid-hold of stage 1, the second chain half a period later
    bits = heldrun.pattern(table)
    for chain, shift in (("vc1q0", 0.0), ("vc2q0", 0.5)):
        got = [t for t, _ in pwl(deck, chain)][1:]
        want = [x for c in range(1, len(bits)) if bits[c] != bits[c - 1]
                for x in ((c - 1 + shift + table["heldrun.edge_at"]) * T - edge / 2,
                          (c - 1 + shift + table["heldrun.edge_at"]) * T + edge / 2)]
        assert got == pytest.approx(want, abs=1e-12)
    # the values at 1.1 MHz: bit 1 of the pattern, its edge from 671.8 to 691.8 ns
    assert pwl(deck, "vc1q0")[1:3] == [(pytest.approx(671.818e-9, abs=1e-12), "0"),
                                       (pytest.approx(691.818e-9, abs=1e-12), "{vpc}")]

    # the run stops at the end of the last valid window
    tran = next(l for l in deck.splitlines() if l.startswith("tran")).split()
    last = max(p.time for p in heldrun.points(table, "heldrun_light"))
    assert float(tran[2]) == pytest.approx(last + table["heldrun.judge_before"] * T)


def test_judged_instants_at_the_rule_tables_times():
    pts = heldrun.points(table, "heldrun_light")
    n, bits = table["heldrun.stages"], heldrun.pattern(table)
    assert len(pts) == 2 * (n - 1) * len(bits)
    p = next(p for p in pts if p.stage == "chain isq_buf_p0 stage 2" and p.cycle == 10)
    # the value at f_op = 1.1 MHz: stage 1 takes cycle 10's bit from 10 T, stage 2 from 10.5 T and
    # holds it until 11.5 T; judged 0.025 T before, at 11.475 x 909.09 ns
    assert table["operating.f_op"] == 1.1 and table["heldrun.judge_before"] == 0.025
    print(p)
    assert p.bit == 1 and p.q == "v(c1q2)" and p.time == pytest.approx(10431.818e-9, abs=1e-12)


def test_flip_flop_bench_times():
    deck = heldrun.signoff_deck(table, "heldrun_srff_p1")
    edge = table["heldrun.edge_ns"] * 1e-9
    # isq_srff_p1 samples on rail B, whose trough is half a period after rail A's: RST falls at
    # the trough that starts cycle 2
    release = (2 + 0.5) * T
    assert pwl(deck, "vrst")[1:] == [(pytest.approx(release - edge / 2), "{vpc}"),
                                     (pytest.approx(release + edge / 2), "0")]
    # S's driver (rail A) takes the set of cycle 7 mid-hold of cycle 6
    seq = heldrun.sequence(table)
    first_set = next(c for c, row in enumerate(seq) if row["S"])
    assert first_set == 7
    assert pwl(deck, "vs")[1][0] == pytest.approx((first_set - 1 + table["heldrun.edge_at"]) * T - edge / 2)
    # the flip-flop's Q judged before the end of its output stage's hold, the buffer half a period on
    pts = [p for p in heldrun.points(table, "heldrun_srff_p1") if p.cycle == first_set]
    before = table["heldrun.judge_before"]
    assert [p.time for p in pts] == pytest.approx([(7 + 0.5 + 1.5 - before) * T, (7 + 0.5 + 2 - before) * T])
    assert [p.stage for p in pts] == ["isq_srff_p1", "isq_buf_p1 after isq_srff_p1"]


def test_rst_bench_puts_each_flip_flops_rst_edges_at_its_share():
    deck = heldrun.signoff_deck(table, "heldrun_rst_p0")
    shares, edge = table["heldrun.rst_sweep"], table["heldrun.rst_edge_ns"] * 1e-9
    seq = heldrun.sequence(table, "sequence_rst")
    # isq_srff_p0 samples on rail A, trough at 0: the edge to cycle c's RST at (c - 1 + share) T
    changes = [c for c in range(1, len(seq)) if seq[c]["RST"] != seq[c - 1]["RST"]]
    assert changes[0] == 2
    for k, share in enumerate(shares, start=1):
        got = [t for t, _ in pwl(deck, f"vrst{k}")][1:]
        want = [x for c in changes for x in ((c - 1 + share) * T - edge / 2, (c - 1 + share) * T + edge / 2)]
        print(f"flip-flop {k}: RST edges at {share} T, first release centred at {(got[0] + got[1]) / 2 * 1e9:.1f} ns")
        assert got == pytest.approx(want, abs=1e-12)
    # the value at 1.1 MHz: flip-flop 3's release into cycle 2 at PHI's 50 % fall of cycle 1,
    # 1.75 x 909.09 ns
    assert shares[2] == 0.75
    t = pwl(deck, "vrst3")[1:3]
    assert (t[0][0] + t[1][0]) / 2 == pytest.approx(1590.909e-9, abs=1e-12)
    assert [v for _, v in t] == ["{vpc}", "0"] and [v for _, v in pwl(deck, "vrst3b")[1:3]] == ["0", "{vpc}"]
    # every flip-flop its own drivers, buffer and follower, on clock rails of its own
    from isophase.charz import ports_of
    nets = {"A": table["rails.clock.net_a"], "B": table["rails.clock.net_b"]}
    for k in range(1, len(shares) + 1):
        for inst in (f"xff{k} ", f"xbuf{k} ", f"xdrive_s{k} ", f"xdrive_r{k} ", f"xf{k} "):
            lines = [l for l in deck.splitlines() if l.startswith(inst)]
            assert len(lines) == 1, inst
            words = lines[0].split()
            ports = dict(zip(ports_of(words[-1]), words[1:-1]))
            for pin in ("PHI", "PHIB"):
                assert ports[pin] == nets[table.variant_rail(words[-1].rsplit("_", 1)[1], pin)] + str(k), lines[0]
        assert f"r{nets['A']}{k} clk_a {nets['A']}{k} {{rclk}}" in deck
        assert f"r{nets['B']}{k} clk_b {nets['B']}{k} {{rclk}}" in deck
    assert f"xff{len(shares) + 1} " not in deck


def test_window_bench_puts_rst_edges_at_the_windows_ends_and_middle():
    assert heldrun.rst_shares(table, "window") == [1.05, 1.15, 1.25]
    deck = heldrun.signoff_deck(table, "heldrun_rstwin_p1")
    edge = table["heldrun.rst_edge_ns"] * 1e-9
    # isq_srff_p1 on rail B, trough at 0.5 T: the release into cycle 2 at (2 - 1 + 0.5 + 1.25) T,
    # 0.25 T after the trough that starts cycle 2
    t = pwl(deck, "vrst3")[1:3]
    print(t)
    assert [x for x, _ in t] == pytest.approx([2.75 * T - edge / 2, 2.75 * T + edge / 2], abs=1e-12)
    assert "xff4 " not in deck and "xff3 " in deck


def test_rst_bench_judges_each_flip_flop_and_its_buffer():
    seq = heldrun.sequence(table, "sequence_rst")
    want = heldrun.expected(seq)
    pts = heldrun.points(table, "heldrun_rst_p1")
    shares = table["heldrun.rst_sweep"]
    assert len(pts) == 2 * len(shares) * sum(q is not None for q in want)
    # flip-flop 2's Q after cycle 6, the set right before the two-cycle reset: isq_srff_p1 on rail B
    # (trough at 0.5 T), judged at (6 + 0.5 + 1.5 - 0.025) T
    p = next(p for p in pts if p.q == "v(q2)" and p.cycle == 6)
    print(p)
    assert p.bit == 1 and p.qb == "v(q2b)" and p.time == pytest.approx(7.975 * T)
    assert p.stage == f"isq_srff_p1 with RST edges at {shares[1]:g} T"


def test_next_state_of_the_rst_sequence():
    got = heldrun.expected(heldrun.sequence(table, "sequence_rst"))
    # two resets, four held 0s, a set, the two-cycle reset with S held, four held 0s, a set, four
    # held 1s, a one-cycle reset, a set, four held 1s, a one-cycle reset with S, S again, three held
    # 1s, R, four held 0s, a set, a one-cycle reset, a held 0, a set, a held 1
    want = ([0, 0] + [0] * 4 + [1, 0, 0] + [0] * 4 + [1] + [1] * 4 + [0, 1] + [1] * 4 + [0, 1] + [1] * 3
            + [0] + [0] * 4 + [1, 0, 0, 1, 1])
    print(got)
    assert got == want


def test_rst_shares_out_of_the_hold_or_twice_raise():
    import copy
    for bad in ([0.45, 0.75], [0.75, 1.05], [0.75, 0.75], [], ["0.75"]):
        r = copy.deepcopy(table)
        r.t["heldrun"]["rst_sweep"] = bad
        print(bad)
        with pytest.raises(HeldRunError, match="heldrun.rst_sweep"):
            heldrun.points(r, "heldrun_rst_p0")
    r = copy.deepcopy(table)
    r.t["heldrun"]["rst_sweep"] = [0.5, 1.0]
    assert len(heldrun.points(r, "heldrun_rst_p0")) == 2 * 2 * len(table["heldrun.sequence_rst"])


# Rule table

def test_rule_table_refuses_a_garbled_pattern_or_sequence(tmp_path):
    text = table.path.read_text()
    for old, new, msg in (('pattern = "0101', 'pattern = "0121', "heldrun.pattern"),
                          ("sequence_srff = [[1, 0, 0], [1, 0, 0]", "sequence_srff = [[0, 0, 0], [1, 0, 0]",
                           "first cycle must reset"),
                          ("sequence_srff = [[1, 0, 0], [1, 0, 0]", "sequence_srff = [[1, 0], [1, 0, 0]",
                           "rows of three"),
                          ("sequence_rst = [[1, 0, 0], [1, 0, 0]", "sequence_rst = [[0, 0, 0], [1, 0, 0]",
                           "sequence_rst: the first cycle must reset"),
                          ("rst_sweep = [0.5, 0.625", "rst_sweep = [0.49, 0.625", "heldrun.rst_sweep"),
                          ("rst_sweep = [0.5, 0.625", "rst_sweep = [0.625, 0.625", "heldrun.rst_sweep"),
                          ("rst_window = [1.05, 1.25]", "rst_window = [1.25, 1.05]", "heldrun.rst_window"),
                          ("rst_window = [1.05, 1.25]", "rst_window = [0.95, 1.25]", "heldrun.rst_window")):
        assert old in text
        p = tmp_path / "isophase.toml"
        p.write_text(text.replace(old, new, 1))
        print(msg)
        with pytest.raises(rules.RuleError, match=msg):
            rules.load(p)
