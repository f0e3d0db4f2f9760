// isq_buf_p0: behavioural model
`timescale 1ns/1ps
module isq_buf_p0 (A, AB, Q, QB, PHI, PHIB);
  // Dual-rail input and power clock are legal only as complementary pairs (A/AB, PHI/PHIB).
  // The model reads A and PHI only.
  input A, AB, PHI, PHIB;
  output reg Q, QB;

  // latch, transparent while PHI is high
  always @(*)
    if (PHI) begin
      Q = A;
      QB = !A;
    end
// BEGIN GENERATED specify: python -m isophase.specify from lib/isophase_typ_1p20V_25C.lib, cell isq_buf_p0; do not edit
  specify
    (PHI => Q) = (310.878, 259.805);
    (A => Q) = (457.414, 404.115);
    (PHI => QB) = (314.781, 255.905);
    (A => QB) = (457.928, 403.909);
    $setuphold(negedge PHI, A, 435.992, -103.125);
    $width(posedge PHI, 296.985);
  endspecify
// END GENERATED specify
endmodule
