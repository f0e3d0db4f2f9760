"""Verilog model tests."""
import shutil
import subprocess
from pathlib import Path

import pytest

from isophase.rules import ROOT

FAULT = ROOT / "tests" / "faults" / "srff_model_set_wins.patch"

# Next state of the SR flip-flop with reset, (Q, S, R, RST) -> Q+: set wins over R, RST over both
NEXT_SRFF = {
    (0, 0, 0, 0): 0, (0, 0, 1, 0): 0, (0, 1, 0, 0): 1, (0, 1, 1, 0): 1,
    (1, 0, 0, 0): 1, (1, 0, 1, 0): 0, (1, 1, 0, 0): 1, (1, 1, 1, 0): 1,
    (0, 0, 0, 1): 0, (0, 0, 1, 1): 0, (0, 1, 0, 1): 0, (0, 1, 1, 1): 0,
    (1, 0, 0, 1): 0, (1, 0, 1, 1): 0, (1, 1, 0, 1): 0, (1, 1, 1, 1): 0,
}

# Each case: load the state with one clock, step the inputs with PHI high (no edge: Q must hold),
# then let PHI fall
BENCH = """`timescale 1ns/1ps
module tb;
  reg S, R, RST, PHI;
  wire Q, QB;
  CELL dut (.S(S), .SB(!S), .R(R), .RB(!R), .RST(RST), .RSTB(!RST), .Q(Q), .QB(QB), .PHI(PHI), .PHIB(!PHI));
  integer q0, s, r, rst;
  initial begin
    PHI = 0;
    for (q0 = 0; q0 < 2; q0 = q0 + 1)
      for (rst = 0; rst < 2; rst = rst + 1)
        for (r = 0; r < 2; r = r + 1)
          for (s = 0; s < 2; s = s + 1) begin
            S = q0; R = !q0; RST = !q0; #10 PHI = 1; #10 PHI = 0; #10;
            PHI = 1; #5 S = s; R = r; RST = rst; #5;
            $display("held q0 = %0d s = %0d r = %0d rst = %0d q = %0d qb = %0d", q0, s, r, rst, Q, QB);
            PHI = 0; #10;
            $display("next q0 = %0d s = %0d r = %0d rst = %0d q = %0d qb = %0d", q0, s, r, rst, Q, QB);
          end
    $finish;
  end
endmodule
"""


def run_model(model: Path, cell: str, tmp: Path) -> dict:
    """{(kind, q0, s, r, rst): (q, qb)} of the model in Icarus."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "iverilog or vvp not on PATH"
    tb = tmp / f"tb_{cell}.v"
    tb.write_text(BENCH.replace("CELL", cell))
    out = tmp / f"{cell}.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(out), str(model), str(tb)], check=True,
                   capture_output=True, text=True)
    p = subprocess.run([vvp, "-n", str(out)], check=True, capture_output=True, text=True)
    rows = {}
    for line in p.stdout.splitlines():
        if not line.startswith(("held ", "next ")):
            continue
        words = line.split()
        vals = {words[i]: words[i + 2] for i in range(1, len(words) - 2, 3)}
        key = (words[0], int(vals["q0"]), int(vals["s"]), int(vals["r"]), int(vals["rst"]))
        rows[key] = (vals["q"], vals["qb"])
    assert len(rows) == 32, f"{cell}: {len(rows)} rows read, 32 expected:\n{p.stdout}"
    return rows


def misses(rows: dict) -> list[str]:
    """Cases where the model differs from the next-state table or moves without an edge."""
    out = []
    for (q0, s, r, rst), q1 in NEXT_SRFF.items():
        held = rows[("held", q0, s, r, rst)]
        nxt = rows[("next", q0, s, r, rst)]
        if held != (str(q0), str(1 - q0)):
            out.append(f"Q={q0} S={s} R={r} RST={rst}: PHI high, Q/QB {held[0]}/{held[1]}, not held at {q0}")
        if nxt != (str(q1), str(1 - q1)):
            out.append(f"Q={q0} S={s} R={r} RST={rst}: after PHI falls Q/QB {nxt[0]}/{nxt[1]}, not {q1}/{1 - q1}")
    return out


@pytest.mark.parametrize("cell", ["isq_srff_p0", "isq_srff_p1"])
def test_srff_model_against_the_next_state_table(cell, tmp_path):
    print(f"{cell}: 16 state and input combinations, held and after PHI falls")
    rows = run_model(ROOT / "verilog" / f"{cell}.v", cell, tmp_path)
    bad = misses(rows)
    for m in bad:
        print(m)
    assert not bad


def test_srff_model_with_set_over_reset_fails(tmp_path):
    # Apply the deliberate test bug to a copy
    copy = tmp_path / "tree"
    (copy / "verilog").mkdir(parents=True)
    shutil.copy(ROOT / "verilog" / "isq_srff_p0.v", copy / "verilog")
    first = FAULT.read_text().splitlines()[0]
    assert "deliberate test bug" in first
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, check=True, capture_output=True)
    print("patched model: set wins over RST")
    bad = misses(run_model(copy / "verilog" / "isq_srff_p0.v", "isq_srff_p0", tmp_path))
    for m in bad:
        print(m)
    assert any("RST=1" in m for m in bad)
