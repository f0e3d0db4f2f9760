"""Characteriser tests."""
import math

import pytest

from isophase import charz, charz_time
from isophase.rules import load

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
                   "characteriser's PHI -> Q rise at the top slew and 10 fF, tt, is 625 ns, the chain's last stage "
                   "200 ns (the level bench's first stage, inputs exactly at the levels: 215 ns): under signoff's "
                   "walk PHI and PHIB are parked a whole step before the edge, and the flip waits 600 ns")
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
