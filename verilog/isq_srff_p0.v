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
    (negedge PHI => (Q +: !RST & (S | (!R & Q)))) = (92.0446, 41.4923);
    (negedge PHI => (QB -: !RST & (S | (!R & Q)))) = (95.795, 39.3394);
    $setuphold(negedge PHI, S, 294.362, -168.689);
    $setuphold(negedge PHI, R, 294.132, -5.98078);
    $setuphold(negedge PHI, RST, 191.193, -94.9257);
  endspecify
// END GENERATED specify
endmodule
