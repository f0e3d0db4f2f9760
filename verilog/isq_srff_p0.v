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
    (negedge PHI => (Q +: !RST & (S | (!R & Q)))) = (87.8628, 40.6281);
    (negedge PHI => (QB -: !RST & (S | (!R & Q)))) = (89.0803, 38.7687);
    $setuphold(negedge PHI, S, 213.946, -152.036);
    $setuphold(negedge PHI, R, 213.106, -6.39479);
    $setuphold(negedge PHI, RST, 454.545, 272.727);
  endspecify
// END GENERATED specify
endmodule
