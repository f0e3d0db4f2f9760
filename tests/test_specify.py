"""Specify block generator tests."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from isophase import liberty, specify, variants
from isophase.rules import ROOT, load

# Fixture Liberty files with made-up figures: the buffer's, and the flip-flop's
fixture_lib = Path(__file__).parent / "cases" / "specify_fixture.lib"
ff_fixture_lib = Path(__file__).parent / "cases" / "specify_ff_fixture.lib"
LOGIC = list(load()["cells.logic"])
FIXTURES = {"isq_buf": fixture_lib, "isq_srff": ff_fixture_lib}


def fixture_of(cell):
    return FIXTURES[cell.rsplit("_", 1)[0]]


def run_all(folder):
    """The files that specify.run changes over every logic cell, each from its fixture."""
    changed = []
    for lib in FIXTURES.values():
        cells = [c for c in LOGIC if fixture_of(c) == lib]
        print(f"specify from {lib.name}: {', '.join(cells)}")
        changed += specify.run(cells, lib, folder)
    return changed


@pytest.fixture
def verilog_dir(tmp_path):
    """Copies of the committed models without their generated specify block, as the generator starts."""
    for c in LOGIC:
        src = ROOT / "verilog" / f"{c}.v"
        (tmp_path / f"{c}.v").write_text(specify.strip(src.read_text(), str(src)))
    return tmp_path


def tree():
    return liberty.read(fixture_lib.read_text(), str(fixture_lib))


def test_block_before_endmodule_behaviour_kept(verilog_dir):
    orig = {c: (verilog_dir / f"{c}.v").read_text() for c in LOGIC}
    assert sorted(run_all(verilog_dir)) == sorted(verilog_dir / f"{c}.v" for c in LOGIC)
    for c in LOGIC:
        out = (verilog_dir / f"{c}.v").read_text()
        lines = out.splitlines()
        b = next(i for i, ln in enumerate(lines) if ln.startswith(specify.BEGIN))
        assert lines[b] == (f"{specify.BEGIN}: python -m isophase.specify from {specify.label(fixture_of(c))}, "
                            f"cell {c}; do not edit")
        assert lines[b + 1].strip() == "specify" and lines[-3].strip() == "endspecify"
        assert lines[-2] == specify.END and lines[-1] == "endmodule"
        assert out.startswith(orig[c][:orig[c].index("endmodule")])
        assert specify.strip(out) == orig[c]

    # Run again: nothing changes
    assert run_all(verilog_dir) == []


def test_values_are_middle_grid_point(verilog_dir):
    specify.run(["isq_buf_p0"], fixture_lib, verilog_dir)
    out = (verilog_dir / "isq_buf_p0.v").read_text()
    paths = dict(re.findall(r"\((\w+ => \w+)\) = \(([^)]*)\);", out))
    assert sorted(paths) == ["A => Q", "A => QB", "PHI => Q", "PHI => QB"]
    for a in liberty.arcs(tree(), "isq_buf_p0"):
        if "cell_rise" not in a["tables"]:
            continue
        rise, fall = (float(x) for x in paths[f"{a['related_pin']} => {a['pin']}"].split(","))
        for v, tab in ((rise, a["tables"]["cell_rise"]), (fall, a["tables"]["cell_fall"])):
            assert v == tab.values[2][2] == liberty.table_at(tab, tab.index_1[2], tab.index_2[2])
            assert min(map(min, tab.values)) < v < max(map(max, tab.values))

    # Fixture: setup 0.62/0.71, hold -0.18/-0.24 ns against PHI falling; PHI high at least 2.5 ns
    assert "    $setuphold(negedge PHI, A, 0.71, -0.18);" in out.splitlines()
    assert "    $width(posedge PHI, 2.5);" in out.splitlines()


def test_replaces_old_block(verilog_dir):
    v = verilog_dir / "isq_buf_p0.v"
    orig = v.read_text()
    stale = orig.replace("endmodule", f"{specify.BEGIN}: old\n  specify\n    (A => Q) = (9, 9);\n"
                                      f"  endspecify\n{specify.END}\nendmodule")
    v.write_text(stale)
    specify.run(["isq_buf_p0"], fixture_lib, verilog_dir)
    out = v.read_text()
    assert "(9, 9)" not in out and out.count(specify.BEGIN) == 1 and specify.strip(out) == orig


@pytest.mark.parametrize("case, msg", [
    ("cell", "cell isq_nocell_p0 not in the library"),
    ("verilog", r"isq_buf_p0\.v: Verilog model missing"),
    ("module", r"isq_buf_p0\.v: module isq_other, not isq_buf_p0"),
    ("timescale", r"isq_buf_p0\.v: timescale .*not 1ns/1ps"),
    ("lib", r"nokit\.lib: Liberty file missing")])
def test_refusals_name_the_file(verilog_dir, case, msg, capsys):
    v, lib, cells = verilog_dir / "isq_buf_p0.v", fixture_lib, ["isq_buf_p0"]
    if case == "cell":
        shutil.copy(v, verilog_dir / "isq_nocell_p0.v")
        cells = ["isq_nocell_p0"]
    elif case == "verilog":
        v.unlink()
    elif case == "module":
        v.write_text(v.read_text().replace("module isq_buf_p0", "module isq_other"))
    elif case == "timescale":
        v.write_text(v.read_text().replace("1ns/1ps", "1ns/1ns"))
    else:
        lib = verilog_dir / "nokit.lib"
    before = {p.name: p.read_text() for p in verilog_dir.iterdir()}
    with pytest.raises(specify.SpecifyError, match=msg):
        specify.run(cells, lib, verilog_dir)
    assert {p.name: p.read_text() for p in verilog_dir.iterdir()} == before


def test_main_exit_code(capsys):
    assert specify.main(["--lib", str(fixture_lib), "isq_nocell_p0"]) == 1
    assert "specify: verilog/isq_nocell_p0.v: Verilog model missing" in capsys.readouterr().err
    assert specify.main(["--lib", "nokit.lib", "--all"]) == 1
    assert "nokit.lib: Liberty file missing" in capsys.readouterr().err


def test_iverilog_compiles(verilog_dir):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog not on PATH"
    run_all(verilog_dir)
    for c in LOGIC:
        for flags in (["-g2012"], ["-g2012", "-gspecify"]):
            r = subprocess.run([iverilog, *flags, "-o", str(verilog_dir / f"{c}.vvp"),
                                str(verilog_dir / f"{c}.v")], capture_output=True, text=True, timeout=60)
            assert r.returncode == 0, r.stdout + r.stderr
            assert "error" not in (r.stdout + r.stderr).lower(), r.stdout + r.stderr


def test_variants_leave_p0_block_out(verilog_dir):
    run_all(verilog_dir)
    p0, p1 = (verilog_dir / "isq_buf_p0.v").read_text(), (verilog_dir / "isq_buf_p1.v").read_text()
    out = variants.make_p1_verilog(p0, "isq_buf_p0")
    assert specify.BEGIN not in out and out == variants.make_p1_verilog(specify.strip(p0), "isq_buf_p0")

    # p1_verilog keeps p1's own block
    kept = variants.p1_verilog(p0, "isq_buf_p0", p1)
    assert kept == specify.insert(out, specify.existing(p1), "isq_buf_p1")
    assert specify.existing(kept) == specify.existing(p1) != specify.existing(p0).replace("p0", "p1")


def test_ff_block_has_edge_paths_and_setuphold(verilog_dir):
    """The ff's arcs are edge-sensitive paths from PHI falling, its constraints $setuphold of S, R and RST."""
    specify.run(["isq_srff_p0"], ff_fixture_lib, verilog_dir)
    lines = (verilog_dir / "isq_srff_p0.v").read_text().splitlines()
    t = liberty.read(ff_fixture_lib.read_text(), str(ff_fixture_lib))
    delays = {a["pin"]: a["tables"] for a in liberty.arcs(t, "isq_srff_p0") if a["timing_type"] == "falling_edge"}
    for out, polarity in (("Q", "+"), ("QB", "-")):
        rise, fall = (liberty.num(specify.mid(delays[out][k])) for k in ("cell_rise", "cell_fall"))
        want = f"    (negedge PHI => ({out} {polarity}: !RST & (S | (!R & Q)))) = ({rise}, {fall});"
        print(want.strip())
        assert want in lines

    # Setup 70-75.5 ns and hold -50 to -54 ns in the fixture, the greater of rise and fall
    for pin, setup, hold in (("S", "71.5", "-50"), ("R", "73.5", "-52"), ("RST", "75.5", "-54")):
        want = f"    $setuphold(negedge PHI, {pin}, {setup}, {hold});"
        print(want.strip())
        assert want in lines
    assert not any("$width" in ln or "(PHI =>" in ln for ln in lines)


def test_ff_delay_after_phi_falls_in_iverilog(verilog_dir, tmp_path):
    """With -gspecify, Q rises the fixture's middle cell_rise after PHI falls, and QB falls its cell_fall after."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "iverilog or vvp not on PATH"
    specify.run(["isq_srff_p0"], ff_fixture_lib, verilog_dir)
    bench = tmp_path / "tb.v"
    bench.write_text("""`timescale 1ns/1ps
module tb;
  reg S = 0, R = 0, RST = 1, PHI = 1;
  wire Q, QB;
  isq_srff_p0 dut (S, !S, R, !R, RST, !RST, Q, QB, PHI, !PHI);
  initial begin
    #1000 PHI = 0;
    #1000 PHI = 1; RST = 0; S = 1;
    #1000 PHI = 0;
  end
  always @(Q) $display("Q %b %0t", Q, $time);
  always @(QB) $display("QB %b %0t", QB, $time);
  initial #4000 $finish;
endmodule
""")
    exe = tmp_path / "tb.vvp"
    r = subprocess.run([iverilog, "-g2012", "-gspecify", "-o", str(exe), str(verilog_dir / "isq_srff_p0.v"), str(bench)],
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stdout + r.stderr
    out = subprocess.run([vvp, str(exe)], capture_output=True, text=True, timeout=60).stdout
    print(out)
    events = re.findall(r"^(QB?) (\d) (\d+)$", out, re.M)

    # The fixture's middle points: Q cell_rise 92 ns, QB cell_fall 35 ns, after PHI falls at 3000 ns
    assert ("Q", "1", str(3000 * 1000 + 92 * 1000)) in events
    assert ("QB", "0", str(3000 * 1000 + 35 * 1000)) in events


# Typical-corner Liberty that the committed specify blocks come from
committed_lib = ROOT / "lib" / "isophase_typ_1p20V_25C.lib"


@pytest.mark.xfail(not (ROOT / "lib").is_dir(), strict=False, reason="lib/ not committed yet")
def test_committed_verilog_is_generated():
    if not committed_lib.is_file():
        pytest.fail(f"{committed_lib.relative_to(ROOT)} missing: the characteriser's Liberty is not "
                    "committed, so verilog/*.v can't be checked against it")
    t = liberty.read(committed_lib.read_text(), str(committed_lib.relative_to(ROOT)))
    for c in LOGIC:
        v = ROOT / "verilog" / f"{c}.v"
        blk = specify.block(t, c, str(committed_lib.relative_to(ROOT)), str(committed_lib.relative_to(ROOT)))
        assert v.read_text() == specify.insert(v.read_text(), blk, c, str(v)), \
            f"verilog/{c}.v is stale: run python -m isophase.specify --all"
