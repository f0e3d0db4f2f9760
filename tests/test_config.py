"""Sign-off configuration tests."""
import math

from isophase import config
from isophase.rules import ROOT, load


def test_committed_config_is_current():
    assert (ROOT / "signoff" / "isophase.toml").read_text() == config.text(load()), \
        "signoff/isophase.toml is stale: run python -m isophase.config"


def test_half_cosine_edge_against_hand_values():
    w = config.half_cosine(5)
    # (1 - cos(pi t)) / 2 at t = 0, 1/4, 1/2, 3/4 and 1 is 0, 0.1464, 0.5, 0.8536 and 1
    assert [p[1] for p in w] == [0.0, 0.1464, 0.5, 0.8536, 1.0]
    assert [p[0] for p in w] == [0.0, 0.25, 0.5, 0.75, 1.0]


def test_step_is_half_the_power_clock_period():
    r = load()
    txt = config.text(r)
    step = [l for l in txt.splitlines() if l.startswith("step_ns")][0]
    # Compare to the ps, since the generator writes step_ns to 3 decimals.
    assert abs(float(step.split("=")[1].split("#")[0]) - 1e3 / (2 * r["operating.f_op"])) <= 0.0005


def test_legal_pairs_inputs_only():
    txt = config.text(load())
    want = {"isq_buf": "(PHI ^ PHIB) & (A ^ AB)",
            "isq_srff": "(PHI ^ PHIB) & (S ^ SB) & (R ^ RB) & (RST ^ RSTB)"}
    cell = None
    for line in txt.splitlines():
        if line.startswith("name = "):
            cell = line.split('"')[1]
        if line.startswith("legal"):
            print(cell, line)
            assert line == f'legal = "{want[cell.rsplit("_", 1)[0]]}"'


def test_full_swing_pins_get_no_levels():
    r = load()
    for line in config.text(r).splitlines():
        if line.startswith("levels = "):
            names = [x.split(" = ")[0].strip("{ ") for x in line[len("levels = "):].split("], ")]
            print(names)
            assert not set(names) & set(r["pins.full_swing"])
            assert "Q" in names and "QB" in names


def test_committed_shmoo_benches_are_current():
    for p, t in config.bench_texts(load()).items():
        assert p.read_text() == t, f"{p.name} is stale: run python -m isophase.config"


def test_shmoo_benches_at_f_op_and_margin():
    r = load()
    t = config.bench_texts(r)
    f1 = [l for l in t[ROOT / "benches" / "shmoo_fop.sp"].splitlines() if l.startswith(".param")][0]
    f2 = [l for l in t[ROOT / "benches" / "shmoo_fop15.sp"].splitlines() if l.startswith(".param")][0]
    assert f"f={r['operating.f_op'] * 1e6:g}" in f1
    assert f"f={r['shmoo.margin'] * r['operating.f_op'] * 1e6:g}" in f2
    assert "vpc={vdd}" in f1 and ".lib" not in t[ROOT / "benches" / "shmoo_fop.sp"]
