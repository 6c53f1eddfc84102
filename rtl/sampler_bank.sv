// Sampler bank of one hit channel: the tap pattern and both counter LSBs, clocked by the hit.
module sampler_bank (
  input  logic        hit,
  input  logic [15:0] tap,
  input  logic        a0,
  input  logic        b0,
  output logic [15:0] pattern,
  output logic        a0_hit,
  output logic        b0_hit
);

  always_ff @(posedge hit) begin
    pattern <= tap;
    a0_hit  <= a0;
    b0_hit  <= b0;
  end

endmodule
