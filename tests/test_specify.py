"""isophase.specify on copies of verilog/*.v in tmp_path with the fixture Liberty
tests/cases/specify_fixture.lib (made-up figures), iverilog on the result, the variants generator
leaving p0's block out of p1, and the committed Verilog against the committed lib/."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from isophase import liberty, specify, variants
from isophase.rules import ROOT, load

FIX = Path(__file__).parent / "cases" / "specify_fixture.lib"
LOGIC = list(load()["cells.logic"])


@pytest.fixture
def vdir(tmp_path):
    """The committed models with their generated specify block taken out: the hand-written
    behaviour that the generator starts from."""
    for c in LOGIC:
        src = ROOT / "verilog" / f"{c}.v"
        (tmp_path / f"{c}.v").write_text(specify.strip(src.read_text(), str(src)))
    return tmp_path


def tree():
    return liberty.read(FIX.read_text(), str(FIX))


def test_block_before_endmodule_behaviour_kept(vdir):
    orig = {c: (vdir / f"{c}.v").read_text() for c in LOGIC}
    assert specify.run(LOGIC, FIX, vdir) == [vdir / f"{c}.v" for c in LOGIC]
    for c in LOGIC:
        out = (vdir / f"{c}.v").read_text()
        lines = out.splitlines()
        b = next(i for i, ln in enumerate(lines) if ln.startswith(specify.BEGIN))
        assert lines[b] == (f"{specify.BEGIN}: python -m isophase.specify from {specify.label(FIX)}, cell {c}; do not edit")
        assert lines[b + 1].strip() == "specify" and lines[-3].strip() == "endspecify"
        assert lines[-2] == specify.END and lines[-1] == "endmodule"
        assert out.startswith(orig[c][:orig[c].index("endmodule")])
        assert specify.strip(out) == orig[c]
    assert specify.run(LOGIC, FIX, vdir) == []              # twice: nothing changes


def test_values_are_middle_grid_point(vdir):
    specify.run(["isq_buf_p0"], FIX, vdir)
    out = (vdir / "isq_buf_p0.v").read_text()
    paths = dict(re.findall(r"\((\w+ => \w+)\) = \(([^)]*)\);", out))
    assert sorted(paths) == ["A => Q", "A => QB", "PHI => Q", "PHI => QB"]
    for a in liberty.arcs(tree(), "isq_buf_p0"):
        if "cell_rise" not in a["tables"]:
            continue
        rise, fall = (float(x) for x in paths[f"{a['related_pin']} => {a['pin']}"].split(","))
        for v, tab in ((rise, a["tables"]["cell_rise"]), (fall, a["tables"]["cell_fall"])):
            assert v == tab.values[2][2] == liberty.table_at(tab, tab.index_1[2], tab.index_2[2])
            assert min(map(min, tab.values)) < v < max(map(max, tab.values))
    # fixture: setup 0.62/0.71, hold -0.18/-0.24 ns against PHI falling; PHI high at least 2.5 ns
    assert "    $setuphold(negedge PHI, A, 0.71, -0.18);" in out.splitlines()
    assert "    $width(posedge PHI, 2.5);" in out.splitlines()


def test_replaces_old_block(vdir):
    v = vdir / "isq_buf_p0.v"
    orig = v.read_text()
    stale = orig.replace("endmodule", f"{specify.BEGIN}: old\n  specify\n    (A => Q) = (9, 9);\n"
                                      f"  endspecify\n{specify.END}\nendmodule")
    v.write_text(stale)
    specify.run(["isq_buf_p0"], FIX, vdir)
    out = v.read_text()
    assert "(9, 9)" not in out and out.count(specify.BEGIN) == 1 and specify.strip(out) == orig


@pytest.mark.parametrize("case, msg", [
    ("cell", "cell isq_nocell_p0 not in the library"),
    ("verilog", r"isq_buf_p0\.v: Verilog model missing"),
    ("module", r"isq_buf_p0\.v: module isq_other, not isq_buf_p0"),
    ("timescale", r"isq_buf_p0\.v: timescale .*not 1ns/1ps"),
    ("lib", r"nokit\.lib: Liberty file missing")])
def test_refusals_name_the_file(vdir, case, msg, capsys):
    v, lib, cells = vdir / "isq_buf_p0.v", FIX, ["isq_buf_p0"]
    if case == "cell":
        shutil.copy(v, vdir / "isq_nocell_p0.v")
        cells = ["isq_nocell_p0"]
    elif case == "verilog":
        v.unlink()
    elif case == "module":
        v.write_text(v.read_text().replace("module isq_buf_p0", "module isq_other"))
    elif case == "timescale":
        v.write_text(v.read_text().replace("1ns/1ps", "1ns/1ns"))
    else:
        lib = vdir / "nokit.lib"
    before = {p.name: p.read_text() for p in vdir.iterdir()}
    with pytest.raises(specify.SpecifyError, match=msg):
        specify.run(cells, lib, vdir)
    assert {p.name: p.read_text() for p in vdir.iterdir()} == before


def test_main_exit_code(capsys):
    assert specify.main(["--lib", str(FIX), "isq_nocell_p0"]) == 1
    assert "specify: verilog/isq_nocell_p0.v: Verilog model missing" in capsys.readouterr().err
    assert specify.main(["--lib", "nokit.lib", "--all"]) == 1
    assert "nokit.lib: Liberty file missing" in capsys.readouterr().err


def test_iverilog_compiles(vdir):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog not on PATH"
    specify.run(LOGIC, FIX, vdir)
    for c in LOGIC:
        for flags in (["-g2012"], ["-g2012", "-gspecify"]):
            r = subprocess.run([iverilog, *flags, "-o", str(vdir / f"{c}.vvp"), str(vdir / f"{c}.v")],
                               capture_output=True, text=True, timeout=60)
            assert r.returncode == 0, r.stdout + r.stderr
            assert "error" not in (r.stdout + r.stderr).lower(), r.stdout + r.stderr


def test_variants_leave_p0_block_out(vdir):
    specify.run(LOGIC, FIX, vdir)
    p0, p1 = (vdir / "isq_buf_p0.v").read_text(), (vdir / "isq_buf_p1.v").read_text()
    out = variants.make_p1_verilog(p0, "isq_buf_p0")
    assert specify.BEGIN not in out and out == variants.make_p1_verilog(specify.strip(p0), "isq_buf_p0")
    kept = variants.p1_verilog(p0, "isq_buf_p0", p1)           # p1's own block is kept
    assert kept == specify.insert(out, specify.existing(p1), "isq_buf_p1")
    assert specify.existing(kept) == specify.existing(p1) != specify.existing(p0).replace("p0", "p1")


LIB = ROOT / "lib" / "isophase_typ_1p20V_25C.lib"


@pytest.mark.xfail(not (ROOT / "lib").is_dir(), strict=False, reason="lib/ not committed yet: issue 4")
def test_committed_verilog_is_generated():
    if not LIB.is_file():
        pytest.fail(f"{LIB.relative_to(ROOT)} missing: the characteriser's Liberty (issue 4) is not "
                    "committed, so verilog/*.v can't be checked against it")
    t = liberty.read(LIB.read_text(), str(LIB.relative_to(ROOT)))
    for c in LOGIC:
        v = ROOT / "verilog" / f"{c}.v"
        blk = specify.block(t, c, str(LIB.relative_to(ROOT)), str(LIB.relative_to(ROOT)))
        assert v.read_text() == specify.insert(v.read_text(), blk, c, str(v)), \
            f"verilog/{c}.v is stale: run python -m isophase.specify --all"
