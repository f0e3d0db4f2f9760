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
endmodule
