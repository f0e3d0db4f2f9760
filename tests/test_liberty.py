"""Liberty writer and reader tests."""
import math
import re
import shutil
import subprocess

import pytest

from isophase import liberty
from isophase.liberty import Arc, Cell, Library, LibertyError, Pin, Power, Table

# Index values of the made-up 5x5 tables
slews = [0.05, 0.1, 0.2, 0.5, 1.0]           # ns
loads = [0.001, 0.003, 0.01, 0.03, 0.1]      # pF


def linear_table(base, per_ns, per_pf):
    """Table linear in slew and load plus a small cross term."""
    return Table(slews, loads, [[base + per_ns * s + per_pf * c + 1e-4 * i * j for j, c in enumerate(loads)]
                                for i, s in enumerate(slews)])


def make_lib(**cell_kw):
    """Library of the one latch cell isq_buf_p0; cell_kw replaces the cell's fields."""
    q = Pin("Q", "output", function="IQ", max_capacitance=0.1, arcs=[
        Arc("A", "combinational", "positive_unate",
            cell_rise=linear_table(1.2, 0.3, 20), cell_fall=linear_table(0.9, 0.25, 15),
            rise_transition=linear_table(0.8, 0.1, 30), fall_transition=linear_table(0.6, 0.1, 25)),
        Arc("PHI", "rising_edge", "non_unate",
            cell_rise=linear_table(1.5, 0.4, 20), cell_fall=linear_table(1.1, 0.35, 15),
            rise_transition=linear_table(0.8, 0.1, 30), fall_transition=linear_table(0.6, 0.1, 25))],
        power=[Power("PHI", None, linear_table(0.004, 0, 0.01), linear_table(0.003, 0, 0.01))])
    a = Pin("A", "input", capacitance=0.0021, max_transition=1.0, arcs=[
        Arc("PHI", "setup_falling", rise_constraint=0.62, fall_constraint=0.71),
        Arc("PHI", "hold_falling", rise_constraint=-0.18, fall_constraint=-0.24)],
        power=[Power(None, None, Table(slews, None, [8e-4, 9e-4, 1e-3, 1.1e-3, 1.2e-3]), None)])
    phi = Pin("PHI", "input", capacitance=0.0065, clock=True, min_pulse_width_high=2.5)
    kw = dict(pins=[a, phi, q], leakage=[("A", 41.0), ("!A", 43.5)], cell_leakage_power=42.25,
              latch=("PHI", "A"))
    kw.update(cell_kw)
    return Library("isophase_t_typ_1p20V_25C", "typ", 1.2, 25, [Cell("isq_buf_p0", 105.235, **kw)],
                   comment="test")


def text():
    return liberty.write(make_lib())


def refused(txt, pattern, **kw):
    """Reading and checking txt raises a LibertyError that matches pattern."""
    with pytest.raises(LibertyError, match=pattern):
        liberty.check(liberty.read(txt, "t.lib"), "t.lib", **kw)


def test_header_and_determinism():
    txt = text()
    assert txt.splitlines()[0] == liberty.GENERATED and "python -m isophase.charz" in txt.splitlines()[0]
    assert txt == text()
    for line in ("default_operating_conditions : typ_1p20V_25C;", "voltage_map (VDD, 1.2);",
                 "voltage_map (VSS, 0);", "slew_lower_threshold_pct_rise : 20;",
                 "lu_table_template (delay_5x5) {", "power_lut_template (power_5) {",
                 "latch (IQ, IQN) {", "related_power_pin : VDD;"):
        assert line in txt, line
    lib = make_lib()
    lib.thresholds = {"slew_lower_threshold_pct_rise": 10}
    assert "slew_lower_threshold_pct_rise : 10;" in liberty.write(lib)
    assert Library("x", "fast", 1.32, -40).corner == "fast_1p32V_m40C"


def test_round_trip():
    lib = make_lib()
    tree = liberty.read(liberty.write(lib), "t.lib")
    liberty.check(tree, "t.lib", required_arcs={"isq_buf_p0": [("Q", "PHI"), ("Q", "A")]})
    assert liberty.cells(tree) == ["isq_buf_p0"]
    got = {(a["pin"], a["related_pin"], a["timing_type"]): a for a in liberty.arcs(tree, "isq_buf_p0")}
    n = 0
    for p in lib.cells[0].pins:
        for arc in p.arcs:
            a = got[(p.name, arc.related_pin, arc.timing_type)]
            assert a["timing_sense"] == arc.timing_sense
            for g in liberty.TABLE_GROUPS:
                want = getattr(arc, g, None)
                if want is None:
                    assert g not in a["tables"]
                    continue
                tab = a["tables"][g]
                if isinstance(want, float):
                    assert math.isclose(tab.values[0], want, rel_tol=1e-6)
                else:
                    assert tab.index_1 == pytest.approx(want.index_1, rel=1e-6)
                    assert tab.index_2 == pytest.approx(want.index_2, rel=1e-6)
                    for r1, r2 in zip(tab.values, want.values):
                        assert r1 == pytest.approx(r2, rel=1e-6)
                n += 1
    assert n == 12
    c = liberty.cell(tree, "isq_buf_p0")
    assert float(c.attr("area")) == pytest.approx(105.235, rel=1e-6)
    assert [float(g.attr("value")) for g in c.groups("leakage_power")] == [41.0, 43.5]


def test_garbled_table():
    lines = text().splitlines(keepends=True)
    i = next(k for k, ln in enumerate(lines) if "timing_type : rising_edge" in ln)
    i = next(k for k in range(i, len(lines)) if "values (" in lines[k]) + 2     # second row of PHI cell_rise
    lines[i] = re.sub(r'"[^,]*, ', '"', lines[i], count=1)
    refused("".join(lines), r"t.lib:\d+: cell isq_buf_p0 pin Q timing PHI cell_rise: 24 values, index 5x5")


def test_missing_arc():
    txt = text()
    start = txt.index("timing_type : rising_edge")
    a, b = txt.rindex("timing () {", 0, start), txt.index("internal_power", start)
    cut = txt[:a] + txt[b:]
    liberty.check(liberty.read(cut, "t.lib"), "t.lib")               # not required: still a good file
    refused(cut, "cell isq_buf_p0: no timing arc on pin Q from PHI \\(required\\)",
            required_arcs={"isq_buf_p0": [("Q", "PHI")]})


def test_latch_without_hold():
    txt = text()
    start = txt.index("timing_type : hold_falling")
    a, b = txt.rindex("timing () {", 0, start), txt.index("internal_power", start)
    refused(txt[:a] + txt[b:], "latch data pin A has no hold_falling arc against PHI")
    refused(txt, "latch data pin PHI has no setup_falling", required_constraints={"isq_buf_p0": ["PHI"]})


@pytest.mark.parametrize("bad", ["abc", "nan", "inf", "1_0", ""])
def test_non_number(bad):
    txt = text().replace('values ("0.62");', f'values ("{bad}");')
    refused(txt, f"cell isq_buf_p0 pin A timing PHI rise_constraint: value '{bad}' is not a finite number")


def test_missing_capacitance_area_output_arc():
    refused(text().replace("capacitance : 0.0021;", ""), "cell isq_buf_p0 pin A: input pin has no capacitance")
    refused(text().replace("area : 105.235;", ""), "cell isq_buf_p0: no area")
    lib = make_lib()
    lib.cells[0].pins[2].arcs = []
    refused(liberty.write(lib), "cell isq_buf_p0 pin Q: output pin has no timing arc")
    lib.cells[0].pins[2].arcs = [Arc("A", "combinational", "positive_unate", cell_rise=linear_table(1.2, 0.3, 20))]
    refused(liberty.write(lib), "cell isq_buf_p0 pin Q timing A: cell_rise without rise_transition")


@pytest.mark.parametrize("bad, msg", [
    ("library (x) {\n  a : 1;\n  b : ;\n}\n", r"t.lib:3: expected a value of b, got ';'"),
    ("library (x) {\n  a : 1\n}\n", r"t.lib:3: expected ';' after a"),
    ("library (x) {\n  g () {\n", r"t.lib:3: expected a name, got end of file"),
    ("library (x) {\n  /* open\n}\n", r"t.lib:2: unterminated comment"),
    ('library (x) {\n  a : "open;\n}\n', r"t.lib:2: unterminated string")])
def test_syntax_errors_name_the_line(bad, msg):
    with pytest.raises(LibertyError, match=msg):
        liberty.read(bad, "t.lib")


def test_reader_syntax():
    tree = liberty.read('/* c\n */ library (x) { a : "q \\\n r"; c (1, "2") ; g (n) { v ("1, 2", \\\n "3"); } }', "t")
    lib = tree.groups("library")[0]
    assert lib.attr("a") == "q  r" and lib.complex("c").args == ["1", "2"]
    assert lib.groups("g")[0].complex("v").args == ["1, 2", "3"] and lib.groups("g")[0].line == 3


def test_write_checked_keeps_good_file(tmp_path):
    out = tmp_path / "lib" / "x.lib"
    liberty.write_checked(make_lib(), out, required_arcs={"isq_buf_p0": [("Q", "PHI")]})
    good = out.read_text()
    assert good == text()
    bad = make_lib()
    bad.cells[0].pins[0].capacitance = None
    with pytest.raises(LibertyError, match="input pin has no capacitance"):
        liberty.write_checked(bad, out)
    with pytest.raises(LibertyError, match="not a finite number"):
        liberty.write_checked(make_lib(cell_leakage_power=float("nan")), out)
    with pytest.raises(LibertyError, match="cell isq_buf_p0: no timing arc on pin Q from B"):
        liberty.write_checked(make_lib(), out, required_arcs={"isq_buf_p0": [("Q", "B")]})
    assert out.read_text() == good and sorted(p.name for p in out.parent.iterdir()) == ["x.lib"]
    fresh = tmp_path / "new.lib"
    with pytest.raises(LibertyError):
        liberty.write_checked(bad, fresh)
    assert not fresh.exists()


def test_table_at():
    tab = Table([0.1, 0.3], [0.01, 0.03], [[1.0, 2.0], [3.0, 5.0]])
    assert liberty.table_at(tab, 0.3, 0.01) == 3.0 and liberty.table_at(tab, 0.1, 0.03) == 2.0

    # Halfway in both: (1 + 2 + 3 + 5) / 4 = 2.75
    assert liberty.table_at(tab, 0.2, 0.02) == pytest.approx(2.75)

    # A quarter along index_1 at index_2 = 0.01: 1 + 0.25 * (3 - 1) = 1.5
    assert liberty.table_at(tab, 0.15, 0.01) == pytest.approx(1.5)

    # Falling and rising tables
    for vals in ([[4.0, 1.0], [2.0, 0.5]], [[0.5, 2.0], [1.0, 4.0]]):
        t2 = Table([0.1, 0.3], [0.01, 0.03], vals)
        v = liberty.table_at(t2, 0.17, 0.022)
        assert min(map(min, vals)) < v < max(map(max, vals))
        assert liberty.table_at(t2, 0.17, 0.01) == pytest.approx(vals[0][0] + 0.35 * (vals[1][0] - vals[0][0]))
    assert liberty.table_at(Table([0.1, 0.3], None, [1.0, 0.0]), 0.2) == pytest.approx(0.5)
    assert liberty.table_at(Table([], None, [0.7]), 5.0) == 0.7


def test_opensta_reads_without_warning(tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) not on PATH"
    lib = tmp_path / "t.lib"
    liberty.write_checked(make_lib(), lib)
    (tmp_path / "r.tcl").write_text(f"read_liberty {lib}\nreport_lib_cell isophase_t_typ_1p20V_25C/isq_buf_p0\n")
    r = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(tmp_path / "r.tcl")],
                       capture_output=True, text=True, timeout=60)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and "Cell isq_buf_p0" in out, out
    assert not re.search(r"(?i)warning|error", out), out


def test_yosys_reads(tmp_path):
    yosys = shutil.which("yosys")
    assert yosys, "yosys not on PATH"
    lib = tmp_path / "t.lib"
    liberty.write_checked(make_lib(), lib)
    r = subprocess.run([yosys, "-p", f"read_liberty -lib {lib}"], capture_output=True, text=True, timeout=60)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and "Imported 1 cell types" in out, out
    assert not re.search(r"(?i)warning|error", out), out


# Flip-flop on PHI falling

NEXT_STATE = "!RST & (S | (!R & IQ))"


def make_ff_lib(next_state=NEXT_STATE, data=("S", "R", "RST")):
    """Library of the one ff cell isq_srff_p0, clocked on PHI falling, with made-up figures."""
    pins = []
    for k, name in enumerate(("S", "SB", "R", "RB", "RST", "RSTB")):
        p = Pin(name, "input", capacitance=0.001 + 1e-4 * k)
        if name in data:
            p.arcs = [Arc("PHI", "setup_falling", rise_constraint=74.0 + k, fall_constraint=72.0 + k),
                      Arc("PHI", "hold_falling", rise_constraint=-54.0 - k, fall_constraint=-52.0 - k)]
        pins.append(p)
    pins += [Pin("PHI", "input", capacitance=0.026, clock=True), Pin("PHIB", "input", capacitance=0.025)]
    for name, fn in (("Q", "IQ"), ("QB", "IQN")):
        pins.append(Pin(name, "output", function=fn, max_capacitance=0.02, arcs=[
            Arc("PHI", "falling_edge", "non_unate",
                cell_rise=linear_table(45, 0.9, 800), cell_fall=linear_table(9, 0.4, 100),
                rise_transition=linear_table(67, 0.1, 3300), fall_transition=linear_table(40, 0.6, 200))],
            power=[Power("PHI", None, linear_table(0.004, 0, 0.01), linear_table(0.003, 0, 0.01))]))
    cell = Cell("isq_srff_p0", 250.0, pins, leakage=[("PHI & S & !R & !RST & Q", 0.15),
                                                     ("PHI & !S & !R & RST & !Q", 0.16),
                                                     ("!PHI & S & !R & !RST & Q", 0.2)],
                cell_leakage_power=0.17, ff=("!PHI", next_state))
    return Library("isophase_t_typ_1p20V_25C", "typ", 1.2, 25, [cell], comment="test")


def test_ff_group_and_arcs_read_back():
    """The ff group, the falling-edge arcs and the constraints of S, R and RST come back as written."""
    txt = liberty.write(make_ff_lib())
    print("writing and reading back isq_srff_p0")
    assert 'clocked_on : "!PHI";' in txt and f'next_state : "{NEXT_STATE}";' in txt
    tree = liberty.read(txt, "t.lib")
    liberty.check(tree, "t.lib", required_arcs={"isq_srff_p0": [("Q", "PHI"), ("QB", "PHI")]},
                  required_constraints={"isq_srff_p0": ["S", "R", "RST"]})
    ff = liberty.cell(tree, "isq_srff_p0").groups("ff")[0]
    assert ff.args == ["IQ", "IQN"] and ff.attr("clocked_on") == "!PHI" and ff.attr("next_state") == NEXT_STATE
    got = sorted((a["pin"], a["related_pin"], a["timing_type"]) for a in liberty.arcs(tree, "isq_srff_p0"))
    want = sorted([(p, "PHI", t) for p in ("S", "R", "RST") for t in ("setup_falling", "hold_falling")]
                  + [(p, "PHI", "falling_edge") for p in ("Q", "QB")])
    print(f"{len(got)} timing groups: {', '.join(f'{p} {t}' for p, _, t in got)}")
    assert got == want
    for a in liberty.arcs(tree, "isq_srff_p0"):
        if a["timing_type"] == "falling_edge":
            assert a["tables"]["cell_rise"].values[2][2] == pytest.approx(45 + 0.9 * 0.2 + 800 * 0.01 + 4e-4, rel=1e-6)


def test_next_state_parses_as_opensta_reads_it():
    """Names of the next_state, the state variables IQ and IQN apart, are the ff's data pins."""
    for expr, names in ((NEXT_STATE, ["RST", "S", "R", "IQ"]), ("!PHI", ["PHI"]), ("A' B + C ^ 1", ["A", "B", "C"]),
                        ("(A * (B | !C))", ["A", "B", "C"])):
        print(f"{expr!r}: {liberty.expression(expr, 'e')}")
        assert liberty.expression(expr, "e") == names
    for bad, msg in (("!RST & (S | (!R & IQ)", "unbalanced parenthesis"), ("S &", "ends where an operand"),
                     ("S | | R", "operator '\\|' where an operand"), ("S $ R", "unexpected '\\$'"), ("(S))", "unbalanced")):
        with pytest.raises(LibertyError, match=msg):
            liberty.expression(bad, "e")

    # In a file: an unbalanced next_state, a pin the cell lacks, and a data pin without its hold
    refused(liberty.write(make_ff_lib("!RST & (S | (!R & IQ)")), r"t.lib:\d+: cell isq_srff_p0 ff next_state: .*unbalanced")
    refused(liberty.write(make_ff_lib("!RST & (S | (!T & IQ))")), "ff: data pin T is no pin of the cell")
    refused(liberty.write(make_ff_lib(data=("S", "R"))), "ff data pin RST has no setup_falling arc against PHI")


def test_ff_opensta_and_yosys_read_without_warning(tmp_path):
    sta, yosys = shutil.which("sta"), shutil.which("yosys")
    assert sta and yosys, "OpenSTA (sta) or yosys not on PATH"
    lib = tmp_path / "t.lib"
    liberty.write_checked(make_ff_lib(), lib)
    (tmp_path / "r.tcl").write_text(f"read_liberty {lib}\nreport_lib_cell isophase_t_typ_1p20V_25C/isq_srff_p0\n")
    r = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(tmp_path / "r.tcl")],
                       capture_output=True, text=True, timeout=60)
    out = r.stdout + r.stderr
    print("OpenSTA:", " ".join(line.strip() for line in out.splitlines() if "->" in line or "Reg" in line))
    assert r.returncode == 0 and "Cell isq_srff_p0" in out and "Reg Clk to Q" in out, out
    assert not re.search(r"(?i)warning|error", out), out
    r = subprocess.run([yosys, "-p", f"read_liberty -lib {lib}"], capture_output=True, text=True, timeout=60)
    out = r.stdout + r.stderr
    print("yosys:", next((line for line in out.splitlines() if "Imported" in line), ""))
    assert r.returncode == 0 and "Imported 1 cell types" in out, out
    assert not re.search(r"(?i)warning|error", out), out
