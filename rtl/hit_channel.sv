// One hit channel: gated sampler bank, hit flag and its two-flop synchroniser into the reference domain.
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

  logic flag, sync1, sync2, sync3, flag_rst_n, armed, sample_clock;

  // HIT GATE
  // The first edge of a hit wins: once the flag is set, later edges (a ringing gate
  // drive or switch node) must not overwrite the stamp whose cycle count is under
  // way. The kit's clock gate latches armed while the hit is low, so the samplers
  // and the flag see either a whole hit pulse or none.
  assign armed = ~(flag | sync1 | sync2);

  sky130_fd_sc_hd__dlclkp_4 hit_gate (
    .CLK(hit), .GATE(armed), .GCLK(sample_clock)
  );

  sampler_bank bank (
    .hit(sample_clock), .tap, .a0, .b0, .pattern, .a0_hit, .b0_hit
  );

  // FLAG
  // Cleared for one cycle once both synchroniser stages hold it, and clocked by the
  // gated hit, so it is out of reset a whole cycle before armed rises again.
  assign flag_rst_n = rst_n & ~(sync1 & sync2);

  always_ff @(posedge sample_clock or negedge flag_rst_n)
    if (!flag_rst_n) flag <= 1'b0;
    else             flag <= 1'b1;

  // SYNCHRONISER
  // No reset: the flag is held clear in reset, which flushes the stages.
  always_ff @(posedge clk)
    {sync3, sync2, sync1} <= {sync2, sync1, flag};

  assign detect = sync2 & ~sync3;

endmodule
