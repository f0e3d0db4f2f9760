"""Sequential-cell form study tests."""
import copy
import re
import time

import pytest

from isophase import rules
from isophase.draw import recipe
from isophase.studies import seqform, spice
from isophase.studies.seqform import StudyError
from isophase.studies.spice import SimError

table = rules.load()
F = 1e6
N = 40                                  # samples a period
LOW, HIGH = 0.15, 0.95                  # rails of the synthetic runs
LEVELS = seqform.levels_at(table, 1.2)  # (0.456, 0.732)
CLOSE = table["seqform.latch_close"]
FROM = table["seqform.judge_from"]
CLEAN = min(HIGH - LEVELS[1], LEVELS[0] - LOW)


def bits_of(cell, seq=None):
    return seqform.expected(cell, seq or seqform.sequence(table, cell))


def held(k):
    """The cycle whose Q sample k holds: cycle c's Q from (c + 0.75) T to (c + 1.75) T."""
    return max(0, (4 * k - 3 * N) // (4 * N))


def synthetic(bits):
    """Columns of a run whose Q/QB and G/GB sit at LOW and HIGH as bits say, the last bit to the end."""
    T = 1 / F
    t, q, qb = [], [], []
    for k in range((len(bits) + 1) * N + 1):
        b = bits[min(held(k), len(bits) - 1)]
        t.append(k * T / N)
        q.append(HIGH if b else LOW)
        qb.append(LOW if b else HIGH)
    return {"time": t, "q": q, "qb": qb, "g": list(q), "gb": list(qb)}


def window(c):
    """Samples of cycle c's hold window, one more on each side."""
    return range(N * (c + 1) - 1, N * (c + 1) + N // 2 + 2)


def instant(c):
    """Sample at cycle c's closing instant (c + 1 + close) T."""
    assert (CLOSE * N) == int(CLOSE * N)
    return N * (c + 1) + int(CLOSE * N)


def judge(cols, bits):
    return seqform.judge(cols, F, bits, FROM, CLOSE, LEVELS, ("g", "gb"))


def judged_cycle(bits, bit):
    """First judged cycle whose Q is bit."""
    return next(c for c in range(FROM, len(bits)) if bits[c] == bit)


# Clean run

@pytest.mark.parametrize("cell", seqform.CELLS)
def test_clean_run_passes_at_the_distance_to_the_levels(cell):
    print(f"{cell}: clean synthetic run")
    j = judge(synthetic(bits_of(cell)), bits_of(cell))
    assert j.passed
    assert j.margin == pytest.approx(CLEAN, abs=1e-9)
    assert len(j.cycles) == len(bits_of(cell)) - FROM


# Planted faults

@pytest.mark.parametrize("cell", seqform.CELLS)
def test_stuck_output_fails(cell):
    bits = bits_of(cell)
    c = next(c for c in range(FROM + 1, len(bits)) if bits[c] != bits[c - 1])
    print(f"{cell}: Q/QB frozen from cycle {c}")
    cols = synthetic(bits)
    start = N * c + 3 * N // 4
    for k in range(start, len(cols["time"])):
        cols["q"][k], cols["qb"][k] = cols["q"][start - 1], cols["qb"][start - 1]
    j = judge(cols, bits)
    assert not j.passed and j.margin < 0
    assert j.margin == pytest.approx(LOW - LEVELS[1], abs=1e-9)


@pytest.mark.parametrize("cell", seqform.CELLS)
def test_swapped_pair_fails(cell):
    print(f"{cell}: Q and QB exchanged")
    cols = synthetic(bits_of(cell))
    cols["q"], cols["qb"] = cols["qb"], cols["q"]
    j = judge(cols, bits_of(cell))
    assert not j.passed and j.margin < 0


def test_missed_set_fails():
    seq = seqform.sequence(table, "srff")
    bits = bits_of("srff", seq)
    c = next(c for c in range(FROM, len(seq)) if seq[c]["s"] and not seq[c]["rst"] and not bits[c - 1])
    print(f"srff: set of cycle {c} missed")
    faulty = copy.deepcopy(seq)
    faulty[c]["s"] = 0
    wrong = bits_of("srff", faulty)
    assert wrong[c] == 0 and bits[c] == 1
    j = judge(synthetic(wrong), bits)
    assert not j.passed and j.margin < 0
    assert j.cycles[c - FROM].margin < 0


def test_missed_toggle_fails():
    seq = seqform.sequence(table, "tff")
    bits = bits_of("tff", seq)
    c = next(c for c in range(FROM, len(seq)) if seq[c]["t"] and not seq[c]["rst"])
    print(f"tff: toggle of cycle {c} missed")
    faulty = copy.deepcopy(seq)
    faulty[c]["t"] = 0
    wrong = bits_of("tff", faulty)
    assert wrong[c] == bits[c - 1] != bits[c]
    j = judge(synthetic(wrong), bits)
    assert not j.passed and j.margin < 0
    assert j.cycles[c - FROM].margin < 0


@pytest.mark.parametrize("cell", seqform.CELLS)
def test_state_pair_counts_at_the_closing_instant_only(cell):
    bits = bits_of(cell)
    c = judged_cycle(bits, 1)
    k = instant(c)

    # dip beside the instant
    for near in (k - 1, k + 1):
        print(f"{cell}: G/GB undecided at sample {near}, beside cycle {c}'s closing instant")
        cols = synthetic(bits)
        cols["g"][near] = cols["gb"][near] = 0.6
        j = judge(cols, bits)
        assert j.passed and j.margin == pytest.approx(CLEAN, abs=1e-9)

    # dip at the instant
    print(f"{cell}: G/GB undecided at cycle {c}'s closing instant")
    cols = synthetic(bits)
    cols["g"][k] = cols["gb"][k] = 0.6
    j = judge(cols, bits)
    assert not j.passed
    worst = j.cycles[c - FROM]
    assert worst.q_margin == pytest.approx(CLEAN, abs=1e-9)
    assert worst.g_margin == pytest.approx(min(0.6 - LEVELS[1], LEVELS[0] - 0.6), abs=1e-9)
    assert j.margin == pytest.approx(worst.g_margin, abs=1e-9)


@pytest.mark.parametrize("cell", seqform.CELLS)
def test_q_counts_over_the_hold_window_only(cell):
    bits = bits_of(cell)
    c = judged_cycle(bits, 1)
    start, end = N * (c + 1), N * (c + 1) + N // 2
    for k, inside in ((start - 1, False), (start, True), (end, True), (end + 1, False)):
        print(f"{cell}: Q flipped at sample {k}, {'inside' if inside else 'outside'} cycle {c}'s hold window")
        cols = synthetic(bits)
        cols["q"][k] = LOW
        j = judge(cols, bits)
        assert j.passed != inside
        assert j.margin == pytest.approx(LOW - LEVELS[1] if inside else CLEAN, abs=1e-9)


# Unequal margins and limits

@pytest.mark.parametrize("q_value, g_value", [(0.78, 0.80), (0.80, 0.78)])
def test_run_margin_is_the_lesser_of_the_pairs_in_both_orders(q_value, g_value):
    bits = bits_of("srff")
    c = judged_cycle(bits, 1)
    print(f"srff: cycle {c} with Q at {q_value} V and G at {g_value} V")
    cols = synthetic(bits)
    for k in window(c):
        cols["q"][k] = q_value
    cols["g"][instant(c)] = g_value
    j = judge(cols, bits)
    cycle = j.cycles[c - FROM]
    assert cycle.q_margin == pytest.approx(q_value - LEVELS[1], abs=1e-9)
    assert cycle.g_margin == pytest.approx(g_value - LEVELS[1], abs=1e-9)
    assert j.passed and j.margin == pytest.approx(min(q_value, g_value) - LEVELS[1], abs=1e-9)


# Each rail 1 mV either side of its level: (Q bit, rail, level index, offset V, passes)
LIMITS = [(1, "q", 1, -0.001, False), (1, "q", 1, 0.001, True),
          (1, "qb", 0, 0.001, False), (1, "qb", 0, -0.001, True),
          (0, "q", 0, 0.001, False), (0, "q", 0, -0.001, True),
          (0, "qb", 1, -0.001, False), (0, "qb", 1, 0.001, True)]


@pytest.mark.parametrize("bit, rail, index, offset, passes", LIMITS)
def test_a_rail_just_past_its_level_fails_and_just_inside_passes(bit, rail, index, offset, passes):
    bits = bits_of("tff")
    c = judged_cycle(bits, bit)
    value = LEVELS[index] + offset
    print(f"tff: cycle {c} (Q = {bit}) with {rail} at {value:.3f} V over its hold window")
    cols = synthetic(bits)
    for k in window(c):
        cols[rail][k] = value
    j = judge(cols, bits)
    assert j.passed == passes
    assert j.margin == pytest.approx(0.001 if passes else -0.001, abs=1e-9)


# Unusable runs and files

def test_unusable_run_is_a_study_error():
    bits = bits_of("srff")

    # missing column
    print("run without its GB column")
    cols = synthetic(bits)
    del cols["gb"]
    with pytest.raises(StudyError, match="no gb column"):
        judge(cols, bits)

    # truncated
    print("run that ends inside the last hold window")
    cols = synthetic(bits)
    end = len(bits) * N + N // 4
    cols = {k: v[:end] for k, v in cols.items()}
    with pytest.raises(StudyError, match="truncated"):
        judge(cols, bits)

    # non-increasing time
    for how in ("steps back", "repeats a sample"):
        print(f"run whose time column {how}")
        cols = synthetic(bits)
        t = cols["time"]
        t[100], t[101] = (t[101], t[100]) if how == "steps back" else (t[100], t[100])
        with pytest.raises(StudyError, match="not increasing"):
            judge(cols, bits)


def test_missing_or_short_wrdata_is_a_sim_error(tmp_path):
    names = ["time", "v(q)", "v(qb)"]

    # missing file
    print("reading a wrdata file that was never written")
    with pytest.raises(SimError, match="no output"):
        spice.read_wrdata(tmp_path / "seqform.txt", names)

    # short row
    print("reading a wrdata file with a short row")
    p = tmp_path / "short.txt"
    p.write_text(" time v(q) v(qb)\n 0 0.1 0.9\n 1e-9 0.1\n 2e-9 0.1 0.9\n")
    with pytest.raises(SimError, match="2 fields"):
        spice.read_wrdata(p, names)

    # a vector written twice
    print("reading a wrdata file with a vector written twice")
    p = tmp_path / "twice.txt"
    p.write_text(" time v(q) v(qb) v(q)\n 0 0.1 0.9 0.1\n 1e-9 0.1 0.9 0.1\n 2e-9 0.1 0.9 0.1\n")
    with pytest.raises(SimError, match="more than once"):
        spice.read_wrdata(p, names)


# Search fold and rank

def test_search_folds_the_least_margin_and_ranks_within_the_area_bound(monkeypatch):
    start = seqform.start_sizing(table)
    tt, ss = table["corners.signed"]
    other = "data_low" if start.order == "data_high" else "data_high"
    other_order = seqform.Sizing(start.form, other, start.sizes)
    plain = seqform.Sizing("plain" if start.form == "latch" else "latch", start.order, start.sizes)
    big = seqform.sizing(start.form, start.order, {**start.as_dict(), "m_area": 400.0})
    canned = {start: {tt: 30.0, ss: 10.0}, other_order: {tt: 10.0, ss: 30.0}, plain: {tt: 20.0, ss: 20.0},
              big: {tt: 90.0, ss: 90.0}}
    # the held-clock bench: the lesser margin of plain, and misses that count as wrong cycles
    hold = {start: {tt: 40.0, ss: 40.0}, other_order: {tt: 40.0, ss: -2.0}, plain: {tt: 15.0, ss: 40.0}}
    run_sizings = []

    # canned runs in place of ngspice
    def pool_map(tasks, workers=None, sub="pool"):
        rows = []
        for _, cell, sz, pt in tasks:
            run_sizings.append(sz)
            if cell == seqform.HOLD:
                m = hold[sz][pt.corner.name]
                rows.append({"margin_mv": m, "wrong_cycles": 3 if m < 0 else 0})
            else:
                rows.append({"margin_mv": canned[sz][pt.corner.name], "wrong_cycles": 0})
        return rows

    monkeypatch.setattr(seqform, "pool_map", pool_map)
    print("evaluating four sizings on canned runs")
    rows = seqform.evaluate(table, [start, other_order, plain, big])

    # fold: four form runs and two held-clock runs a sizing
    assert big not in run_sizings and len(run_sizings) == 18
    for row in rows[:3]:
        print(f"{row['form']} {row['order']}: margin {row['margin_mv']} mV, {row['wrong_cycles']} wrong")
    assert rows[0]["margin_mv"] == 10.0 and rows[0]["wrong_cycles"] == 0
    assert rows[1]["margin_mv"] == -2.0 and rows[1]["wrong_cycles"] == 3 and rows[1][f"hold_{ss}_mv"] == -2.0
    assert rows[0][f"srff_{tt}_mv"] == 30.0 and rows[1][f"srff_{tt}_mv"] == 10.0
    assert rows[2]["margin_mv"] == 15.0 and rows[2][f"hold_{tt}_mv"] == 15.0

    # area bound
    over = rows[3]
    print(f"over the bound: {over['note']}")
    assert over["area_um2"] > table["seqform.area_max_um2"] and "margin_mv" not in over
    assert not seqform.rankable(over)
    over["margin_mv"], over["wrong_cycles"] = 90.0, 0
    assert seqform.best(rows) is rows[2]
    assert seqform.rank(rows[2]) > seqform.rank(rows[0])

    # nothing rankable
    print("best of rows with none rankable")
    with pytest.raises(StudyError, match="no sizing"):
        seqform.best([over, {**rows[0], "error": "srff tt: no output"}])


# Sequences and next state

# (RST, S, R) or (RST, T), then Q after the cycle, from Q = 0 after the first
SRFF_ROWS = [((1, 0, 0), 0), ((0, 1, 0), 1), ((0, 0, 0), 1), ((0, 1, 1), 1), ((0, 0, 1), 0),
             ((0, 1, 1), 1), ((1, 1, 0), 0), ((1, 1, 1), 0), ((0, 1, 0), 1), ((1, 0, 0), 0)]
TFF_ROWS = [((1, 1), 0), ((0, 1), 1), ((0, 0), 1), ((0, 1), 0), ((0, 1), 1), ((1, 1), 0),
            ((1, 0), 0), ((0, 1), 1), ((1, 0), 0)]


@pytest.mark.parametrize("cell, written", [("srff", SRFF_ROWS), ("tff", TFF_ROWS)])
def test_expected_follows_the_written_table(cell, written):
    print(f"{cell}: {len(written)} written cycles")
    seq = [dict(zip(seqform.INPUTS[cell], row)) for row, _ in written]
    assert seqform.expected(cell, seq) == [q for _, q in written]


def test_rule_table_sequences_start_reset_and_hold_both_values():
    for cell in seqform.CELLS:
        bits = bits_of(cell)
        print(f"{cell}: {len(bits)} cycles, {sum(bits)} with Q = 1")
        assert bits[0] == 0 and 0 < sum(bits) < len(bits)


@pytest.mark.parametrize("cell, row, msg", [("srff", [0, 2, 0], "cycle 3"), ("tff", [0], "cycle 3"),
                                            ("srff", None, "must reset")])
def test_garbled_sequence_is_a_study_error(cell, row, msg):
    t = copy.deepcopy(table.t)
    seq = t["seqform"][f"sequence_{cell}"]
    if row is None:
        print(f"{cell}: sequence whose first cycle does not reset")
        seq[0][0] = 0
    else:
        print(f"{cell}: cycle 3 garbled to {row}")
        seq[3] = row
    with pytest.raises(StudyError, match=msg):
        seqform.sequence(rules.Rules(table.path, t), cell)


# Margin against ngspice

def test_q_margin_equals_the_measured_margin(tmp_path):

    # chosen sizing
    sz = seqform.chosen_sizing(table, "srff")
    corner = spice.corners(table)[table["corners.signed"][0]]
    pt = seqform.Point(corner, corner.vdd, table["operating.f_op"])
    bits = bits_of("srff")
    c = max(c for c in range(FROM, len(bits)) if bits[c])
    T = 1e-6 / pt.f_mhz
    print(f"srff {sz.tag()} at {corner.name}, {pt.f_mhz:g} MHz: measuring cycle {c}'s hold window")

    # deck with measurements
    # MIN and MAX take the time points inside the window only, so the rails are also found at both
    # ends of it: Q may still be rising at the window's start, and the judge interpolates there.
    text, names = seqform.deck(table, "srff", sz, pt)
    a, z = (c + 1) * T, (c + 1.5) * T
    meas = (f"meas tran vq_min min v(q) from={a:.6e} to={z:.6e}\n"
            f"meas tran vqb_max max v(qb) from={a:.6e} to={z:.6e}\n"
            f"meas tran vq_start find v(q) at={a:.6e}\nmeas tran vq_end find v(q) at={z:.6e}\n"
            f"meas tran vqb_start find v(qb) at={a:.6e}\nmeas tran vqb_end find v(qb) at={z:.6e}\n")
    assert text.count("\nquit\n") == 1
    text = text.replace("\nquit\n", "\n" + meas + "quit\n")

    # run
    t0 = time.time()
    raw = spice.run(text, tmp_path, seqform.OUT, names)
    print(f"ngspice run: {time.time() - t0:.1f} s")

    # measured margin
    log = (tmp_path / "run.log").read_text()
    found = {k: float(v) for k, v in re.findall(r"^\s*(vqb?_\w+)\s*=\s*([-+0-9.eE]+)", log, flags=re.M)}
    assert len(found) == 6, log[-2000:]
    print("measured: " + ", ".join(f"{k} = {v:.4f} V" for k, v in found.items()))
    vq_min = min(found["vq_min"], found["vq_start"], found["vq_end"])
    vqb_max = max(found["vqb_max"], found["vqb_start"], found["vqb_end"])
    lo, hi = seqform.levels_at(table, pt.vpc)
    measured = min(vq_min - hi, lo - vqb_max)

    # judged margin
    state = ("g", "gb") if sz.form == "latch" else ("q", "qb")
    cols = {"time": raw["time"], "q": raw["v(q)"], "qb": raw["v(qb)"]}
    if sz.form == "latch":
        cols["g"], cols["gb"] = raw["v(xff.g)"], raw["v(xff.gb)"]
    j = seqform.judge(cols, pt.f_mhz * 1e6, bits, FROM, CLOSE, (lo, hi), state)
    judged = j.cycles[c - FROM].q_margin
    print(f"cycle {c}: measured {measured * 1e3:.1f} mV, judged {judged * 1e3:.1f} mV")
    assert judged == pytest.approx(measured, abs=0.002)


# Stale choice of sizes

def _search_row(sz, margin):
    return {"form": sz.form, "order": sz.order, **sz.as_dict(), "area_um2": seqform.area_estimate(table, sz),
            "margin_mv": margin, "wrong_cycles": 0}


def test_a_rule_table_off_the_search_best_is_stale():
    start = seqform.start_sizing(table)
    other = seqform.sizing(start.form, start.order, {**start.as_dict(), "net_w": start.get("net_w") * 2})
    rows = [_search_row(start, 10.0), _search_row(other, 20.0)]
    t = copy.deepcopy(table.t)
    sizes = t.setdefault("sizes", {})

    # both cells at the best row
    for cell in seqform.CELLS:
        sizes[f"isq_{cell}"] = {"form": other.form, "order": other.order, **other.as_dict()}
    print("rule table at the search's best")
    assert seqform.stale_choice(rules.Rules(table.path, t), rows) == ""

    # one cell a size off, then one cell missing
    sizes["isq_tff"]["net_w"] = start.get("net_w")
    msg = seqform.stale_choice(rules.Rules(table.path, t), rows)
    print(f"one size off: {msg}")
    assert "sizes.isq_tff" in msg and "sizes.isq_srff" not in msg
    del sizes["isq_srff"]
    msg = seqform.stale_choice(rules.Rules(table.path, t), rows)
    print(f"one table missing: {msg}")
    assert "sizes.isq_srff" in msg


# Input levels

def test_input_levels_count_from_the_closing_instant_to_the_end_of_evaluation():
    seq = seqform.sequence(table, "tff")
    f_hz = 1e6
    T = 1.0 / f_hz
    t = [i * T / 40 for i in range(40 * (len(seq) + 1) + 1)]
    x = [0.9 if seq[min(int(v / T), len(seq) - 1)]["t"] else 0.1 for v in t]
    xb = [1.0 - v for v in x]

    # a dip of the true rail before the closing instant, then one inside the window
    c = next(c for c in range(FROM, len(seq)) if seq[c]["t"])
    early = t.index(min(t, key=lambda v: abs(v - (c + CLOSE / 2) * T)))
    late = t.index(min(t, key=lambda v: abs(v - (c + 0.4) * T)))
    x[early] = 0.2
    raw = {"time": t, "v(t)": x, "v(tb)": xb}
    got = seqform.input_levels(raw, "tff", seq, f_hz, FROM, CLOSE)
    print(f"dip before the closing instant only: {got}")
    assert got == {"input1_min_v": 0.9, "input0_max_v": 0.1}
    x[late] = 0.6
    got = seqform.input_levels(raw, "tff", seq, f_hz, FROM, CLOSE)
    print(f"and one inside the window: {got}")
    assert got["input1_min_v"] == 0.6


# Schematic and area estimate

def test_output_stage_diodes_are_the_flip_flops():
    text = seqform.FORMS_SPICE.read_text()
    body = text[text.index(".subckt seq_out"):text.index(".ends seq_out")]
    for cell in ("isq_srff", "isq_tff"):
        s = table[f"sizes.{cell}"]
        print(f"seq_out diodes against sizes.{cell}")
        for name, w, l in (("XMPDQ ", s["out_top_w"], s["out_top_l"]), ("XMNDQ ", s["out_bottom_w"], s["out_bottom_l"])):
            line = next(x for x in body.splitlines() if x.startswith(name))
            assert f"w={w:g}u" in line and f"l={l:g}u" in line, line

    # the capacitor on each of Q/QB as the isq_srff recipe draws out_q_area
    lv = recipe("isq_srff").levels(table)
    grid = table["kit.mfg_grid"]
    print(f"seq_out capacitors against out_q_area: recipe w {lv['w_q']:g} um, l {lv['l_cap']:g} um")
    for name, node in (("XCQ ", "Q"), ("XCQB ", "QB")):
        line = next(x for x in body.splitlines() if x.startswith(name))
        assert line.split()[1:4] == [node, "VDD", table["devices.capacitor"]], line
        assert f"w={lv['w_q']:g}u" in line and f"l={lv['l_cap']:g}u" in line, line
        for cell in ("isq_srff", "isq_tff"):
            area = table[f"sizes.{cell}"]["out_q_area"]
            assert abs(lv["w_q"] * lv["l_cap"] - area) <= lv["l_cap"] * grid / 2 + 1e-9, (cell, area)

    # the output stage's networks at out_net_l, the latch devices at the least gate length
    for cell in ("isq_srff", "isq_tff"):
        for name in ("XMNQ ", "XMNQB "):
            assert f"l={table[f'sizes.{cell}']['out_net_l']:g}u" in next(x for x in body.splitlines() if x.startswith(name))
    length = f"l={table['devices.l']:g}u"
    latch = text[text.index(".subckt seq_latch"):text.index(".ends seq_latch")]
    assert sum(1 for x in latch.splitlines() if x.startswith("XM") and length in x) == 4


def test_area_estimate_against_a_hand_sum():
    sizes = {"net_w": 0.7, "net_l": 0.13, "pair_w": 0.45, "pair_l": 0.6, "top_w": 2.0, "top_l": 0.18,
             "bottom_w": 4.75, "bottom_l": 0.28, "latch_w": 0.3, "m_area": 54.0, "g_area": 6.0,
             "out_net_w": 0.7, "out_pair_w": 0.55, "out_pair_l": 1.2}
    sz = seqform.sizing("plain", "data_low", sizes)
    got = seqform.area_estimate(table, sz)

    # isq_buf: 2 x 1/0.13, 2 x 0.4/0.7, 2 x 2/0.16, 2 x 4.75/0.22 (w x (l + 0.62)); drawn 13.92 x 7.56 um
    # with 2 x 6 um2 on Q/QB, which count 2.0 times their area as the flip-flop's capacitors do
    buf = 2 * 1 * 0.75 + 2 * 0.4 * 1.32 + 2 * 2 * 0.78 + 2 * 4.75 * 0.84
    scale = (13.92 * 7.56 - 2.0 * 2 * 6) / buf

    # plain form: master diodes 2/0.18 and 4.75/0.28, pair 0.45/0.6, 10 network devices
    # 0.7/0.13; output stage diodes 1/0.13 and 4.75/0.23, pair 0.55/1.2, networks 0.7/0.2;
    # 2 x 54 um2 on M/MB and 2 x 3 um2 on Q/QB
    ff = (2 * 2 * 0.80 + 2 * 4.75 * 0.90 + 2 * 0.45 * 1.22 + 10 * 0.7 * 0.75
          + 2 * 1 * 0.75 + 2 * 4.75 * 0.85 + 2 * 0.55 * 1.82 + 2 * 0.7 * 0.82)
    hand = scale * ff + 2.0 * (2 * 54 + 2 * 3)
    print(f"area estimate {got} um2, hand sum {hand:.1f} um2")
    assert got == pytest.approx(hand, abs=0.1)


# CI comparison

def test_compare_finds_stale_rows():
    tol = table["shmoo.check_tol_v"] * 1e3
    ref = {"cell": "srff", "form": "plain", "corner": "typ_1p20V_25C", "vpc_v": "1.2", "f_mhz": "1.1",
           "sizing": "chosen", "drivers": "full", "pass": "1", "margin_mv": "50.0", "q_margin_mv": "50.0",
           "g_margin_mv": "60.0"}
    row = {**ref, "pass": 1, "margin_mv": 50.0 + tol - 0.1, "q_margin_mv": 50.0, "g_margin_mv": 60.0}

    # within the tolerance, then just past it
    print(f"rerun {tol - 0.1:.1f} mV off the committed margin")
    assert seqform.compare([row], [ref], tol) == []
    row["margin_mv"] = 50.0 + tol + 0.1
    diffs = seqform.compare([row], [ref], tol)
    print(f"rerun {tol + 0.1:.1f} mV off: {diffs}")
    assert len(diffs) == 1 and "margin_mv" in diffs[0]

    # another verdict, a point not committed, a failed run, a row of another sizing
    assert any("pass" in d for d in seqform.compare([{**row, "pass": 0}], [ref], tol))
    assert "not in the committed CSV" in seqform.compare([{**row, "f_mhz": 1.65}], [ref], tol)[0]
    assert "run failed" in seqform.compare([{**row, "error": "no output"}], [ref], tol)[0]
    assert "not in the committed CSV" in seqform.compare([row], [{**ref, "sizing": "start"}], tol)[0]


# Bench template

def test_a_template_field_left_unfilled_is_refused(tmp_path, monkeypatch):
    p = tmp_path / "bench.sp"
    p.write_text("* bench\n@HEADER@\n@NOPE@\n.end\n")
    text, left = spice.fill(p, {"HEADER": "* header"})
    print(f"filled: {text!r}, left: {left}")
    assert "* header" in text and left == ["@NOPE@"]

    # the form bench refuses it
    monkeypatch.setattr(seqform, "BENCH", p)
    corner = spice.corners(table)[table["corners.signed"][0]]
    with pytest.raises(StudyError, match="@NOPE@"):
        seqform.deck(table, "srff", seqform.chosen_sizing(table, "srff"),
                     seqform.Point(corner, corner.vdd, table["operating.f_op"]))


# Margin against a second simulation

def test_margin_from_a_finer_trapezoidal_run_agrees_with_the_committed_one(tmp_path):
    from isophase.studies.shmoo import read_csv

    # committed margin of the chosen SR sizing at tt and f_op
    sz = seqform.chosen_sizing(table, "srff")
    corner = spice.corners(table)[table["corners.signed"][0]]
    pt = seqform.Point(corner, corner.vdd, table["operating.f_op"])
    ref = [r for r in read_csv(seqform.FORMS_CSV) if r["sizing"] == "chosen" and r["drivers"] == "full"
           and r["cell"] == "srff" and r["form"] == sz.form and r["corner"] == corner.name
           and abs(float(r["f_mhz"]) - pt.f_mhz) < 1e-9]
    assert len(ref) == 1
    committed = float(ref[0]["margin_mv"])

    # the same bench with trapezoidal integration and a quarter of the step ceiling
    t = copy.deepcopy(table.t)
    t["shmoo"]["steps_per_period"] *= 4
    finer = rules.Rules(table.path, t)
    text, names = seqform.deck(finer, "srff", sz, pt)
    assert text.count("method=gear") == 1
    text = text.replace("method=gear", "method=trap")
    t0 = time.time()
    raw = spice.run(text, tmp_path, seqform.OUT, names)
    print(f"trapezoidal run with {t['shmoo']['steps_per_period']} steps a period: {time.time() - t0:.1f} s")

    # judged as the study judges
    state = ("g", "gb") if sz.form == "latch" else ("q", "qb")
    cols = {"time": raw["time"], "q": raw["v(q)"], "qb": raw["v(qb)"]}
    if sz.form == "latch":
        cols["g"], cols["gb"] = raw["v(xff.g)"], raw["v(xff.gb)"]
    j = seqform.judge(cols, pt.f_mhz * 1e6, bits_of("srff"), FROM, CLOSE,
                      seqform.levels_at(table, pt.vpc), state)
    print(f"margin {j.margin * 1e3:.1f} mV here, {committed:.1f} mV committed")
    assert j.margin * 1e3 == pytest.approx(committed, abs=5.0)


# Finger counts and the drawn cell

def test_finger_counts_are_the_templates():
    sz = seqform.chosen_sizing(table, "srff")
    ng = seqform.finger_counts(table, sz)
    print(ng)
    # 4.75 um in the NMOS row draws as 5 fingers of 0.95 um, 0.7 um as one finger
    assert ng["out_bottom_ng"] == 5 and ng["out_net_ng"] == 1
    wide = seqform.sizing(sz.form, sz.order, {**sz.as_dict(), "bottom_w": 4.8})
    assert seqform.finger_counts(table, wide)["bottom_ng"] == 3

    # a network device taller than the recipe's NMOS row is not drawn
    tall = seqform.sizing(sz.form, sz.order, {**sz.as_dict(), "net_w": 4.0})
    with pytest.raises(seqform.StudyError, match="taller than the NMOS row"):
        seqform.finger_counts(table, tall)


def test_an_undrawable_width_is_listed_never_run(monkeypatch):
    sz = seqform.chosen_sizing(table, "srff")
    odd = seqform.sizing(sz.form, sz.order, {**sz.as_dict(), "bottom_w": 4.752})
    with pytest.raises(seqform.StudyError, match="not drawable"):
        seqform.finger_counts(table, odd)
    monkeypatch.setattr(seqform, "pool_map", lambda *a, **k: pytest.fail("ran an undrawable sizing"))
    row = seqform.evaluate(table, [odd])[0]
    print(row["note"])
    assert row["note"].startswith("not drawable") and not seqform.rankable(row)


def test_drawn_cell_stands_in_for_the_form():
    d = seqform.drawn_netlist("isq_srff_p1", "schematic")
    print(seqform.drawn_instance(d))
    # the _p1 port list names PHIB first, and its PHI pin still lands on the bench's phi
    assert seqform.drawn_instance(d) == "xff s sb r rb rst rstb q qb phib phi vdd vss isq_srff_p1"
    sz = seqform.chosen_sizing(table, "srff")
    text, _ = seqform.deck(table, "srff", sz, seqform.signed_points(table)[0], d)
    assert ".subckt isq_srff_p1" in text and "srff_plain\n" not in text
    with pytest.raises(seqform.StudyError, match="not those of the SR flip-flop"):
        seqform.drawn_instance(seqform.Drawn("isq_buf_p0", "", "schematic"))
    with pytest.raises(seqform.StudyError, match="schematic or extracted"):
        seqform.drawn_netlist("isq_srff_p0", "layout")


def test_held_clock_run_of_the_start_passes_and_a_strong_pair_fails(tmp_path):
    # the start's claim in the rule table, and the lever it names: a strong master pair holds M/MB
    # against inputs at the levels
    pt = seqform.signed_points(table)[0]
    start = seqform.start_sizing(table)
    strong = seqform.sizing(start.form, start.order, {**start.as_dict(), "pair_w": 0.6, "pair_l": 0.6})
    for name, sz, passes in (("start", start, True), ("strong pair", strong, False)):
        row = seqform.run_hold(table, sz, pt, tmp_path / name.replace(" ", "_"))
        print(f"{name}: held-clock margin {row['margin_mv']} mV, {row['wrong_cycles']} wrong {row['why']}")
        assert (row["margin_mv"] > 0) == passes and (row["wrong_cycles"] == 0) == passes
