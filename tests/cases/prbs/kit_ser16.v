// ============================================================================
// kit_ser16.v : behavioural 16:1 serialiser on kit dividers
// ============================================================================
`timescale 1ns/1ps

module kit_ser16 (D, CK, RESET_B, Q, CK16);
  input  [15:0] D;
  input         CK, RESET_B;
  output        Q, CK16;

  wire c2, c2n, c4, c4n, c8, c8n, c16n, ckn, qn;

  // Ripple dividers with reset
  sg13g2_dfrbp_1 div2  (.D(c2n),  .CLK(CK), .RESET_B(RESET_B), .Q(c2),   .Q_N(c2n));
  sg13g2_dfrbp_1 div4  (.D(c4n),  .CLK(c2), .RESET_B(RESET_B), .Q(c4),   .Q_N(c4n));
  sg13g2_dfrbp_1 div8  (.D(c8n),  .CLK(c4), .RESET_B(RESET_B), .Q(c8),   .Q_N(c8n));
  sg13g2_dfrbp_1 div16 (.D(c16n), .CLK(c8), .RESET_B(RESET_B), .Q(CK16), .Q_N(c16n));

  // The shifter moves Q on the falling edge of its clock, here the rising
  // edge of CK
  sg13g2_inv_1 invert (.A(CK), .Y(ckn));
  case_shifter shifter (.D(D), .CK(ckn), .CK16(CK16), .Q(Q), .QN(qn));
endmodule
