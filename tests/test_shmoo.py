"""Shmoo and sizing study tests."""
import copy
import math
import tomllib

import pytest

from isophase.rules import ROOT, Rules, load
from isophase.studies import shmoo, spice
from isophase.studies.shmoo import StudyError
from isophase.studies.spice import SimError

rules = load()
F = 1e6
stages = 5
cycles = 12


def chain(bits=None, f=F, n=stages, hi=0.95, lo=0.2, stuck=None, swapped=None, late=None, samples=40):
    """Ideal chain waveforms: stage k takes its bit mid evaluate window and keeps it to the next middle.

    stuck is a stage held at 1, swapped a stage with Q and QB exchanged, and late is (stage, V),
    a held 1 that sags to V at the end of every hold window.
    """
    bits = bits if bits is not None else shmoo.bits_for(cycles)
    T = 1 / f
    t = [i * T / samples for i in range(cycles * samples + 1)]
    cols = {"time": t}
    for k in range(1, n + 1):
        q, qb = [], []
        for x in t:
            # evaluate window of cycle c for stage k: [(c + (k-1)/2) T, (c + 1/2 + (k-1)/2) T]
            c = math.floor(x / T - (k - 1) / 2 - 0.25)
            b = bits[c] if 0 <= c < len(bits) else 0
            if stuck == k:
                b = 1
            v1 = hi
            if late and late[0] == k:
                ph = (x / T - (k - 1) / 2 - 0.5) % 1.0       # 0 at the end of evaluation
                v1 = hi - (hi - late[1]) * min(ph, 0.5) / 0.5
            vq, vqb = (v1, lo) if b else (lo, v1)
            if swapped == k:
                vq, vqb = vqb, vq
            q.append(vq)
            qb.append(vqb)
        cols[f"q{k}"], cols[f"q{k}b"] = q, qb
    return cols


def judge(cols, levels=None, n=stages):
    """Judge at F and Vpc 1.2 V over the last 5 hold windows, with a least Q - QB of 0.1 x Vpc."""
    return shmoo.judge(cols, F, 1.2, n, shmoo.bits_for(cycles), 5, 0.1, levels)


# Cascade judge

def test_working_chain_passes():
    j = judge(chain(), levels=(0.3, 0.8))
    assert j.passed and j.cascade and j.depth == stages
    assert j.held1_min == pytest.approx(0.95) and j.held0_max == pytest.approx(0.2)
    assert len(j.windows) == stages * 5


def test_stuck_stage_fails():
    j = judge(chain(stuck=3))
    assert not j.passed and not j.cascade and j.depth == 2
    assert "stage 3" in j.why


def test_swapped_sense_fails():
    j = judge(chain(swapped=4))
    assert not j.passed and j.depth == 3 and j.diff_min < 0


def test_chain_one_stage_short_fails():
    with pytest.raises(StudyError, match="q5"):
        judge(chain(n=stages - 1))


def test_levels_just_inside_and_just_past():
    # Held 1 sagging to 0.80 V: passes a lowest 1 of 0.80, fails 0.801
    cols = chain(late=(2, 0.80))
    assert judge(cols, levels=(0.3, 0.80)).passed
    j = judge(cols, levels=(0.3, 0.801))
    assert not j.passed and j.cascade and j.depth == 1

    # Held 0 of 0.2 V: passes a highest 0 of 0.2, fails 0.199
    assert judge(chain(), levels=(0.2, 0.8)).passed
    assert not judge(chain(), levels=(0.199, 0.8)).passed


def test_diff_min_just_inside_and_just_past():
    # Q - QB of 0.12 V: diff_min 0.1 x 1.2 V = 0.12 V passes, 0.121 fails
    cols = chain(hi=0.62, lo=0.5)
    assert shmoo.judge(cols, F, 1.2, stages, shmoo.bits_for(cycles), 5, 0.1 - 1e-9, None).cascade
    assert not shmoo.judge(cols, F, 1.2, stages, shmoo.bits_for(cycles), 5, 0.121 / 1.2, None).cascade


def test_judge_refuses_short_or_garbled_output():
    cols = chain()
    short = {k: v[: len(v) // 3] for k, v in cols.items()}
    with pytest.raises(StudyError, match="hold windows"):
        judge(short)
    bad = dict(cols)
    bad["q2"] = cols["q2"][:-1]
    with pytest.raises(StudyError, match="length"):
        judge(bad)
    with pytest.raises(StudyError, match="time"):
        judge({k: v for k, v in cols.items() if k != "time"})
    back = dict(cols)
    back["time"] = list(reversed(cols["time"]))
    with pytest.raises(StudyError, match="increasing"):
        judge(back)


# Output reader and ngspice run

def test_read_wrdata(tmp_path):
    p = tmp_path / "o.txt"
    p.write_text("time v(a)\n0 1\n1e-9 2\n2e-9 3\n")
    assert spice.read_wrdata(p, ["time", "v(a)"])["v(a)"] == [1, 2, 3]
    with pytest.raises(SimError, match="lacks v\\(b\\)"):
        spice.read_wrdata(p, ["v(b)"])
    p.write_text("time v(a)\n0 1\n1e-9 x\n2e-9 3\n")
    with pytest.raises(SimError, match="not a number"):
        spice.read_wrdata(p, ["v(a)"])
    p.write_text("time v(a)\n0 1\n1e-9\n2e-9 3\n")
    with pytest.raises(SimError, match="fields"):
        spice.read_wrdata(p, ["v(a)"])
    p.write_text("time v(a)\n0 1\n1e-9 nan\n2e-9 3\n")
    with pytest.raises(SimError, match="finite"):
        spice.read_wrdata(p, ["v(a)"])
    with pytest.raises(SimError, match="no output"):
        spice.read_wrdata(tmp_path / "none.txt", ["v(a)"])


def test_run_fails_on_an_ngspice_error(tmp_path):
    deck = "* broken\nr1 a 0 1k\nxq a b nosuchcell\n.control\ntran 1n 10n\nwrdata o.txt v(a)\nquit\n.endc\n.end\n"
    with pytest.raises(SimError):
        spice.run(deck, tmp_path, "o.txt", ["v(a)"])


def test_run_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimError, match="not on PATH"):
        spice.run("* x\n.end\n", tmp_path, "o.txt", ["v(a)"])


# f_max bisection and f_op

ladder = [0.5, 1, 2, 4, 8, 16, 32]


def test_fmax_bisection_boundaries():
    for edge in ladder:
        fm, runs = shmoo.fmax_on_ladder(lambda f: f <= edge, ladder, 3)
        assert fm == edge and runs <= 4
    assert shmoo.fmax_on_ladder(lambda f: False, ladder, 3) == (0.0, 1)

    # Edge just below a rung: the rung under it
    assert shmoo.fmax_on_ladder(lambda f: f < 4, ladder, 3)[0] == 2


def test_fmax_undecided_fails():
    with pytest.raises(StudyError, match="undecided"):
        shmoo.fmax_on_ladder(lambda f: f <= 8, ladder, 1)


def test_choose_f_op_least_in_both_orders():
    a = shmoo.choose_f_op({"typ_1p20V_25C": 1.41, "slow_1p08V_125C": 2.38}, 1.5)
    b = shmoo.choose_f_op({"typ_1p20V_25C": 2.38, "slow_1p08V_125C": 1.41}, 1.5)
    assert a == b == pytest.approx(0.94)
    assert shmoo.choose_f_op({"a": 3.0, "b": 0.0}, 1.5) == 0.0

    # Keep a two-digit value, round just under it down
    assert shmoo.choose_f_op({"a": 1.5}, 1.5) == pytest.approx(1.0)
    assert shmoo.choose_f_op({"a": 1.4999}, 1.5) == pytest.approx(0.99)
    with pytest.raises(StudyError):
        shmoo.choose_f_op({}, 1.5)


def test_ladder_from_rule_table():
    lad = shmoo.ladder(rules)
    assert lad[0] == rules["shmoo.ladder_lo_mhz"]
    assert len(lad) == rules["shmoo.ladder_per_octave"] * rules["shmoo.ladder_octaves"] + 1
    assert all(b > a for a, b in zip(lad, lad[1:]))
    assert 2 ** rules["shmoo.search_steps"] > len(lad)


# Netlists, bench and CI comparison

def test_sized_schematic_sets_every_role():
    s = {"wn": 3.0, "wp": 0.7, "wd_top": 5.0, "wd_bot": 6.0, "ln": 0.14, "lp": 0.6, "ld_top": 0.3, "ld_bot": 0.2}
    txt = shmoo.sized_schematic(shmoo.SCHEMATIC.read_text(), s, {"wn": 1, "wp": 1, "wd_top": 2, "wd_bot": 3})
    devs = {l.split()[0]: l for l in txt.splitlines() if l.startswith("XM")}
    for name, key in shmoo.ROLE.items():
        assert f"w={s[key]:g}u" in devs[name]
        assert f"l={s[shmoo.LENGTH[key]]:g}u" in devs[name]
    assert "ng=3" in devs["XMNDQ"] and "ng=2" in devs["XMPDQB"]
    with pytest.raises(StudyError, match="missing"):
        shmoo.sized_schematic(shmoo.SCHEMATIC.read_text().replace("XMNDQB", "* gone"), s)


def test_sized_schematic_draws_the_capacitors_asked_or_none():
    s = shmoo.read_sizes(rules)
    for cap in ((3.67, 2.18), (1.5, 2.0)):
        txt = shmoo.sized_schematic(shmoo.SCHEMATIC.read_text(), s, None, cap)
        caps = [l for l in txt.splitlines() if l.split()[:1] and l.split()[0] in shmoo.CAPACITORS]
        print("capacitors drawn at", cap, ":", caps)
        assert len(caps) == 2 and all(f"w={cap[0]:g}u l={cap[1]:g}u" in l for l in caps)
        assert [l.split()[1] for l in caps] == ["Q", "QB"]
        assert txt.index(caps[-1]) < txt.index(".ends")
    txt = shmoo.sized_schematic(shmoo.SCHEMATIC.read_text(), s, None, None)
    assert "dpantenna" not in "\n".join(l for l in txt.splitlines() if not l.startswith("*"))


def test_models_include_the_diode_models_only_with_a_dpantenna():
    c = spice.corners(rules)["typ_1p20V_25C"]
    bare = spice.models(c, "XM1 d g s b sg13_lv_nmos w=1u l=0.13u\n* dpantenna in a comment\n")
    with_cap = spice.models(c, "XC1 q vdd dpantenna w=1u l=1u\n")
    print(bare, with_cap, sep="\n")
    assert "diodes.lib" not in bare and bare == spice.header(c)
    assert with_cap.startswith(spice.header(c)) and str(spice.diodes_lib()) in with_cap


def test_deck_fills_every_field_and_stage_parity():
    C = spice.corners(rules)
    cells = shmoo.schematic_cells(shmoo.read_sizes(rules))
    text, names = shmoo.deck(rules, cells, shmoo.Point(C["slow_1p08V_125C"], 1.5, 2.0))
    import re
    assert not re.findall(r"@[A-Z_]+@", text)
    assert ".param vpc=1.5 f=2e+06 vddw=1.5" in text           # VDD is max(corner vdd, Vpc)
    assert "mos_ss" in text and ".temp 125" in text
    for k in range(1, stages + 1):
        cell = "isq_buf_probe" if k == shmoo.PROBE_STAGE else ("isq_buf_p0" if k % 2 else "isq_buf_p1")
        assert f"q{k} q{k}b phi phib vdd vss {cell}" in text
    text2, _ = shmoo.deck(rules, cells, shmoo.Point(C["typ_1p20V_25C"], 1.08, 2.0))
    assert "vddw=1.2" in text2


def test_input_edges_lie_in_stage1_hold():
    T = 1e-6
    pts = shmoo._pwl([0, 1, 0, 1], T, 0.9, 0.05, 0.0, 1.2, False).split()
    ts = [float(x) for x in pts[0::2]]
    for x in ts[1:]:
        ph = (x / T) % 1.0
        assert 0.5 < ph < 1.0, ph           # PHI falling: stage 1 holds


def test_compare_finds_stale_rows():
    ref = [{"corner": "typ_1p20V_25C", "vpc_v": "1.2", "f_mhz": "1.0", "pass": "1", "cascade": "1",
            "depth": "5", "held1_min_v": "0.780", "held0_max_v": "0.380", "diff_min_v": "0.40"}]
    new = dict(ref[0], vpc_v=1.2, f_mhz=1.0, pass_=None)
    new.pop("pass_")
    assert shmoo.compare([new], ref) == []
    assert shmoo.compare([dict(new, held1_min_v=0.769)], ref)        # 11 mV, past TOL_V
    assert shmoo.compare([dict(new, held1_min_v=0.771)], ref) == []  # 9 mV, inside
    assert shmoo.compare([dict(new, **{"pass": 0})], ref)
    assert shmoo.compare([dict(new, f_mhz=1.5)], ref)
    assert shmoo.compare([{"corner": "x", "vpc_v": 1, "f_mhz": 1, "error": "boom"}], ref)


def test_read_csv_garbled(tmp_path):
    p = tmp_path / "s.csv"
    p.write_text("# c\na,b\n1,2\n3\n")
    with pytest.raises(StudyError, match="fields"):
        shmoo.read_csv(p)
    with pytest.raises(StudyError, match="missing"):
        shmoo.read_csv(tmp_path / "none.csv")


def test_signed_study_corners_equal_the_locked_limits():
    lim = tomllib.loads((ROOT / "signoff" / "isophase.limits.toml").read_text())
    C = spice.corners(rules)
    for c in lim["corner"]:
        s = C[c["name"]]
        assert (s.process, s.temp, s.vdd) == (c["process"], c["temp"], c["vdd"])
    assert set(shmoo.SIGNED) == {c["name"] for c in lim["corner"]}


# R_CH against the thesis's formula (a simulation of about 10 s)

def test_rch_against_thesis_formula(tmp_path):
    """V_DS / I of MN in a chain run against the triode formula, with K and V_th from a second, DC run.

    The schematic chain runs at 1.8 Vpp, 40 MHz, tt; MN is the network device of the falling output
    at the evaluate crossing. The formula is 1 / (K ((V_GS - V_th) - V_DS)) of "Methods for Designing
    Digital Circuits with Low-Power, High-Speed Structures", section 3.1.3, equation 3.4; the DC run
    is of the same device at the same source voltage. A factor of 2 either way fails.
    """
    C = spice.corners(rules)
    c = C["typ_1p20V_25C"]
    sizes = shmoo.read_sizes(rules)
    cells = shmoo.schematic_cells(sizes)
    f = 40e6
    text, names = shmoo.deck(rules, cells, shmoo.Point(c, 1.8, 40.0))
    cols = shmoo._cols(spice.run(text, tmp_path / "chain", "chain.txt", names), stages)
    x = shmoo.rch(cols, f, cells, rules["shmoo.load_ff"] * 1e-15, 7 / f)
    ng = int([l for l in shmoo.SCHEMATIC.read_text().splitlines() if l.startswith("XMNQ ")][0].split("ng=")[1].split()[0])
    K, vth = shmoo.k_vth(rules, c, "nmos", sizes["wn"], ng, x.vs_mn, folder=tmp_path / "dc")
    r_hand = shmoo.r_formula(K, vth, x.vgs_mn, x.vds_mn)
    ratio = x.r_dn_dev / r_hand
    print(f"R_CH test: V_GS {x.vgs_mn:.3f} V, V_DS {x.vds_mn:.4f} V, V_S {x.vs_mn:.3f} V, K {K * 1e3:.3f} mA/V2, "
          f"V_th {vth:.3f} V: run {x.r_dn_dev:.0f} ohm, formula {r_hand:.0f} ohm, ratio {ratio:.3f}")
    assert 0.7 < ratio < 1.4, (x, K, vth, r_hand)


# Levels proposal and signoff bench post-script

def _row(corner, f, h0, h1, vdd=1.2, cascade="1"):
    return {"corner": corner, "f_mhz": f, "held0_max_v": h0, "held1_min_v": h1, "vdd_v": vdd, "cascade": cascade}


def test_held_envelope_takes_the_worst_run_in_both_orders():
    a = _row("typ_1p20V_25C", 1, 0.30, 0.90)
    b = _row("slow_1p08V_125C", 1, 0.35, 0.80, vdd=1.08)      # 0.324 and 0.741 of vdd
    for rows in ([a, b], [b, a]):
        h0, h1 = shmoo.held_envelope(rows)
        assert h0 == pytest.approx(0.35 / 1.08) and h1 == pytest.approx(0.80 / 1.08)

    # Greater 0 from one run, lesser 1 from another
    c = _row("typ_1p20V_25C", 2, 0.40, 0.95)
    assert shmoo.held_envelope([a, b, c]) == (pytest.approx(0.40 / 1.2), pytest.approx(0.80 / 1.08))


def test_common_levels_round_outward():
    assert shmoo.common_levels(0.3901, 0.6349, 0.005) == (0.395, 0.63)
    assert shmoo.common_levels(0.395, 0.63, 0.005) == (0.395, 0.63)        # kept on a step
    with pytest.raises(StudyError, match="not below"):
        shmoo.common_levels(0.5001, 0.5049, 0.005)


def test_held_envelope_refuses_no_runs_or_a_failed_run():
    with pytest.raises(StudyError, match="no runs"):
        shmoo.held_envelope([])
    with pytest.raises(StudyError, match="failed"):
        shmoo.held_envelope([dict(_row("t", 1, 0.3, 0.9), error="boom")])


def test_post_judges_a_signoff_run(tmp_path):
    cols = chain()
    names = ["time", "v(phi)", "v(phib)"] + [f"v(q{k})" for k in range(1, stages + 1)] + [f"v(q{k}b)" for k in range(1, stages + 1)]
    lines = [" ".join(names)]
    for i, t in enumerate(cols["time"]):
        vals = [t, 0, 0] + [cols[f"q{k}"][i] for k in range(1, stages + 1)] + [cols[f"q{k}b"][i] for k in range(1, stages + 1)]
        lines.append(" ".join(f"{v:.9e}" for v in vals))
    (tmp_path / "chain.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(StudyError, match="f_mhz"):
        shmoo.post(tmp_path, rules, 1.2)
    (tmp_path / "run.log").write_text("stuff\nf_mhz = 1\n")
    figs = shmoo.post(tmp_path, rules, 1.2)
    lo, hi = shmoo.levels_at(rules, 1.2)
    assert figs["depth"] == stages and figs["pass"] == int(0.2 <= lo and 0.95 >= hi)
    (tmp_path / "chain.txt").write_text("\n".join(lines[:-3] + ["garbled"]) + "\n")
    with pytest.raises(SimError):
        shmoo.post(tmp_path, rules, 1.2)


def test_node_caps_hand_sum():
    txt = "Cw0 Q QB 1.5e-16\nCw1 A Q 2f\nCw2 QB VSS 1e-15\nC3 q VDD 0.5f\n"
    assert shmoo.node_caps(txt, "Q") == pytest.approx(0.15e-15 + 2e-15 + 0.5e-15)


def test_check_operating_finds_a_stale_rule_table(tmp_path):
    p = tmp_path / "c.csv"
    sz = shmoo.read_sizes(rules)
    tag = shmoo.tag(sz)
    lo = float(rules["levels.low_max"].split("*")[0])
    hi = float(rules["levels.high_min"].split("*")[0])
    good = f"# shmoo confirm ...: f_max {{}} MHz, f_op {rules['operating.f_op']:g} MHz, levels {lo:g}/{hi:g} x vdd, sizes {tag} um\n"
    p.write_text(good)
    base = [d for d in shmoo.check_operating(rules, p) if "provisional" not in d]
    assert base == []
    p.write_text(good.replace(f"f_op {rules['operating.f_op']:g} MHz", "f_op 9.9 MHz"))
    assert any("f_op" in d for d in shmoo.check_operating(rules, p))
    p.write_text(good.replace(f"levels {lo:g}", f"levels {lo + 0.01:g}"))
    assert any("low_max" in d for d in shmoo.check_operating(rules, p))
    p.write_text(good.replace(f"sizes {tag}", "sizes 9/9/9/9 L 9/9/9/9 C 9"))
    assert any("sizes" in d for d in shmoo.check_operating(rules, p))

    # Gate length alone differs
    lengths = "/".join(f"{sz[shmoo.LENGTH[k]]:g}" for k in shmoo.WIDTHS)
    p.write_text(good.replace(f"L {lengths} C", "L 0.5/0.5/0.5/0.5 C"))
    assert any("sizes.isq_buf.l" in d for d in shmoo.check_operating(rules, p))

    # Capacitor area alone differs
    p.write_text(good.replace(f"C {sz['q_area']:g} um", f"C {sz['q_area'] + 1:g} um"))
    assert any("sizes.isq_buf.q_area" in d for d in shmoo.check_operating(rules, p))
    p.write_text("# nothing\n")
    assert shmoo.check_operating(rules, p)
    assert shmoo.check_operating(rules, tmp_path / "none.csv")


def test_write_operating_replaces_the_four_keys(tmp_path):
    p = tmp_path / "r.toml"
    p.write_text((ROOT / "rules" / "isophase.toml").read_text())
    txt = shmoo.write_operating(p, 0.94, 0.365, 0.61)
    p.write_text(txt)
    r = load(p)
    assert r["operating.f_op"] == 0.94 and r["operating.provisional"] is False
    assert r["levels.low_max"] == "0.365 * vdd" and r["levels.high_min"] == "0.61 * vdd"
    p.write_text(txt.replace("high_min", "# gone", 1))
    with pytest.raises(StudyError, match="high_min"):
        shmoo.write_operating(p, 1, 0.3, 0.7)


def test_search_rank_least_then_greatest_then_area_in_both_orders():
    def row(t, s, a, wn=1.0, latch=1, margin=10.0, held=1, held_margin=50.0):
        return {"fmax_typ_1p20V_25C": t, "fmax_slow_1p08V_125C": s, "area_um2": a,
                "wn": wn, "wp": 0.3, "wd_top": 1.0, "wd_bot": 16.0, "ln": 0.13, "lp": 0.13, "ld_top": 0.13,
                "ld_bot": 0.13, "q_area": 0.0, "latch_pass": latch, "latch_margin_mv": margin,
                "heldrun_pass": held, "heldrun_margin_mv": held_margin}

    # Equal least: the greater other wins
    a, b = row(4.76, 3.36, 98), row(4.0, 3.36, 98)

    # Other order of corners; a lower least loses
    c, d = row(3.36, 4.5, 98), row(2.83, 9.0, 50)

    # Equal f_max: the smaller area wins
    e = row(4.76, 3.36, 105)

    # Latch bench failures rank below every pass, and below a failure of greater margin
    f = row(0.0, 0.0, 40, latch=0, margin=-5.0)
    g = row(0.0, 0.0, 40, latch=0, margin=-50.0)
    for xs in ([a, b, c, d, e, f, g], [g, f, e, d, c, b, a]):
        assert max(xs, key=shmoo.rank) is a
    assert shmoo.rank(c) > shmoo.rank(b) > shmoo.rank(d) and shmoo.rank(a) > shmoo.rank(e)
    assert shmoo.rank(d) > shmoo.rank(f) > shmoo.rank(g)
    for xs in ([f, g], [g, f]):
        assert max(xs, key=shmoo.rank) is f

    # A held-run miss ranks below every pass whatever its f_max, above every latch bench failure,
    # and below a held-run miss of greater margin
    h = row(9.0, 9.0, 40, held=0, held_margin=-5.0)
    k = row(9.0, 9.0, 40, held=0, held_margin=-500.0)
    for xs in ([a, d, h, k, f], [f, k, h, d, a]):
        assert max(xs, key=shmoo.rank) is a
    assert shmoo.rank(d) > shmoo.rank(h) > shmoo.rank(k) > shmoo.rank(f)
    for xs in ([h, k], [k, h]):
        assert max(xs, key=shmoo.rank) is h


def test_trapezoid_clock_edges_where_the_half_cosine_crosses_half():
    T, e = 1e-6, 4.6e-9
    pts = shmoo.trapezoid(T, 2, e, 1.2, False)[4:-1].split()
    xy = [(float(a), float(b)) for a, b in zip(pts[0::2], pts[1::2])]
    assert xy[0] == (0.0, 0.0)
    assert xy[1] == (pytest.approx(T / 4 - e / 2), 0.0) and xy[2] == (pytest.approx(T / 4 + e / 2), 1.2)
    assert xy[3] == (pytest.approx(3 * T / 4 - e / 2), 1.2) and xy[4] == (pytest.approx(3 * T / 4 + e / 2), 0.0)
    inv = shmoo.trapezoid(T, 2, e, 1.2, True)
    assert inv.startswith("pwl(0.000000e+00 1.2")
    C = spice.corners(rules)
    text, _ = shmoo.deck(rules, shmoo.schematic_cells(shmoo.read_sizes(rules)), shmoo.Point(C["typ_1p20V_25C"], 1.2, 1.0, None, 4.6))
    assert "vphi phi 0 pwl(" in text and "vphib phib 0 pwl(" in text
    text, _ = shmoo.deck(rules, shmoo.schematic_cells(shmoo.read_sizes(rules)), shmoo.Point(C["typ_1p20V_25C"], 1.2, 1.0))
    assert "vphi phi 0 sin({vpc/2} {-vpc/2} {f} 0 0 90)" in text


def test_check_signoff_against_the_committed_csv(tmp_path):
    f_op = rules["operating.f_op"]
    C = spice.corners(rules)
    ref = []
    for c in shmoo.SIGNED:
        for f in (f_op, round(rules["shmoo.margin"] * f_op, 6)):
            ref.append({"corner": c, "vpc_v": str(C[c].vdd), "f_mhz": str(f), "pass": "1", "cascade": "1", "depth": "5",
                        "held1_min_v": "0.700", "held0_max_v": "0.400", "diff_min_v": "0.300"})

    # No signoff run: every bench and corner differs
    assert len(shmoo.check_signoff(rules, ref, tmp_path)) == 4
    for b in ("shmoo_fop", "shmoo_fop15"):
        for c in shmoo.SIGNED:
            d = tmp_path / b / c
            d.mkdir(parents=True)
            (d / "post.log").write_text("pass = 1\ndepth = 5\nheld1_min_v = 0.705\nheld0_max_v = 0.395\ndiff_min_v = 0.309\n")
    assert shmoo.check_signoff(rules, ref, tmp_path) == []
    (tmp_path / "shmoo_fop15" / shmoo.SIGNED[1] / "post.log").write_text("pass = 0\ndepth = 3\nheld1_min_v = 0.6\nheld0_max_v = 0.4\ndiff_min_v = 0.3\n")
    bad = shmoo.check_signoff(rules, ref, tmp_path)
    assert any("pass" in d for d in bad) and any("depth" in d for d in bad) and any("held1_min_v" in d for d in bad)


def test_fmax_of_the_confirm_run_against_the_grid():
    """f_max of reports/shmoo_confirm.csv against the second set of runs in reports/shmoo.csv.

    At Vpc = vdd every grid frequency at or below f_max cascades, and none above the next rung passes.
    """
    grid = shmoo.read_csv(ROOT / "reports" / "shmoo.csv")
    conf = shmoo.read_csv(ROOT / "reports" / "shmoo_confirm.csv")
    lad = shmoo.ladder(rules)
    C = spice.corners(rules)
    for c in shmoo.SIGNED:
        ok = [float(r["f_mhz"]) for r in conf if r.get("bench") == "probe_levels" and r["corner"] == c and r["cascade"] == "1"]
        fmax = max(ok)
        nxt = lad[lad.index(fmax) + 1]
        for r in grid:
            if r["corner"] == c and float(r["vpc_v"]) == C[c].vdd:
                f = float(r["f_mhz"])
                if f <= fmax:
                    assert r["cascade"] == "1", (c, f)
                if f > nxt:
                    assert r["pass"] == "0", (c, f)


# Sizing search plumbing, no transient runs

def test_extract_sizing_is_signoffs_extraction_of_the_drawn_cell(tmp_path):
    """A sizing drawn and extracted in a scratch project.

    Both variants hold every finger from fingers_of as a device, with the schematic's ports in rail order.
    """
    print("drawing and extracting two sizings")
    sz = shmoo.read_sizes(rules)
    cells = shmoo.extract_sizing(rules, sz, tmp_path / "x")
    fp = shmoo.fingers_of(rules, sz)
    for txt in (cells.p0, cells.p1):
        devs = shmoo.devices(txt)
        assert len(devs) == 2 * sum(fp.values())
    assert ".subckt isq_buf_p0 A AB Q QB PHI PHIB VDD VSS" in cells.p0
    assert ".subckt isq_buf_p1 A AB Q QB PHIB PHI VDD VSS" in cells.p1

    # Other fingers give other devices
    other = shmoo.extract_sizing(rules, dict(sz, wd_bot=4.0), tmp_path / "y")
    assert len(shmoo.devices(other.p0)) == 2 * sum(shmoo.fingers_of(rules, dict(sz, wd_bot=4.0)).values())


def test_search_bounds_area_ranks_and_refines(monkeypatch):
    """Sizings over the area bound are listed, not evaluated; refinement never goes below size_min.

    f_max comes from a stand-in, so nothing is simulated.
    """
    calls = []

    def fake_many(rules, sizings, workers=None):
        calls.extend(sizings)
        return [dict(s, **{f"fmax_{c}": 1.0 + s["wn"] / 10 - abs(s["wd_bot"] - 8) / 100 for c in shmoo.SIGNED},
                     fmax_least=1.0 + s["wn"] / 10 - abs(s["wd_bot"] - 8) / 100, runs=2, latch_pass=1,
                     latch_margin_mv=5.0, heldrun_pass=1, heldrun_margin_mv=100.0) for s in sizings]

    # A grid of its own, part of it over the area bound, with refinement rounds
    t = copy.deepcopy(rules.t)
    t["shmoo"]["search"].update({"wn": [4.0, 8.0, 12.0], "wd_bot": [4.0, 8.0, 16.0], "lp": [0.13, 0.6],
                                 "q_area": [0.0, 4.0], "refine_rounds": 3})
    grid_rules = Rules(rules.path, t)

    monkeypatch.setattr(shmoo, "fmax_many", fake_many)
    monkeypatch.setattr(shmoo, "area_of", lambda rules, s: 10 * s["wn"] + s["wd_top"] + s["wd_bot"])
    rows = shmoo.search(grid_rules, log=lambda *_: None)
    amax = rules["shmoo.area_max_um2"]
    over = [r for r in rows if r.get("note", "").startswith("area")]
    assert over and all(10 * r["wn"] + r["wd_top"] + r["wd_bot"] > amax for r in over)
    assert all(10 * s["wn"] + s["wd_top"] + s["wd_bot"] <= amax for s in calls)
    assert all(s[k] >= rules["shmoo.search.size_min"] for s in calls for k in shmoo.WIDTHS)
    assert all(s[k] >= rules["devices.l"] for s in calls for k in shmoo.KEYS if k not in shmoo.WIDTHS + shmoo.AREAS)
    assert all(s[k] >= 0 for s in calls for k in shmoo.AREAS)
    best = max((r for r in rows if r.get("fmax_least") != ""), key=shmoo.rank)
    assert 10 * best["wn"] + best["wd_top"] + best["wd_bot"] <= amax


def test_search_resume_judges_latch_margin_again_and_skips_seen(monkeypatch):
    """Resumed rows are not simulated again, and their latch margin is judged again against margin_min_mv."""
    m = rules["latch.margin_min_mv"]
    base = {k: rules[f"sizes.isq_buf.{k}"] for k in shmoo.KEYS}

    def row(wn, margin, fm):
        r = {k: str(v) for k, v in dict(base, wn=wn).items()}
        r.update({"area_um2": "50", "latch_margin_mv": str(margin), "latch_pass": "1", "fmax_least": str(fm),
                  "heldrun_pass": "1", "heldrun_margin_mv": "100", "mismatch_fails": "0", "mismatch_margin_mv": "90"})
        r.update({f"fmax_{c}": str(fm) for c in shmoo.SIGNED})
        return r
    under, over = row(4.0, m - 0.1, 9.0), row(8.0, m + 0.1, 1.0)
    calls = []

    def fake_many(rules, sizings, workers=None):
        calls.extend(sizings)
        return [dict(s, **{f"fmax_{c}": 0.5 for c in shmoo.SIGNED}, fmax_least=0.5, latch_pass=0,
                     latch_margin_mv=-1.0) for s in sizings]
    monkeypatch.setattr(shmoo, "fmax_many", fake_many)
    monkeypatch.setattr(shmoo, "area_of", lambda rules, s: 50.0)
    for rows in ([under, over], [over, under]):
        calls.clear()
        out = shmoo.search(rules, log=lambda *_: None, resume=rows)
        keys = {shmoo._key(s) for s in calls}
        assert shmoo._key({k: float(v) for k, v in under.items() if k in shmoo.KEYS}) not in keys
        best = max((r for r in out if isinstance(r.get("fmax_least"), float)), key=shmoo.rank)
        assert best["wn"] == 8.0 and best["latch_pass"] == 1
        lost = next(r for r in out if r["wn"] == 4.0 and shmoo._key(r) == shmoo._key(
            {k: float(v) for k, v in under.items() if k in shmoo.KEYS}))
        assert lost["latch_pass"] == 0 and lost["fmax_least"] == 0.0


def test_held_runs_refuse_a_missing_follower(tmp_path, monkeypatch):
    """The search's held-run gate fails by name when a flip-flop follower's netlist is missing."""
    monkeypatch.setattr(shmoo, "EXTRACTED", tmp_path / "none")
    cells = shmoo.Cells("* p0\n", "* p1\n", "test")
    corners = spice.corners(rules)
    with pytest.raises(StudyError, match="isq_srff_p0.spice: missing"):
        shmoo.held_runs(rules, cells, corners, tmp_path / "run")
    print("held-run gate refuses a missing follower")


def test_search_resume_runs_again_a_row_from_before_the_mismatch_gate(monkeypatch):
    """A resumed row that passed the nominal held-run chains but has no mismatch figures is evaluated again."""
    base = {k: rules[f"sizes.isq_buf.{k}"] for k in shmoo.KEYS}
    old = {k: str(v) for k, v in base.items()}
    old.update({"area_um2": "50", "latch_margin_mv": "30", "latch_pass": "1", "fmax_least": "2.0",
                "heldrun_pass": "1", "heldrun_margin_mv": "100", **{f"fmax_{c}": "2.0" for c in shmoo.SIGNED}})
    calls = []

    def fake_many(rules, sizings, workers=None):
        calls.extend(sizings)
        return [dict(s, **{f"fmax_{c}": 0.0 for c in shmoo.SIGNED}, fmax_least=0.0, latch_pass=1,
                     latch_margin_mv=30.0, heldrun_pass=0, mismatch_fails=1) for s in sizings]
    monkeypatch.setattr(shmoo, "fmax_many", fake_many)
    monkeypatch.setattr(shmoo, "area_of", lambda rules, s: 50.0)
    shmoo.search(rules, log=lambda *_: None, resume=[old])
    assert shmoo._key({k: float(v) for k, v in old.items() if k in shmoo.KEYS}) in {shmoo._key(s) for s in calls}
    print("a row from before the mismatch gate is evaluated again")


def _held_runs_faked(monkeypatch, tmp_path, wrong_at):
    """held_runs with every run faked: a run gets `wrong_at`'s count of wrong decisions by (bench, seed)."""
    from isophase.studies import heldrun
    calls = []
    for ff in ("isq_srff_p0", "isq_srff_p1"):
        (tmp_path / f"{ff}.spice").write_text(f"* {ff}\n")
    monkeypatch.setattr(shmoo, "EXTRACTED", tmp_path)

    def fake_deck(rules, name, corner, nets, seed=None):
        calls.append((name, corner.name, seed))
        return f"{name} {corner.name} {seed}"
    monkeypatch.setattr(heldrun, "deck", fake_deck)
    monkeypatch.setattr(spice, "run", lambda text, folder, out, names: {"text": text})

    def fake_judge(cols, pts, threshold):
        name, corner, seed = cols["text"].split()
        n = wrong_at.get((name, None if seed == "None" else int(seed)), 0)
        return heldrun.Judgement(n == 0, n, -0.5 if n else 0.3, None, None, [])
    monkeypatch.setattr(heldrun, "judge", fake_judge)
    monkeypatch.setattr(heldrun, "points", lambda rules, name: [])
    cells = shmoo.Cells("* p0\n", "* p1\n", "test")
    return shmoo.held_runs(rules, cells, spice.corners(rules), tmp_path / "run"), calls


def test_held_runs_fail_on_one_wrong_mismatch_sample_first_or_last(tmp_path, monkeypatch):
    """One mismatch sample with a wrong decision fails the gate, whether it is the first or the last seed."""
    seeds = rules["shmoo.search.mismatch_seeds"]
    for seed in (seeds[0], seeds[-1]):
        row, calls = _held_runs_faked(monkeypatch, tmp_path, {("heldrun_light", seed): 2})
        assert row["heldrun_pass"] == 0 and row["mismatch_fails"] == 1 and row["heldrun_wrong"] == 0
        assert row["mismatch_margin_mv"] == -500.0
        assert [c[2] for c in calls if c[2] is not None] == seeds
        assert {c[1] for c in calls if c[2] is not None} == {rules["shmoo.search.mismatch_corner"]}
    row, _ = _held_runs_faked(monkeypatch, tmp_path, {})
    assert row["heldrun_pass"] == 1 and row["mismatch_fails"] == 0 and row["mismatch_margin_mv"] == 300.0
    print("one wrong mismatch sample fails the held-run gate, first or last")


def test_held_runs_skip_the_samples_after_a_nominal_miss(tmp_path, monkeypatch):
    """A wrong nominal run fails the gate and runs no mismatch sample."""
    row, calls = _held_runs_faked(monkeypatch, tmp_path, {("heldrun_heavy", None): 1})
    assert row["heldrun_pass"] == 0 and row["heldrun_wrong"] == len(shmoo.SIGNED)
    assert row["mismatch_fails"] == "" and all(c[2] is None for c in calls)
    print("a nominal miss runs no mismatch sample")


def test_search_seeds_are_not_signoffs_samples():
    """The search never runs a seed of signoff's mismatch rows (seeds 1 to samples)."""
    spec = tomllib.loads((ROOT / "signoff" / "isophase.toml").read_text())
    most = max(s.get("samples", 0) for s in spec["spec"])
    assert most > 0
    assert not set(rules["shmoo.search.mismatch_seeds"]) & set(range(1, most + 1))
    print(f"search seeds {rules['shmoo.search.mismatch_seeds']} lie outside signoff's 1-{most}")


def test_header_with_a_seed_takes_the_mismatch_section(tmp_path, monkeypatch):
    """A seed selects the corner's mismatch section and ngspice's seed; a bad seed or a kit without the
    section fails."""
    c = spice.corners(rules)["typ_1p20V_25C"]
    h = spice.header(c, 7)
    assert " mos_tt_mismatch\n" in h and ".option seed=7\n" in h
    assert "mismatch" not in spice.header(c) and "seed" not in spice.header(c)
    for bad in (0, -1, True, "7", 1.5):
        with pytest.raises(SimError, match="seed"):
            spice.header(c, bad)
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "cornerMOSlv.lib").write_text(".LIB mos_tt\n.ENDL mos_tt\n")
    monkeypatch.setattr(spice, "pdk_root", lambda: tmp_path / "ihp-sg13g2")
    with pytest.raises(SimError, match="no section mos_tt_mismatch"):
        spice.header(c, 7)
    print("mismatch header: section and seed, bad seeds and a missing section refused")
