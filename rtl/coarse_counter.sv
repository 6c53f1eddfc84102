// Coarse count: parity of rising and of falling reference edges, and the cycles since the START stamp.
module coarse_counter (
  input  logic       clk,
  input  logic       rst_n,       // synchronised to the rising edge
  input  logic       restart,     // START stamped this cycle
  input  logic [8:0] restart_value,
  output logic       a0,
  output logic       b0,
  output logic [8:0] elapsed,
  output logic       expired      // START older than 384 cycles
);

  // COUNTERS A AND B
  // Hits capture only the least significant bits of A and B, so only those bits
  // run freely. The full count is kept from the START stamp onwards in elapsed.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) a0 <= 1'b0;
    else        a0 <= ~a0;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) b0 <= 1'b0;
    else        b0 <= ~b0;

  // ELAPSED COUNT
  // Stops at 384, which is the watchdog. It is read only after a START has loaded
  // it, so it needs no reset.
  assign expired = elapsed[8] & elapsed[7];

  always_ff @(posedge clk)
    if (restart)       elapsed <= restart_value;
    else if (!expired) elapsed <= elapsed + 9'd1;

endmodule
