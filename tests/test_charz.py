"""Characteriser tests."""
import dataclasses
import math
import re

import pytest

from isophase import charz, charz_time
from isophase.rules import ROOT, load

rules = load()


def ramp_wave(t0, t1, v1=1.2, n=201, t_end=40e-9):
    t = [t_end * i / (n - 1) for i in range(n)]
    v = [0.0 if x <= t0 else v1 if x >= t1 else v1 * (x - t0) / (t1 - t0) for x in t]
    return t, v


def rc_wave(t0, tau, v1=1.2, n=4001, t_end=100e-9):
    t = [t_end * i / (n - 1) for i in range(n)]
    v = [0.0 if x <= t0 else v1 * (1 - math.exp(-(x - t0) / tau)) for x in t]
    return t, v


def test_delay_on_a_ramp_is_the_hand_value():
    # The 0 to 1.2 V ramp from 10 to 20 ns crosses 0.6 V at 15 ns, 10 ns after the event at 5 ns.
    t, v = ramp_wave(10e-9, 20e-9)
    assert charz.delay(t, v, 5e-9, 0.6, True) == pytest.approx(10e-9, rel=1e-6)
    # 20-80% from 0.24 V at 12 ns to 0.96 V at 18 ns
    assert charz.transition(t, v, 0.24, 0.96, True) == pytest.approx(6e-9, rel=1e-6)


def test_delay_on_an_rc_edge_is_tau_ln2():
    tau = 10e-9
    t, v = rc_wave(20e-9, tau)
    assert charz.delay(t, v, 20e-9, 0.6, True) == pytest.approx(tau * math.log(2), rel=2e-3)
    assert charz.transition(t, v, 0.24, 0.96, True) == pytest.approx(tau * math.log(4), rel=2e-3)


def test_a_rising_edge_is_never_read_as_a_falling_one():
    t, v = ramp_wave(10e-9, 20e-9)
    with pytest.raises(charz.CharzError, match="falling"):
        charz.delay(t, v, 0.0, 0.6, False)
    assert charz.crossings(t, v, 0.6, False) == []
    # falling edge likewise
    fall = [1.2 - x for x in v]
    with pytest.raises(charz.CharzError, match="rising"):
        charz.delay(t, fall, 0.0, 0.6, True)


def test_a_waveform_that_never_crosses_fails():
    t, v = ramp_wave(10e-9, 20e-9, v1=0.5)
    with pytest.raises(charz.CharzError, match="never crosses"):
        charz.delay(t, v, 0.0, 0.6, True)
    with pytest.raises(charz.CharzError, match="never crosses"):
        charz.transition(t, v, 0.1, 0.6, True)


def test_delay_counts_only_crossings_after_the_event():
    t, v = ramp_wave(10e-9, 20e-9)
    with pytest.raises(charz.CharzError):
        charz.delay(t, v, 30e-9, 0.6, True)


def test_charge_less_standing_current():
    # 2 uA for 10 ns over a 1 uA standing current is 20 fC
    t = [0, 1e-9, 1.001e-9, 11e-9, 11.001e-9, 30e-9]
    i = [1e-6, 1e-6, 3e-6, 3e-6, 1e-6, 1e-6]
    assert charz.charge(t, i, 0.0, 30e-9) == pytest.approx(20e-15, rel=1e-3)
    assert charz.charge(t, i, 0.0, 6e-9) == pytest.approx(10e-15, rel=2e-3)


def boundary(x0):
    calls = []

    def works(x):
        calls.append(x)
        return x >= x0
    return works, calls


def test_bisection_finds_the_boundary_on_the_working_side():
    works, calls = boundary(0.3137)
    x, runs = charz.bisect(works, 0.0, 1.0, 16, 1e-3)
    assert 0.3137 <= x <= 0.3137 + 1e-3
    assert runs == len(calls)


def test_bisection_just_inside_and_just_past_its_count():
    # Narrowing [0, 1] to 1/1024 takes exactly 10 probes after the two ends.
    works, _ = boundary(0.61)
    x, _ = charz.bisect(works, 0.0, 1.0, 10, 1 / 1024)
    assert 0.61 <= x <= 0.61 + 1 / 1024
    works, _ = boundary(0.61)
    with pytest.raises(charz.CharzError, match="undecided after 9 probes"):
        charz.bisect(works, 0.0, 1.0, 9, 1 / 1024)


def test_bisection_without_a_boundary_inside_fails():
    with pytest.raises(charz.CharzError, match="fails even at the upper end"):
        charz.bisect(lambda x: False, 0.0, 1.0, 16, 1e-3)
    with pytest.raises(charz.CharzError, match="works already at the lower end"):
        charz.bisect(lambda x: True, 0.0, 1.0, 16, 1e-3)


def test_input_edge_has_the_slew_and_its_middle_at_zero():
    wave = charz.waveform()
    for slew in (10e-9, 157.7e-9):
        times, shares = charz.edge(wave, slew)
        t20 = charz._interp(0.2, shares, times)
        t80 = charz._interp(0.8, shares, times)
        assert t80 - t20 == pytest.approx(slew, rel=1e-9)
        assert charz._interp(0.5, shares, times) == pytest.approx(0.0, abs=1e-15)


def test_slew_index_tops_at_the_half_cosine_over_half_a_period():
    # The [models] waveform is the half-cosine (1 - cos(pi t)) / 2 sampled at t = i/8 and joined by
    # straight lines. Its 20% point lies between the samples 2 and 3, its 80% point between 5 and 6,
    # and the top slew is t80 - t20 of half a period at f_op.
    s = [(1 - math.cos(math.pi * i / 8)) / 2 for i in range(9)]
    t20 = (2 + (0.2 - s[2]) / (s[3] - s[2])) / 8
    t80 = (5 + (0.8 - s[5]) / (s[6] - s[5])) / 8
    slews, loads = charz.index(rules)
    half = 0.5e-6 / rules["operating.f_op"]
    assert slews[-1] == pytest.approx((t80 - t20) * half, rel=2e-3)       # the index keeps 4 digits

    # The exact half-cosine gives 0.4097 of the edge, 1.9% under the sampled one. A factor of 2
    # is far outside.
    assert not slews[-1] == pytest.approx((math.acos(-0.6) - math.acos(0.6)) / math.pi * half, rel=0.01)
    assert len(slews) <= 5 and len(loads) <= 5
    assert slews == sorted(slews) and loads == sorted(loads)


def test_waveform_missing_or_garbled_fails(tmp_path):
    with pytest.raises(charz.CharzError, match="missing"):
        charz.waveform(tmp_path / "none.toml")
    p = tmp_path / "bad.toml"
    p.write_text("[models]\nwaveform = [[0, 0], [1, 0.5]]\n")
    with pytest.raises(charz.CharzError, match="share 0 to 1"):
        charz.waveform(p)


# Projected characterisation time

@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending check:test:charz_share): reports/charz_time.csv "
                   "projects 26.5 min on 2 cores against the 20 min share (18.3 min in an earlier run, "
                   "same characteriser, another machine of the kind)")
def test_projected_time_of_the_planned_library_fits_its_share():
    head, rows = charz_time.read()
    p = charz_time.projection(rules, rows, rules["ci.cores"])
    assert p["minutes"] <= rules["ci.share_charz_min"], (
        f"planned library: {p['cells']} cells x {p['corners']} corners x {p['per_cell_corner_s']:.1f} s "
        f"= {p['minutes']:.1f} min on {rules['ci.cores']} cores, over the characteriser's share of "
        f"{rules['ci.share_charz_min']:g} min")


def test_projection_just_past_the_share_fails():
    rows = [{"cell": "x", "corner": "c", "seconds": "10", "runs": "5", "workers": "2"}]
    p = charz_time.projection(rules, rows, 2)
    n = p["cells"] * p["corners"]
    share = rules["ci.share_charz_min"] * 60
    inside = [{"cell": "x", "corner": "c", "seconds": f"{share / n * 0.999:.6f}", "runs": "5", "workers": "2"}]
    past = [{"cell": "x", "corner": "c", "seconds": f"{share / n * 1.001:.6f}", "runs": "5", "workers": "2"}]
    assert charz_time.projection(rules, inside, 2)["minutes"] <= rules["ci.share_charz_min"]
    assert charz_time.projection(rules, past, 2)["minutes"] > rules["ci.share_charz_min"]


def test_time_report_garbled_or_from_other_cores_fails(tmp_path):
    with pytest.raises(charz_time.TimeError, match="missing"):
        charz_time.read(tmp_path / "none.csv")
    p = tmp_path / "t.csv"
    p.write_text("# x\ncell,corner,seconds,runs,workers\nisq_buf_p0,c,fast,5,2\n")
    with pytest.raises(charz_time.TimeError, match="row 2"):
        charz_time.read(p)
    rows = [{"cell": "x", "corner": "c", "seconds": "10", "runs": "5", "workers": "8"}]
    with pytest.raises(charz_time.TimeError, match="other than 2 workers"):
        charz_time.projection(rules, rows, 2)


# Second simulation of one delay
# Signoff's arcs check simulates the figure again on the extracted netlist. This one holds the
# characteriser's own bench to a different bench.

def _chain_rise_delays(cells, corner, tmp_path):
    """PHI -> Q rising delays at 50% of vdd of the shmoo chain's last stage over the judged cycles.

    The stage is an isq_buf_p0 with shmoo.load_ff and no fan-out, on the half-cosine clock at f_op."""
    from isophase.studies import shmoo, spice
    pt = shmoo.Point(corner, corner.vdd, rules["operating.f_op"])
    text, names = shmoo.deck(rules, cells, pt, probes=False)
    cols = spice.run(text, tmp_path / "chain", "chain.txt", names)
    n = rules["shmoo.stages"]
    assert n % 2 == 1, "the last stage must be a _p0 stage on phi"
    t, phi, q = cols["time"], cols["v(phi)"], cols[f"v(q{n})"]
    T = 1e-6 / rules["operating.f_op"]
    t_from = (rules["shmoo.cycles"] - rules["shmoo.judged"]) * T
    half = corner.vdd / 2
    out = []
    for tp in charz.crossings(t, phi, half, True):
        if tp < t_from:
            continue
        nxt = [x for x in charz.crossings(t, q, half, True) if tp <= x <= tp + T / 2]
        if nxt:
            out.append(nxt[0] - tp)
    return out


@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending check:test:delay_vs_chain): the "
                   "characteriser's PHI -> Q rise at the top slew and 10 fF, tt, is 607 ns, the chain's last stage "
                   "193 ns: under signoff's walk PHI and PHIB are parked a whole step before the edge, and the "
                   "flip waits about 600 ns")
def test_phi_to_q_delay_against_the_shmoo_chain(tmp_path):
    """PHI -> Q rise at the top slew and the chain's load against the shmoo chain's last stage, tt.

    The chain is a different bench (a real driving stage, the half-cosine clock at f_op, a hold of
    half a period) on the schematic netlist of the rule table's sizes. Within 30%, a factor of 2
    fails, and so does the falling delay, which differs from the rising one by more than 2x."""
    from isophase.studies import shmoo, spice
    C = spice.corners(rules)
    corner = C[rules["corners.signed"][0]]
    sizes = shmoo.read_sizes(rules)
    cells = shmoo.schematic_cells(sizes, shmoo.fingers_of(rules, sizes))
    chain = _chain_rise_delays(cells, corner, tmp_path)
    assert len(chain) >= 2, "the chain's last stage rose in fewer than two judged cycles"
    slews, _ = charz.index(rules)
    b = charz.bench(rules, "isq_buf_p0", corner, 0.5e-6 / rules["operating.f_op"], netlist=cells.p0)
    charz._init(str(tmp_path / "charz"))
    rise = charz._delay_task((b, "PHI", 1, slews[-1], rules["shmoo.load_ff"] * 1e-15))
    fall = charz._delay_task((b, "PHI", 0, slews[-1], rules["shmoo.load_ff"] * 1e-15))
    assert rise["ok"] and fall["ok"], (rise.get("error"), fall.get("error"))
    c = sum(chain) / len(chain)
    print(f"PHI -> Q rise: chain {c * 1e9:.1f} ns ({len(chain)} cycles), characteriser "
          f"{rise['dq'] * 1e9:.1f} ns; fall {fall['dq'] * 1e9:.1f} ns")
    assert rise["dq"] == pytest.approx(c, rel=0.30)
    assert not fall["dq"] == pytest.approx(c, rel=0.30), "the falling delay is as near as the rising one"


def test_physical_pin_capacitance_against_the_hand_sum(tmp_path, monkeypatch):
    """Charge over swing of PHI and PHIB of tests/cases/charz_caps.spice against the hand sums.

    The hand sums of the capacitors on each pin, the other pins held, are 0.17 fF and 0.09 fF.
    A factor of 2 or the two pins swapped fails."""
    from pathlib import Path
    from isophase.studies import spice
    case = Path(__file__).parent / "cases" / "charz_caps.spice"
    monkeypatch.setattr(charz, "ports_of", lambda cell: ["PHI", "PHIB", "VDD", "VSS"])
    (tmp_path / "charz_caps.spice").write_text(case.read_text())
    monkeypatch.setattr(charz, "EXTRACTED", tmp_path)
    charz._init(str(tmp_path / "runs"))
    corner = spice.corners(rules)[rules["corners.signed"][0]]
    result = charz._phys_cap_task((rules, "charz_caps", corner))
    assert result["ok"], result.get("error")
    assert result["cap"]["PHI"] == pytest.approx(0.17e-15, rel=0.02)
    assert result["cap"]["PHIB"] == pytest.approx(0.09e-15, rel=0.02)


def test_physical_pin_capacitance_without_a_netlist_fails(tmp_path, monkeypatch):
    from isophase.studies import spice
    monkeypatch.setattr(charz, "EXTRACTED", tmp_path)
    charz._init(str(tmp_path / "runs"))
    r = charz._phys_cap_task((rules, "isq_fill1", spice.corners(rules)[rules["corners.signed"][0]]))
    assert not r["ok"] and "missing" in r["error"]


def test_works_holds_the_levels_and_the_glitch_limit():
    """Signoff's sense of a stored value, just inside and just past each limit.

    The value ends within 30% of the level swing of its level and, where it stands, never moves
    half the swing away."""
    b = charz.Bench("x", None, "", [], 0.4, 0.8, None, 1e-6, 1e-9, rules["latch.load_ff"] * 1e-15)
    sw = 0.4

    def cols(q, qb):
        return {"time": [0.0, 1.0, 2.0], "v(q)": q, "v(qb)": qb}
    assert charz.works(b, cols([0.1, 0.2, 0.8 - 0.299 * sw], [0.9, 0.5, 0.4]), 1, False)
    assert not charz.works(b, cols([0.1, 0.2, 0.8 - 0.301 * sw], [0.9, 0.5, 0.4]), 1, False)
    assert not charz.works(b, cols([0.8, 0.8 - 0.501 * sw, 0.8], [0.4, 0.4, 0.4]), 1, True)
    assert charz.works(b, cols([0.8, 0.8 - 0.499 * sw, 0.8], [0.4, 0.4, 0.4]), 1, True)


def test_committed_steps_fall_back_without_a_matching_liberty(tmp_path, monkeypatch):
    from isophase.studies import spice
    corner = spice.corners(rules)[rules["corners.signed"][0]]
    slews, loads = charz.index(rules)
    base = 0.5e-6 / rules["operating.f_op"]
    monkeypatch.setattr(charz, "ROOT", tmp_path)                     # no lib/ there
    assert charz.committed_steps(rules, "isq_buf_p0", corner, loads, base) == ([base] * len(loads), base / 200)
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / f"isophase_{corner.name}.lib").write_text("library (x) { garbled")
    assert charz.committed_steps(rules, "isq_buf_p0", corner, loads, base)[0] == [base] * len(loads)


# Cell descriptions

def test_descriptions_from_the_rule_table():
    """Kind, data pairs and swings of the logic cells, and the buffer's walks as it always took them."""
    for cell, kind, data in (("isq_buf_p0", "latch", ("A",)), ("isq_buf_p1", "latch", ("A",)),
                             ("isq_srff_p0", "ff", ("S", "R", "RST")), ("isq_srff_p1", "ff", ("S", "R", "RST"))):
        d = charz.describe(rules, cell, charz.ports_of(cell))
        print(f"{cell}: {d.kind}, data {' '.join(d.data)}, full swing {' '.join(sorted(d.full_swing & set(d.data)))}")
        assert (d.kind, d.data) == (kind, data)
    d = charz.describe(rules, "isq_srff_p0", charz.ports_of("isq_srff_p0"))
    assert d.pair == {"PHI": "PHIB", "S": "SB", "R": "RB", "RST": "RSTB"} and {"RST", "RSTB"} <= d.full_swing

    # Buffer, (A, PHI) a step: Q held 0 and A = 1 before PHI rises, open before A moves, the leakage states
    buf = charz.describe(rules, "isq_buf_p0", charz.ports_of("isq_buf_p0"))
    assert charz.arc_trial(buf, "PHI", 1, charz.sides(buf, "PHI", 1)[0], 1e-9, 1e-15).path == [(0, 1), (0, 0), (1, 0)]
    assert charz.arc_trial(buf, "PHI", 0, charz.sides(buf, "PHI", 0)[0], 1e-9, 1e-15).path == [(1, 1), (1, 0), (0, 0)]
    assert charz.arc_trial(buf, "A", 1, charz.sides(buf, "A", 1)[0], 1e-9, 1e-15).path == [(0, 1)]
    assert charz.leak_states(buf) == [("PHI & A", [(1, 1)]), ("PHI & !A", [(0, 1)]), ("!PHI & A", [(1, 1), (1, 0)])]

    # Flip-flop, (S, R, RST, PHI) a step: reset, PHI falls, the inputs move, the master evaluates, PHI falls
    assert charz.arc_trial(d, "PHI", 1, ((1, 0, 0), (1, 0, 0)), 1e-9, 1e-15).path == \
        [(1, 0, 1, 1), (1, 0, 1, 0), (1, 0, 0, 0), (1, 0, 0, 1)]
    assert [len(charz.sides(d, "PHI", q)) for q in (1, 0)] == [2, 5]
    assert charz.constraint_state(d, "S", 1) == (0, (0, 0, 0), (1, 0, 0))       # Q = 0 stands unless S is stored
    assert charz.constraint_state(d, "R", 0) == (1, (0, 1, 0), (0, 0, 0))       # R falling keeps a stored 1


@pytest.mark.parametrize("ports, msg", [
    ("S SB R RB RST RSTB X Q QB PHI PHIB VDD VSS", "isq_srff_p0: port X: not an input signal"),
    ("S R RB RST RSTB Q QB PHI PHIB VDD VSS", "isq_srff_p0: port S: no complement SB"),
    ("S SB R RB RST RSTB Q PHI PHIB VDD VSS", "isq_srff_p0: ports .*: no QB"),
    ("A AB Q QB PHI PHIB VDD VSS", r"isq_srff_p0: port A: phases none/none in \[phases.isq_srff\]")])
def test_a_cell_whose_ports_cannot_be_placed_fails_by_name(monkeypatch, ports, msg):
    monkeypatch.setattr(charz, "ports_of", lambda cell: ports.split())
    corner = charz.spice.corners(rules)[rules["corners.signed"][0]]
    with pytest.raises(charz.CharzError, match=msg) as e:
        charz.bench(rules, "isq_srff_p0", corner, 1e-6, netlist="")
    print(e.value)


def test_a_cell_without_a_function_fails_by_name(monkeypatch):
    monkeypatch.setattr(charz, "ports_of", lambda cell: "A AB B BB Q QB PHI PHIB VDD VSS".split())
    with pytest.raises(charz.CharzError, match="isq_nand2_p0: no function of isq_nand2") as e:
        charz.describe(rules, "isq_nand2_p0", charz.ports_of("isq_nand2_p0"))
    print(e.value)


# Failed runs

STUCK = """.subckt isq_buf_p0 A AB Q QB PHI PHIB VDD VSS
rq Q VSS 1meg
rqb QB VDD 1meg
.ends isq_buf_p0
"""


def test_an_unparsed_or_failed_run_fails_never_a_zero(tmp_path, monkeypatch):
    """A run that ngspice refuses, output it can't read, and an output that never moves are errors."""
    corner = charz.spice.corners(rules)[rules["corners.signed"][0]]
    slews, loads = charz.index(rules)
    charz._init(str(tmp_path / "runs"))

    # ngspice refuses an unknown device model
    b = charz.bench(rules, "isq_buf_p0", corner, 1e-6, netlist=STUCK.replace("rq Q VSS 1meg", "xq Q VSS nokit_res"))
    r = charz._delay_task((b, "PHI", 1, slews[0], loads[0]))
    print("refused deck:", r["error"][:160])
    assert not r["ok"] and "PHI arc, Q -> 1 from A=1" in r["error"]

    # Outputs tied to the rails never cross
    b = charz.bench(rules, "isq_buf_p0", corner, 1e-6, netlist=STUCK)
    r = charz._delay_task((b, "PHI", 1, slews[0], loads[0]))
    print("stuck output:", r["error"])
    assert not r["ok"] and "Q does not rise" in r["error"]
    c = charz._constraint_task((b, "setup", "A", 1, 16, 0.2e-9, loads[0]))
    print("stuck setup:", c["error"])
    assert not c["ok"] and "fails even at the upper end" in c["error"]
    with pytest.raises(charz.CharzError, match="Q does not rise"):
        charz._fail([{"ok": True}, r])

    # Output that can't be read: a row cut short
    def garbled(deck, folder, out, names, timeout_s=1800):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / out).write_text(" ".join(names) + "\n" + " ".join("0" for _ in names) + "\n1 2\n")
        return charz.spice.read_wrdata(folder / out, names)
    monkeypatch.setattr(charz.spice, "run", garbled)
    r = charz._delay_task((b, "A", 0, slews[0], loads[0]))
    print("garbled output:", r["error"])
    assert not r["ok"] and "fields, header has" in r["error"]
    r = charz._leak_task((b, "PHI & A", [(1, 1)], rules["charz.leakage_gmin"]))
    assert not r["ok"] and "leakage when PHI & A" in r["error"]


# Flip-flop against a plain deck
# The schematic of isq_srff_p0 at tt. Its data pairs swing full here, as RST does: at the rule
# table's levels the master of this sizing does not flip from S = high_min after a held state, so
# Q never rises in a walk.

STEP = 1e-6                      # walk step of these runs (s), over 4 delays + 5 transitions of the cell


def srff_bench():
    corner = charz.spice.corners(rules)["typ_1p20V_25C"]
    b = charz.bench(rules, "isq_srff_p0", corner, STEP, netlist=(ROOT / "cells" / "isq_srff_p0.spice").read_text())
    return dataclasses.replace(b, lo=0.0, hi=corner.vdd)


def plain_deck(b, path, events, load, stop, measures):
    """A deck of the cell with hand-built PWL sources: each vector of `path` (S, R, RST, PHI) held
    STEP, straight edges of b.quick between them, then `events` (pin, 50% time, slew, rising) on the
    [models] waveform, `load` on Q and QB, and `measures` printed by .meas as 'name = value'."""
    times, shares = charz.waveform()

    def time_at(share):
        return next(t0 + (share - s0) / (s1 - s0) * (t1 - t0)
                    for t0, t1, s0, s1 in zip(times, times[1:], shares, shares[1:]) if s0 <= share <= s1)

    # Sources: path edges as straight ramps, events on the waveform scaled to their 20-80% time
    vdd = b.corner.vdd
    lines = ["* plain deck: isq_srff_p0 schematic", charz.header(b), b.netlist.strip(),
             "xdut s sb r rb rst rstb q qb phi phib vdd vss isq_srff_p0", f"vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    for k, pin in enumerate(("S", "R", "RST", "PHI")):
        low, high = (0.0, vdd) if pin in ("RST", "PHI") else (b.lo, b.hi)
        level = path[0][k]
        points = [(0.0, level)]
        for n in range(1, len(path)):
            if path[n][k] != level:
                length = b.quick / 0.6
                points += [(n * STEP - length / 2, level), (n * STEP + length / 2, path[n][k])]
                level = path[n][k]
        for name, middle, slew, rising in events:
            if name == pin:
                scale = slew / (time_at(0.8) - time_at(0.2))
                points += [(middle + (t - time_at(0.5)) * scale, s if rising else 1 - s) for t, s in zip(times, shares)]
        points.append((stop * 1.01, points[-1][1]))
        for name, inverted in ((pin, False), (pin + "B", True)):
            pwl = " ".join(f"{t:.12g} {low + (high - low) * ((1 - s) if inverted else s):.6g}" for t, s in points)
            lines.append(f"v{name.lower()} {name.lower()} 0 pwl({pwl})")

    # Loads, analysis and measurements
    lines += [f"cq q 0 {load:.6g}", f"cqb qb 0 {load:.6g}",
              ".option klu method=gear reltol=1e-4 abstol=1e-14",
              f".tran 0.1n {stop:.12g} 0 1n", *measures, ".end"]
    return "\n".join(lines) + "\n"


def measured(log, name):
    m = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
    assert m, f"{name} not printed:\n{log[-2000:]}"
    return float(m.group(1))


def test_ff_phi_to_q_delay_against_a_plain_deck(tmp_path):
    """PHI -> Q rise at the middle grid point (47.44 ns, 5 fF), within 2% of a plain deck's meas."""
    b = srff_bench()
    slews, loads = charz.index(rules)
    slew, load = slews[2], loads[2]
    assert load == pytest.approx(5e-15)
    path = [(1, 0, 1, 1), (1, 0, 1, 0), (1, 0, 0, 0), (1, 0, 0, 1)]       # reset, PHI falls, set, PHI rises
    assert charz.arc_trial(b.description, "PHI", 1, ((1, 0, 0), (1, 0, 0)), slew, load).path == path
    charz._init(str(tmp_path / "charz"))
    r = charz._delay_task((b, "PHI", 1, slew, load, ((1, 0, 0), (1, 0, 0))))
    assert r["ok"], r.get("error")

    # PHI falls at the end of the walk plus the edge's length, as in the characteriser
    length = charz.ramp(b.wave, slew)
    middle = len(path) * STEP + length
    stop = middle + length + STEP
    half = b.corner.vdd / 2
    deck = plain_deck(b, path, [("PHI", middle, slew, False)], load, stop,
                      [f".meas tran d_phi_q trig v(phi) val={half} fall=1 td={middle - length:.12g} "
                       f"targ v(q) val={half} rise=1 td={middle - length:.12g}"])
    d = measured(charz._run_text(tmp_path / "plain", deck), "d_phi_q")
    print(f"PHI -> Q rise at {slew * 1e9:.2f} ns, {load * 1e15:.3g} fF: characteriser {r['dq'] * 1e9:.3f} ns, "
          f"plain deck d_phi_q = {d * 1e9:.3f} ns")
    assert r["dq"] == pytest.approx(d, rel=0.02)


def test_ff_setup_of_s_against_a_plain_deck(tmp_path):
    """Setup of S rising: a plain deck stores the 1 with S at the setup before PHI falls and keeps
    the 0 with S 30% short of it."""
    b = srff_bench()
    slews, loads = charz.index(rules)
    charz._init(str(tmp_path / "charz"))
    r = charz._constraint_task((b, "setup", "S", 1, rules["charz.bisect_steps"], rules["charz.bisect_tol_ns"] * 1e-9,
                                loads[0]))
    assert r["ok"], r.get("error")
    setup = r["value"]
    print(f"setup of S rising: {setup * 1e9:.2f} ns ({r['runs']} runs)")
    assert setup > 0

    # Q = 0 stands with S = 0 after a reset, then S rises and PHI falls `gap` later
    path = [(0, 0, 1, 1), (0, 0, 1, 0), (0, 0, 0, 0), (0, 0, 0, 1)]
    length = charz.ramp(b.wave, b.quick)
    moves = len(path) * STEP + length
    swing = b.hi - b.lo
    for gap, stored in ((setup, 1), (0.7 * setup, 0)):
        stop = moves + gap + length + STEP
        deck = plain_deck(b, path, [("S", moves, b.quick, True), ("PHI", moves + gap, b.quick, False)], loads[0], stop,
                          [f".meas tran q_end find v(q) at={stop:.12g}", f".meas tran qb_end find v(qb) at={stop:.12g}"])
        log = charz._run_text(tmp_path / "plain", deck)
        q, qb = measured(log, "q_end"), measured(log, "qb_end")
        print(f"S {gap * 1e9:.2f} ns before PHI falls: q_end = {q:.3f}, qb_end = {qb:.3f}")
        if stored:
            assert q > b.hi - 0.3 * swing and qb < b.lo + 0.3 * swing
        else:
            assert q < b.lo + 0.3 * swing and qb > b.hi - 0.3 * swing


# Flip-flop Liberty

def test_ff_liberty_from_figures(tmp_path, monkeypatch):
    """library() of made-up figures of isq_srff_p0: an ff on PHI falling with its arcs and constraints,
    read back and checked against required()."""
    from isophase import liberty
    monkeypatch.setattr(charz, "_area", lambda rules, cell: 250.0)
    slews, loads = charz.index(rules)
    d = charz.describe(rules, "isq_srff_p0", charz.ports_of("isq_srff_p0"))
    res = charz.CellResult("isq_srff_p0", d, charz.ports_of("isq_srff_p0"))
    for q in (1, 0):
        for i in range(len(slews)):
            for j in range(len(loads)):
                res.delay[("PHI", q, i, j)] = {"dq": (50 + i + j) * 1e-9, "sq": 60e-9, "dqb": (40 + i) * 1e-9,
                                               "sqb": 70e-9, "e": 1e-15}
    for k, p in enumerate(d.data):
        for x in (1, 0):
            res.setup[(p, x)], res.hold[(p, x)] = (70 + k + x) * 1e-9, (-50 - k - x) * 1e-9
    res.cap = {p: 1e-15 for p in ("S", "SB", "R", "RB", "RST", "RSTB")} | {"PHI": 26e-15, "PHIB": 25e-15}
    res.leak = [(w, 1.5e-13) for w, _ in charz.leak_states(d)]
    corner = charz.spice.corners(rules)["typ_1p20V_25C"]
    out = tmp_path / "t.lib"
    arcs, cons = charz.required([res])
    liberty.write_checked(charz.library(rules, corner, [res]), out, required_arcs=arcs, required_constraints=cons)
    text = out.read_text()
    print(f"required arcs {arcs['isq_srff_p0']}, constraints {cons['isq_srff_p0']}")
    assert 'clocked_on : "!PHI";' in text and 'next_state : "!RST & (S | (!R & IQ))";' in text
    assert "latch (" not in text and "min_pulse_width" not in text and "timing_type : combinational" not in text
    tree = liberty.read(text, str(out))
    got = {(a["pin"], a["timing_type"]) for a in liberty.arcs(tree, "isq_srff_p0")}
    assert got == {("Q", "falling_edge"), ("QB", "falling_edge")} | \
        {(p, f"{k}_falling") for p in ("S", "R", "RST") for k in ("setup", "hold")}
    pins = [p.name for p in liberty.cell(tree, "isq_srff_p0").groups("pin")]
    assert pins == ["S", "SB", "R", "RB", "RST", "RSTB", "PHI", "PHIB", "Q", "QB"]


def test_step_rounds_settle_where_a_longer_step_asks_for_a_shorter_one():
    # the asked step as isq_srff_p0 at ss gave it in a characteriser run: about 1450 ns, falling
    # by 0.7 ns for each ns of a longer used step
    def asked(x):
        return 1450e-9 - 0.7 * (x - 1450e-9)

    for label, update in (("plain", lambda rnd, u, q, a, aq: (list(a), aq)), ("mean", charz.next_steps)):
        used, quick, moved = [455e-9], 1e-9, None
        for rnd in range(rules["charz.step_rounds"]):
            new = [asked(x) for x in used]
            moved = abs(new[0] / used[0] - 1)
            if moved < rules["charz.step_tol"]:
                break
            used, quick = update(rnd, used, quick, new, quick)
        print(f"{label}: {rnd + 1} rounds, {moved * 100:.2f}% apart")
        assert (moved < rules["charz.step_tol"]) == (label == "mean")


def test_recorded_steps_round_trip_and_garbled_line(tmp_path):
    lib = tmp_path / "isophase_nokit.lib"
    res = [charz.CellResult("isq_x_p0", steps=[600e-9, 610e-9], quick=3e-9)]
    charz.write_steps(res, lib)
    print(charz.steps_path(lib).read_text())
    got = charz.recorded_steps("isq_x_p0", lib, 2)
    assert got[0] == pytest.approx([600e-9, 610e-9]) and got[1] == pytest.approx(3e-9)

    # a cell not recorded, or recorded with another load count, starts from the tables
    assert charz.recorded_steps("isq_y_p0", lib, 2) is None
    assert charz.recorded_steps("isq_x_p0", lib, 5) is None
    charz.steps_path(lib).write_text("isq_x_p0 600 six 3\n")
    with pytest.raises(charz.CharzError, match="unreadable"):
        charz.recorded_steps("isq_x_p0", lib, 2)


# RST window

def test_window_constraints_are_the_hand_values():
    # window [1.05, 1.25] at 1.1 MHz: the last edge 0.5 T before PHI's half fall at 0.75 T, the
    # next first edge 0.05 T after the following trough, 0.3 T after it
    assert rules["heldrun.rst_window"] == [1.05, 1.25] and rules["operating.f_op"] == 1.1
    setup, hold = charz.window_constraints(rules)
    print(f"setup {setup * 1e9:.3f} ns, hold {hold * 1e9:.3f} ns")
    assert setup == pytest.approx(454.545e-9, abs=1e-12)
    assert hold == pytest.approx(272.727e-9, abs=1e-12)


def test_widen_keeps_the_larger_value_in_either_order():
    setup, hold = charz.widen({1: 500e-9, 0: 100e-9}, {1: -90e-9, 0: 300e-9}, 454e-9, 227e-9)
    print(setup, hold)
    assert setup == {1: 500e-9, 0: 454e-9}
    assert hold == {1: 227e-9, 0: 300e-9}


def test_a_garbled_window_fails():
    import copy
    for bad in ([1.25, 1.0], [0.9, 1.2], [1.0], [1.0, 1.6]):
        r = copy.deepcopy(rules)
        r.t["heldrun"]["rst_window"] = bad
        print(bad)
        with pytest.raises(charz.CharzError, match="heldrun.rst_window"):
            charz.window_constraints(r)


def test_committed_liberty_gives_rst_the_window():
    from isophase import liberty as L
    setup, hold = charz.window_constraints(rules)
    for corner in rules["corners.signed"]:
        path = ROOT / "lib" / f"isophase_{corner}.lib"
        text = path.read_text()
        tree = L.read(text, str(path))
        for cell in ("isq_srff_p0", "isq_srff_p1"):
            pin = next(p for p in L.cell(tree, cell, str(path)).groups("pin") if p.name == "RST")
            body = text[text.index(f"cell ({cell})"):]
            body = body[body.index("pin (RST)"):body.index("pin (RSTB)")]
            values = {kind: [float(v) for v in re.findall(r"values \(\s*\"([-0-9.eE+]+)\"\s*\)",
                                                          body[body.index(f"timing_type : {kind}"):])[:2]]
                      for kind in ("setup_falling", "hold_falling")}
            print(corner, cell, pin.name, values)
            assert min(values["setup_falling"]) >= setup * 1e9 - 1e-3
            assert min(values["hold_falling"]) >= hold * 1e9 - 1e-3
