// ============================================================================
// prbs_tb.v : PRBS run of one 16:1 serialiser build
// ============================================================================
`timescale 1ps/1ps

`ifndef BITS
  `define BITS 65791
`endif
`ifndef SEED
  `define SEED 16'hACE1
`endif
`ifndef PERIOD
  `define PERIOD 1000
`endif
`ifndef OUT
  `define OUT "serial.txt"
`endif

module prbs_tb;

  localparam PERIOD = `PERIOD;
  localparam BITS   = `BITS;
  localparam LIMIT  = `BITS + 1024;

  reg         CK = 1'b0;
  wire        CKN = ~CK;
  reg  [15:0] D;
  wire [15:0] DN = ~D;
  reg         RESET_B = 1'b0;
  wire        Q, QN, CK16, CK16N;

  // --------------------------------------------------------------------------
  // Serialiser
  // --------------------------------------------------------------------------

`ifdef BUILD_EDTREE
  edtree_ser16 dut (.D(D), .DN(DN), .CK(CK), .CKN(CKN), .Q(Q), .QN(QN),
                    .CK16(CK16), .CK16N(CK16N));

  // Divider start states, written by the driver into the run folder
  `include "start.vh"
`elsif BUILD_KIT
  kit_ser16 dut (.D(D), .CK(CK), .RESET_B(RESET_B), .Q(Q), .CK16(CK16));

  // Reset released on a falling edge, away from every capturing edge
  initial begin
    repeat (4) @(negedge CK);
    RESET_B = 1'b1;
  end
`else
  initial begin
    $display("prbs_tb: no build chosen; define BUILD_EDTREE or BUILD_KIT");
    $finish;
  end
`endif

  // Full-rate clock, rising at PERIOD/2 and every PERIOD after
  always #(PERIOD / 2) CK = ~CK;

  // --------------------------------------------------------------------------
  // Lane source
  // --------------------------------------------------------------------------

  reg  [15:0] lfsr;
  reg  [15:0] word;
  reg         feedback;
  reg         last_ck16;
  reg         started = 1'b0;
  integer     lane;
  integer     words = 0;

  // Fibonacci register of x^16 + x^14 + x^13 + x^11 + 1, shifted towards
  // bit 0, which leaves first
  task next_word;
    begin
      for (lane = 0; lane < 16; lane = lane + 1) begin
        word[lane] = lfsr[0];
        feedback   = lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5];
        lfsr       = {feedback, lfsr[15:1]};
      end
    end
  endtask

  initial begin
    lfsr = `SEED;
    next_word;
    D = word;
  end

  // Only a 0 to 1 change of CK16 steps the source. A divider set at time zero
  // makes an x to 1 change, which a clocked source would never see.
  always @(CK16) begin
    if (last_ck16 === 1'b0 && CK16 === 1'b1) begin
      next_word;
      D       <= word;
      words   = words + 1;
      started = 1'b1;
    end
    last_ck16 = CK16;
  end

  // --------------------------------------------------------------------------
  // Serial output
  // --------------------------------------------------------------------------

  integer out;
  integer written = 0;
  integer cycles  = 0;
  integer at_rise = 0;
  integer at_fall = 0;
  integer between = 0;
  integer legs    = 0;
  reg [63:0] phase;

  initial out = $fopen(`OUT, "w");

  // With zero-delay models Q moves on one edge of CK only, so the other
  // edge is the middle of the bit
`ifdef SAMPLE_FALL
  always @(negedge CK) begin
`else
  always @(posedge CK) begin
`endif
    cycles = cycles + 1;
    if (started && written < BITS) begin
`ifdef BUILD_EDTREE
      // Negative output legs
      if ((^Q !== 1'bx && QN !== ~Q) || (^CK16 !== 1'bx && CK16N !== ~CK16))
        legs = legs + 1;
`endif
      $fwrite(out, "%b", Q);
      written = written + 1;
      if (written % 64 == 0)
        $fwrite(out, "\n");
    end
    if (written >= BITS || cycles >= LIMIT)
      close_run;
  end

  // Edge of CK at which each change of Q falls
  always @(Q) begin
    if (started) begin
      phase = ($time + PERIOD / 2) % PERIOD;
      if (phase == 0)
        at_rise = at_rise + 1;
      else if (phase == PERIOD / 2)
        at_fall = at_fall + 1;
      else
        between = between + 1;
    end
  end

  task close_run;
    begin
      $fclose(out);
      $display({"prbs_tb: bits %0d words %0d cycles %0d changes rise %0d fall %0d ",
                "between %0d legs %0d"},
               written, words, cycles, at_rise, at_fall, between, legs);
      $finish;
    end
  endtask

endmodule
