// Logic of the converter: reset synchronisers, counters, hit channels, conversion and DLL control.
module tdc_logic (
  input  logic        clk,          // CLK receiver output
  input  logic        rst_n,
  input  logic        start_hit,
  input  logic        stop_hit,
  input  logic [15:0] tap,          // sampler-side taps s0..s15
  input  logic        clk_dll,
  input  logic        early,
  input  logic        d4,
  input  logic        d6,
  input  logic        d8,
  input  logic        d10,
  input  logic        d12,
  input  logic        d14,
  input  logic        d15,
  output logic [7:0]  count,
  output logic [3:0]  code,
  output logic        valid,
  output logic        over,
  output logic        neg,
  output logic        locked,
  output logic        up,
  output logic        dn,
  output logic        acq,
  output logic        wide
);

  logic        rst_meta, rst_clk_n;
  logic        a0, b0, expired, restart;
  logic [8:0]  elapsed, restart_value;
  logic [15:0] start_pattern, stop_pattern;
  logic        start_a0, start_b0, start_detect, stop_a0, stop_b0, stop_detect;
  logic [11:0] result;

  // RESET SYNCHRONISER
  // Released on the rising edge, so counter B always counts first.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_clk_n, rst_meta} <= '0;
    else        {rst_clk_n, rst_meta} <= {rst_meta, 1'b1};

  // CONVERSION
  coarse_counter counter (
    .clk, .rst_n(rst_clk_n), .restart, .restart_value, .a0, .b0, .elapsed, .expired
  );

  hit_channel start_channel (
    .hit(start_hit), .tap, .a0, .b0, .clk, .rst_n(rst_clk_n),
    .pattern(start_pattern), .a0_hit(start_a0), .b0_hit(start_b0), .detect(start_detect)
  );

  hit_channel stop_channel (
    .hit(stop_hit), .tap, .a0, .b0, .clk, .rst_n(rst_clk_n),
    .pattern(stop_pattern), .a0_hit(stop_a0), .b0_hit(stop_b0), .detect(stop_detect)
  );

  conversion convert (
    .clk, .rst_n(rst_clk_n), .a0, .elapsed, .expired,
    .start_pattern, .start_a0, .start_b0, .start_detect,
    .stop_pattern, .stop_a0, .stop_b0, .stop_detect,
    .restart, .restart_value, .result, .valid, .over, .neg
  );

  assign count = result[11:4];
  assign code  = result[3:0];

  // DLL
  dll_control dll (
    .clk_dll, .rst_n, .early, .d4, .d6, .d8, .d10, .d12, .d14, .d15, .up, .dn, .acq, .wide, .locked
  );

endmodule
