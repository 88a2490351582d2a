// ============================================================================
// edtree_dlat_1.v : D-latch, transparent while CK is high, no timing
// ============================================================================

module edtree_dlat_1 (D, DN, CK, CKN, Q, QN);
  input  D, DN, CK, CKN;
  output Q, QN;

  reg IQ;

  always @(*)
    if (CK)
      IQ = D;

  assign Q  = IQ;
  assign QN = !IQ;
endmodule
