"""Variant generator tests."""
import pytest

from isophase.rules import ROOT
from isophase import specify, variants
from isophase.variants import HEADER, VariantError, make_p1

p0_cell = "isq_buf_p0"
p1_cell = "isq_buf_p1"
p0_spice = ROOT / "cells" / f"{p0_cell}.spice"
p1_spice = ROOT / "cells" / f"{p1_cell}.spice"


def p0_text():
    if not p0_spice.is_file():
        pytest.fail(f"cells/{p0_cell}.spice missing")
    return p0_spice.read_text()


def first(lines, word):
    """Indices of the lines whose first word is word."""
    return [i for i, ln in enumerate(lines) if ln.split() and ln.split()[0].lower() == word]


def test_only_header_name_and_phi_swap_change():
    src = p0_text()
    out = make_p1(src, p0_cell)
    head = HEADER.format(src=p0_cell)
    assert out.startswith(head)
    assert all(ln.startswith("*") for ln in head.splitlines()), "header is not comment lines"
    a, b = src.splitlines(), out[len(head):].splitlines()
    assert len(a) == len(b)
    (sub,), (ends,) = first(a, ".subckt"), first(a, ".ends")
    assert first(b, ".subckt") == [sub] and first(b, ".ends") == [ends]
    for i, (x, y) in enumerate(zip(a, b)):
        if i not in (sub, ends):
            assert x == y, f"line {i + 1} changed: {x!r} -> {y!r}"
    ta, tb = a[sub].split(), b[sub].split()
    assert ta[1] == p0_cell and tb[1] == p1_cell and ta[0] == tb[0]
    pa, pb = ta[2:], tb[2:]
    assert len(pa) == len(pb) and pa.count("PHI") == 1 and pa.count("PHIB") == 1
    i, j = pa.index("PHI"), pa.index("PHIB")
    want = list(pa)
    want[i], want[j] = "PHIB", "PHI"
    assert pb == want
    assert a[ends].split() == [".ends", p0_cell] and b[ends].split() == [".ends", p1_cell]


def test_transistor_lines_identical():
    src = p0_text()
    out = make_p1(src, p0_cell)

    def devices(t):
        return [ln for ln in t.splitlines() if ln[:1].upper() in ("X", "M")]

    assert devices(src) and devices(out) == devices(src)


def _edit_ports(text, f):
    """Text with the .subckt line's ports replaced by f(ports)."""
    out = []
    for ln in text.splitlines(keepends=True):
        t = ln.split()
        if t and t[0].lower() == ".subckt":
            ln = " ".join(t[:2] + f(t[2:])) + "\n"
        out.append(ln)
    return "".join(out)


@pytest.mark.parametrize("drop", ["PHI", "PHIB"])
def test_missing_clock_port_raises(drop):
    text = _edit_ports(p0_text(), lambda ps: [p for p in ps if p != drop])
    with pytest.raises(VariantError, match="lacks PHI or PHIB"):
        make_p1(text, p0_cell)


def test_doubled_clock_port_raises():
    text = _edit_ports(p0_text(), lambda ps: ps + ["PHI"])
    with pytest.raises(VariantError, match="lacks PHI or PHIB"):
        make_p1(text, p0_cell)


@pytest.mark.parametrize("name", ["isq_buf", "isq_buf_p1", "isq_buf_p0x"])
def test_non_p0_name_raises(name):
    with pytest.raises(VariantError, match="not a _p0 cell"):
        make_p1(p0_text(), name)


def test_subckt_of_another_cell_raises():
    text = p0_text().replace(f".subckt {p0_cell} ", ".subckt isq_other_p0 ")
    assert ".subckt isq_other_p0 " in text
    with pytest.raises(VariantError, match="names isq_other_p0"):
        make_p1(text, p0_cell)


@pytest.mark.parametrize("case", ["none", "two"])
def test_subckt_count_raises(case):
    src = p0_text()
    body = [ln for ln in src.splitlines(keepends=True)
            if not (ln.split() and ln.split()[0].lower() in (".subckt", ".ends"))]
    text = "".join(body) if case == "none" else src + src
    with pytest.raises(VariantError, match="expected one .subckt"):
        make_p1(text, p0_cell)


def test_committed_p1_is_generated():
    if not p1_spice.is_file():
        pytest.fail(f"cells/{p1_cell}.spice missing")
    assert p1_spice.read_text() == make_p1(p0_text(), p0_cell), \
        f"cells/{p1_cell}.spice is stale: run python -m isophase.variants {p0_cell}"


def test_verilog_p1_only_module_name_changes():
    src = specify.strip((ROOT / "verilog" / "isq_buf_p0.v").read_text())
    out = variants.make_p1_verilog(src, "isq_buf_p0")
    head = variants.VHEADER.format(src="isq_buf_p0")
    assert out.startswith(head) and all(l.startswith("//") for l in head.splitlines())
    body = out[len(head):].splitlines()
    assert [l.replace("isq_buf_p1", "isq_buf_p0") for l in body] == src.splitlines()
    assert "module isq_buf_p1 (" in out and "module isq_buf_p0" not in out


def test_verilog_p1_leaves_p0_specify_out():
    src = (ROOT / "verilog" / "isq_buf_p0.v").read_text()
    blk = (f"{specify.BEGIN}: python -m isophase.specify from x.lib, cell isq_buf_p0; do not edit\n"
           f"  specify\n    (A => Q) = (1.234, 5.678);\n  endspecify\n{specify.END}\n")
    with_blk = specify.insert(specify.strip(src), blk, "isq_buf_p0")
    out = variants.make_p1_verilog(with_blk, "isq_buf_p0")
    assert "1.234" not in out and specify.BEGIN not in out
    assert out == variants.make_p1_verilog(specify.strip(src), "isq_buf_p0")
    with pytest.raises(variants.VariantError, match="not one pair"):
        variants.make_p1_verilog(with_blk.replace(specify.END, "// gone"), "isq_buf_p0")


def test_verilog_p1_refuses_other_module():
    with pytest.raises(variants.VariantError):
        variants.make_p1_verilog("module other (A);\nendmodule\n", "isq_buf_p0")


def test_committed_verilog_p1_is_generated():
    """Equal but for p1's own specify block, which test_specify.py checks against lib/."""
    src = (ROOT / "verilog" / "isq_buf_p0.v").read_text()
    p1 = (ROOT / "verilog" / "isq_buf_p1.v").read_text()
    assert specify.strip(p1) == variants.make_p1_verilog(src, "isq_buf_p0"), \
        "verilog/isq_buf_p1.v is stale: run python -m isophase.variants isq_buf_p0"
    assert variants.p1_verilog(src, "isq_buf_p0", p1) == p1
