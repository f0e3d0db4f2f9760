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
    (PHI => Q) = (143.32, 77.7257);
    (A => Q) = (145.785, 79.5742);
    (PHI => QB) = (143.504, 77.3962);
    (A => QB) = (145.805, 79.6785);
    $setuphold(negedge PHI, A, 114.36, -10.6254);
    $width(posedge PHI, 101.832);
  endspecify
// END GENERATED specify
endmodule
