// isq_srff_p0: behavioural model
`timescale 1ns/1ps
module isq_srff_p0 (S, SB, R, RB, RST, RSTB, Q, QB, PHI, PHIB);
  // Dual-rail inputs and power clock are legal only as complementary pairs. The model reads S, R,
  // RST and PHI only.
  input S, SB, R, RB, RST, RSTB, PHI, PHIB;
  output reg Q, QB;

  // flip-flop on the falling edge of PHI, Q+ = !RST & (S | (!R & Q))
  always @(negedge PHI) begin
    Q <= !RST & (S | (!R & Q));
    QB <= !(!RST & (S | (!R & Q)));
  end
// BEGIN GENERATED specify: python -m isophase.specify from lib/isophase_typ_1p20V_25C.lib, cell isq_srff_p0; do not edit
  specify
    (negedge PHI => (Q +: !RST & (S | (!R & Q)))) = (85.6854, 34.4822);
    (negedge PHI => (QB -: !RST & (S | (!R & Q)))) = (83.5438, 33.0187);
    $setuphold(negedge PHI, S, 159.51, -131.253);
    $setuphold(negedge PHI, R, 159.87, -7.67375);
    $setuphold(negedge PHI, RST, 454.545, 272.727);
  endspecify
// END GENERATED specify
endmodule
