// isq_buf_p0: single self-bias QSECRL buffer/inverter, one stage on PHI (architecture, section 3):
// a latch enabled by PHI, transparent while PHI is high; Q = A, QB = !A. Dual-rail input (A, AB)
// and power clock (PHI, PHIB) are legal only as complementary pairs. The behaviour is the source (_p1 is generated from _p0); a specify block from Liberty follows (plan:view:verilog_specify).
`timescale 1ns/1ps
module isq_buf_p0 (A, AB, Q, QB, PHI, PHIB);
  input A, AB, PHI, PHIB;
  output reg Q, QB;
  always @(*)
    if (PHI) begin
      Q = A;
      QB = !A;
    end
// BEGIN GENERATED specify: python -m isophase.specify from lib/isophase_typ_1p20V_25C.lib, cell isq_buf_p0; do not edit
  specify
    (PHI => Q) = (310.904, 259.877);
    (A => Q) = (457.413, 404.115);
    (PHI => QB) = (314.863, 255.922);
    (A => QB) = (457.928, 403.908);
    $setuphold(negedge PHI, A, 436.106, -103.113);
    $width(posedge PHI, 296.951);
  endspecify
// END GENERATED specify
endmodule
