// ============================================================================
// edtree_ser16.v : behavioural 16:1 serialiser for the PRBS bench
// ============================================================================
`timescale 1ns/1ps

module edtree_ser16 (D, DN, CK, CKN, Q, QN, CK16, CK16N);
  input  [15:0] D, DN;
  input         CK, CKN;
  output        Q, QN, CK16, CK16N;

  wire c2, c2n, c4, c4n, c8, c8n;

  // Ripple dividers without reset
  edtree_dff_1 div2  (.D(c2n),   .DN(c2),   .CK(CK), .CKN(CKN), .Q(c2),   .QN(c2n));
  edtree_dff_1 div4  (.D(c4n),   .DN(c4),   .CK(c2), .CKN(c2n), .Q(c4),   .QN(c4n));
  edtree_dff_1 div8  (.D(c8n),   .DN(c8),   .CK(c4), .CKN(c4n), .Q(c8),   .QN(c8n));
  edtree_dff_1 div16 (.D(CK16N), .DN(CK16), .CK(c8), .CKN(c8n), .Q(CK16), .QN(CK16N));

  case_shifter shifter (.D(D), .CK(CK), .CK16(CK16), .Q(Q), .QN(QN));
endmodule
