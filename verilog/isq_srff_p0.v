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
    (negedge PHI => (Q +: !RST & (S | (!R & Q)))) = (92.1003, 41.4912);
    (negedge PHI => (QB -: !RST & (S | (!R & Q)))) = (95.8755, 39.3539);
    $setuphold(negedge PHI, S, 294.456, -168.504);
    $setuphold(negedge PHI, R, 294.108, -6.03457);
    $setuphold(negedge PHI, RST, 191.172, -94.8511);
  endspecify
// END GENERATED specify
endmodule
