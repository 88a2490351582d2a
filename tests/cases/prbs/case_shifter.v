// ============================================================================
// case_shifter.v : word capture and shift-out of the case serialiser
// ============================================================================
`timescale 1ns/1ps

module case_shifter (D, CK, CK16, Q, QN);
  input  [15:0] D;
  input         CK, CK16;
  output        Q, QN;

  reg [15:0] word;
  reg [15:0] shift;
  reg        fresh = 1'b0;
  reg        IQ;

  always @(posedge CK16) begin
    word  <= D;
    fresh <= 1'b1;
  end

  // Lane 0 leaves half a period after the capturing edge
  always @(negedge CK) begin
    if (fresh) begin
      shift = word;
      fresh = 1'b0;
    end
    IQ    <= shift[0];
    shift = shift >> 1;
  end

  assign Q  = IQ;
  assign QN = ~IQ;
endmodule
