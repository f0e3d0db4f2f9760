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
    (PHI => Q) = (283.822, 220.865);
    (A => Q) = (450.781, 389.778);
    (PHI => QB) = (285.91, 218.799);
    (A => QB) = (451.768, 389.078);
    $setuphold(negedge PHI, A, 409.484, -102.258);
    $width(posedge PHI, 262.042);
  endspecify
// END GENERATED specify
endmodule
