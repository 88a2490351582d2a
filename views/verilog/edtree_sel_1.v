// ============================================================================
// edtree_sel_1.v : 2:1 selector, Y = S ? A : B, no timing
// ============================================================================

module edtree_sel_1 (A, AN, B, BN, S, SN, Y, YN);
  input  A, AN, B, BN, S, SN;
  output Y, YN;

  assign Y  = S ? A : B;
  assign YN = !Y;
endmodule
