// One hit channel: sampler bank, hit flag and its two-flop synchroniser into the reference domain.
module hit_channel (
  input  logic        hit,
  input  logic [15:0] tap,
  input  logic        a0,
  input  logic        b0,
  input  logic        clk,
  input  logic        rst_n,
  output logic [15:0] pattern,
  output logic        a0_hit,
  output logic        b0_hit,
  output logic        detect       // one reference cycle, two to three cycles after the hit
);

  logic flag, sync1, sync2, sync3, flag_rst_n;

  sampler_bank bank (
    .hit, .tap, .a0, .b0, .pattern, .a0_hit, .b0_hit
  );

  // FLAG
  // The second stage clears the flag, so the channel is armed again about four
  // cycles after its hit.
  assign flag_rst_n = rst_n & ~sync2;

  always_ff @(posedge hit or negedge flag_rst_n)
    if (!flag_rst_n) flag <= 1'b0;
    else             flag <= 1'b1;

  // SYNCHRONISER
  // No reset: the flag is held clear in reset, which flushes the stages.
  always_ff @(posedge clk)
    {sync3, sync2, sync1} <= {sync2, sync1, flag};

  assign detect = sync2 & ~sync3;

endmodule
