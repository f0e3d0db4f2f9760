"""Verilog specify blocks from Liberty."""
from __future__ import annotations

import re
import sys
from pathlib import Path

from isophase import liberty
from isophase.liberty import LibertyError, Table, num, table_range
from isophase.rules import ROOT, load

USAGE = "Usage: python -m isophase.specify [--lib lib/isophase_typ_1p20V_25C.lib] CELL... | --all"
LIB = ROOT / "lib" / "isophase_typ_1p20V_25C.lib"
VERILOG = ROOT / "verilog"
# Marker lines around the generated block, just before endmodule
BEGIN = "// BEGIN GENERATED specify"
END = "// END GENERATED specify"
TIMESCALE = re.compile(r"^\s*`timescale\s+(\S+?)\s*/\s*(\S+)\s*$", re.M)
EDGE = {"falling": "negedge", "rising": "posedge"}


class SpecifyError(Exception):
    """A Verilog model or Liberty cell the generator can't use: the message names the file."""


def label(path) -> str:
    """A path as written in the marker line: relative to the project's root when inside it."""
    p = Path(path).resolve()
    try:
        return str(p.relative_to(ROOT))
    except ValueError:
        return str(path)


def mid(t: Table) -> float:
    """The table's entry at the middle grid point, index (n - 1) // 2 of each index, or a scalar's value."""
    if not t.index_1:
        return float(t.values[0])
    i = (len(t.index_1) - 1) // 2
    if t.index_2 is None:
        return float(t.values[i])
    return float(t.values[i][(len(t.index_2) - 1) // 2])


def _within(v: float, tables: list[Table], what: str):
    """Refuse a value outside the range of its tables."""
    lo = min(table_range(t)[0] for t in tables)
    hi = max(table_range(t)[1] for t in tables)
    if not lo <= v <= hi:
        raise SpecifyError(f"{what}: {num(v)} outside its tables' range {num(lo)}..{num(hi)}")


def _cond(when: str) -> str:
    """A Liberty boolean (! & | ^ * + ') as a Verilog expression."""
    e = re.sub(r"([A-Za-z_]\w*)\s*'", r"!\1", when)
    return e.replace("*", "&").replace("+", "|").replace("&&", "&").replace("||", "|")


def _source(c: liberty.Group, pin: str, path: str) -> str:
    """The data source of an ff output's edge-sensitive path: polarity and next_state.

    next_state is written in Verilog with each state variable as the output whose function it is,
    and the polarity is + for the output of IQ, - for that of IQN."""
    g = c.groups("ff")[0]
    functions = {p.name: (p.attr("function") or "").replace(" ", "") for p in c.groups("pin")}
    if len(g.args) != 2 or functions.get(pin) not in g.args:
        raise SpecifyError(f"{path}:{g.line}: cell {c.name} pin {pin}: function {functions.get(pin)!r} "
                           f"is not a state of ff ({', '.join(g.args)})")
    outputs = {f: name for name, f in functions.items() if f in g.args}
    expr = _cond(g.attr("next_state") or "")
    for n in g.args:
        if re.search(rf"\b{n}\b", expr):
            if n not in outputs:
                raise SpecifyError(f"{path}:{g.line}: cell {c.name}: no output pin has function {n}")
            expr = re.sub(rf"\b{n}\b", outputs[n], expr)
    return ("+" if functions[pin] == g.args[0] else "-") + f": {expr}"


def block(tree: liberty.Group, cell: str, lib_label: str, path: str = "<tree>") -> str:
    """The marked specify block of a cell, ending in a newline.

    Entries follow the Liberty file's order, in ns under `timescale 1ns/1ps, with numbers as
    Liberty writes them (%.6g). Each value is taken at the middle grid point of its table. An ff's
    clock arcs are edge-sensitive paths, (negedge PHI => (Q +: next state)); a latch's are full
    paths, since its output also follows the data while it is open."""
    # Timing arcs and constraints
    c = liberty.cell(tree, cell, path)
    ff = bool(c.groups("ff"))
    lines, seen, checks = [], set(), {}
    for a in liberty.arcs(tree, cell, path):
        tt, t = a["timing_type"], a["tables"]
        what = f"{path}:{a['line']}: cell {cell} pin {a['pin']} timing {a['related_pin']}"
        kind = tt.split("_")[0]
        if kind in ("setup", "hold"):
            # Take the larger of rise_constraint and fall_constraint, which may be negative
            cons = [t[k] for k in liberty.CONSTRAINTS if k in t]
            if not cons:
                raise SpecifyError(f"{what}: {tt} without rise_constraint or fall_constraint")
            v = max(mid(x) for x in cons)
            _within(v, cons, f"{what} {tt}")
            key = (a["pin"], a["related_pin"], tt.split("_")[1])
            if kind in checks.setdefault(key, {}):
                raise SpecifyError(f"{what}: two {tt} arcs")
            checks[key][kind] = v
            continue
        # Delay arcs, a when as if (...)
        delays = [t.get("cell_rise"), t.get("cell_fall")]
        if delays == [None, None]:
            continue
        key = (a["related_pin"], a["pin"], a["when"])
        if key in seen:
            raise SpecifyError(f"{what}: two arcs {a['related_pin']} -> {a['pin']}"
                               + (f" when {a['when']}" if a["when"] else ""))
        seen.add(key)
        vals = []
        for name, d in zip(("cell_rise", "cell_fall"), delays):
            if d is not None:
                _within(mid(d), [d], f"{what} {name}")
                vals.append(num(mid(d)))
        cond = f"if ({_cond(a['when'])}) " if a["when"] else ""
        if ff and tt in ("rising_edge", "falling_edge"):
            route = f"{EDGE[tt.split('_')[0]]} {a['related_pin']} => ({a['pin']} {_source(c, a['pin'], path)})"
        else:
            route = f"{a['related_pin']} => {a['pin']}"
        lines.append(f"    {cond}({route}) = " + (f"({vals[0]}, {vals[1]});" if len(vals) == 2 else f"{vals[0]};"))

    # Setup and hold checks
    for (pin, clk, edge), v in checks.items():
        e = EDGE[edge]
        if "setup" in v and "hold" in v:
            lines.append(f"    $setuphold({e} {clk}, {pin}, {num(v['setup'])}, {num(v['hold'])});")
        elif "setup" in v:
            lines.append(f"    $setup({pin}, {e} {clk}, {num(v['setup'])});")
        else:
            lines.append(f"    $hold({e} {clk}, {pin}, {num(v['hold'])});")

    # Pulse widths where positive
    for p in c.groups("pin"):
        for key, e in (("min_pulse_width_high", "posedge"), ("min_pulse_width_low", "negedge")):
            w = p.attr(key)
            if w is not None and liberty._num(w, f"{path}:{p.line}: cell {cell} pin {p.name} {key}") > 0:
                lines.append(f"    $width({e} {p.name}, {num(float(w))});")

    if not lines:
        raise SpecifyError(f"{path}: cell {cell} has no delay arc and no constraint")
    head = f"{BEGIN}: python -m isophase.specify from {lib_label}, cell {cell}; do not edit"
    return "\n".join([head, "  specify", *lines, "  endspecify", END]) + "\n"


def strip(text: str, path: str = "<text>") -> str:
    """The Verilog text without its generated specify block (marker lines included)."""
    lines = text.splitlines(keepends=True)
    begins = [i for i, ln in enumerate(lines) if ln.lstrip().startswith(BEGIN)]
    ends = [i for i, ln in enumerate(lines) if ln.strip() == END]
    if not begins and not ends:
        return text
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise SpecifyError(f"{path}: {len(begins)} BEGIN and {len(ends)} END specify markers, "
                           "not one pair")
    return "".join(lines[:begins[0]] + lines[ends[0] + 1:])


def existing(text: str, path: str = "<text>") -> str | None:
    """The generated block of a text (marker lines included), or None."""
    rest = strip(text, path)
    if rest == text:
        return None
    lines = text.splitlines(keepends=True)
    b = next(i for i, ln in enumerate(lines) if ln.lstrip().startswith(BEGIN))
    e = next(i for i, ln in enumerate(lines) if ln.strip() == END)
    return "".join(lines[b:e + 1])


def module_name(text: str, path: str) -> str:
    """The name of the one module in a Verilog text."""
    names = re.findall(r"^\s*module\s+(\w+)", text, re.M)
    if len(names) != 1:
        raise SpecifyError(f"{path}: expected one module, found {len(names)}")
    return names[0]


def insert(text: str, blk: str, cell: str, path: str = "<text>") -> str:
    """text with blk as its specify block, just before endmodule.

    An old block is replaced, and the behavioural model above it is left as it is."""
    if module_name(text, path) != cell:
        raise SpecifyError(f"{path}: module {module_name(text, path)}, not {cell}")
    m = TIMESCALE.findall(text)
    if m != [("1ns", "1ps")]:
        raise SpecifyError(f"{path}: timescale {m or 'missing'}, not 1ns/1ps")
    lines = strip(text, path).splitlines(keepends=True)
    ends = [i for i, ln in enumerate(lines) if ln.strip() == "endmodule"]
    if len(ends) != 1:
        raise SpecifyError(f"{path}: expected one endmodule line, found {len(ends)}")
    return "".join(lines[:ends[0]]) + blk + "".join(lines[ends[0]:])


def run(cell_names: list[str], lib_path=LIB, vdir=VERILOG) -> list[Path]:
    """Write the block of each cell into vdir/CELL.v; returns the files changed."""
    # Read and check the Liberty
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        raise SpecifyError(f"{label(lib_path)}: Liberty file missing")
    try:
        tree = liberty.read(lib_path.read_text(), label(lib_path))
        liberty.check(tree, label(lib_path))
    except LibertyError as e:
        raise SpecifyError(str(e)) from None

    # New texts of every cell
    outs = {}
    for name in cell_names:
        vpath = Path(vdir) / f"{name}.v"
        if not vpath.is_file():
            raise SpecifyError(f"{label(vpath)}: Verilog model missing")
        try:
            blk = block(tree, name, label(lib_path), label(lib_path))
        except LibertyError as e:
            raise SpecifyError(str(e)) from None
        text = vpath.read_text()
        outs[vpath] = (text, insert(text, blk, name, label(vpath)))

    # Write only once every cell passed
    changed = []
    for vpath, (old, new) in outs.items():
        if new != old:
            vpath.write_text(new)
            changed.append(vpath)
    return changed


def main(argv=None) -> int:
    args = list(argv if argv is not None else sys.argv[1:])
    lib_path = LIB
    if args[:1] == ["--lib"]:
        if len(args) < 2:
            print("specify: --lib needs a path", file=sys.stderr)
            return 1
        lib_path, args = Path(args[1]), args[2:]
    if args == ["--all"]:
        args = list(load()["cells.logic"])
    if not args or "--all" in args:
        print(USAGE, file=sys.stderr)
        return 1
    try:
        changed = run(args, lib_path)
    except SpecifyError as e:
        print(f"specify: {e}", file=sys.stderr)
        return 1
    for p in changed:
        print(f"isophase.specify: wrote {label(p)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
