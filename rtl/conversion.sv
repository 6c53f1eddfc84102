// Conversion: hit codes, pairing of STOP with START, the 13-bit difference and its flags.
module conversion #(
  parameter int unsigned A_FIRST = 3,   // A0 is used for fronts A_FIRST..A_LAST, B0 elsewhere
  parameter int unsigned A_LAST  = 10
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        a0,
  input  logic [8:0]  elapsed,
  input  logic        expired,
  input  logic [15:0] start_pattern,
  input  logic        start_a0,
  input  logic        start_b0,
  input  logic        start_detect,
  input  logic [15:0] stop_pattern,
  input  logic        stop_a0,
  input  logic        stop_b0,
  input  logic        stop_detect,
  output logic        restart,
  output logic [8:0]  restart_value,
  output logic [11:0] result,
  output logic        valid,
  output logic        over,
  output logic        neg
);

  // FRONT DECODER
  // The front is a 1 after a 1 and before a 0, which tolerates one bubble on
  // either side of it.
  function automatic logic [3:0] front(input logic [15:0] p);
    logic [3:0] code;
    code = '0;
    for (int k = 0; k < 16; k++)
      if (p[(k + 15) % 16] & p[k] & ~p[(k + 1) % 16]) code = code | 4'(k);
    return code;
  endfunction

  // LAG
  // A hit reaches detect two or three rising edges after the edge that launched its
  // front, and the captured LSB tells which: lag is 1 for three. A0 serves where the
  // front lies far from A's edge and B0 elsewhere; for fronts in the upper half B has
  // already counted the falling edge of the launching cycle.
  function automatic logic lag(input logic [3:0] code, input logic a0_hit, input logic b0_hit,
                               input logic a0_now);
    logic parity;
    parity = (code >= 4'(A_FIRST) && code <= 4'(A_LAST)) ? a0_hit : (b0_hit ^ code[3]);
    return a0_now ^ parity;
  endfunction

  logic [3:0]  start_front, start_code, stop_code;
  (* fsm_encoding = "none" *)
  logic [3:0]  start_held;     // a register, not a state machine to recode
  logic        start_lag, stop_lag, stop_wait, start_valid, pair;
  logic [8:0]  cycles;
  logic [12:0] difference;

  // START STAMP
  // The front is held from the START detect, so a later START can use the sampler
  // bank once its channel is armed again without touching a stamp that waits for STOP.
  assign start_front = front(start_pattern);
  assign start_code  = start_detect ? start_front : start_held;
  assign stop_code   = front(stop_pattern);
  assign start_lag   = lag(start_front, start_a0, start_b0, a0);
  assign stop_lag    = lag(stop_code, stop_a0, stop_b0, a0 ^ stop_wait);

  // DIFFERENCE
  // elapsed counts rising edges from the START stamp, loaded so that it holds the
  // launching-edge difference plus the STOP lag. A START detected this cycle pairs
  // with a STOP of this cycle or of the one before (stop_wait).
  assign restart       = start_detect;
  assign restart_value = 9'd1 + 9'(start_lag);
  assign cycles        = start_detect ? 9'(start_lag) - 9'(stop_wait) : elapsed;
  assign difference    = {cycles, stop_code} - {8'd0, stop_lag, start_code};

  assign pair = (stop_detect & (start_detect | start_valid)) | (stop_wait & start_detect);

  // REGISTERS
  always_ff @(posedge clk)
    if (start_detect) start_held <= start_front;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start_valid <= 1'b0;
      stop_wait   <= 1'b0;
      result      <= '0;
      valid       <= 1'b0;
      over        <= 1'b0;
      neg         <= 1'b0;
    end else begin
      valid     <= pair;
      stop_wait <= stop_detect & ~start_detect & ~start_valid;

      if (pair) begin
        start_valid <= 1'b0;
        neg         <= 1'b0;
        over        <= 1'b0;
        result      <= difference[11:0];
        if (expired & ~start_detect) begin
          over   <= 1'b1;
          result <= '1;
        end else if (&difference[12:5]) begin
          neg <= 1'b1;
        end else if (difference[12]) begin
          over   <= 1'b1;
          result <= '1;
        end
      end else if (start_detect) begin
        start_valid <= 1'b1;
      end
    end

endmodule
