// Directed testbench of the converter logic: pairing, reset phases and the range ends.
`timescale 1ps / 1ps
module logic_tb;

  localparam int PERIOD = 4000;
  localparam int LSB    = 250;
  localparam int TAP0   = 350;            // reference edge to tap 0

  logic        clk = 1'b0, rst_n = 1'b0, start_hit = 1'b0, stop_hit = 1'b0, early = 1'b0;
  logic [16:0] line;
  logic [7:0]  count;
  logic [3:0]  code;
  logic        valid, over, neg, locked, up, dn, acq;

  int failures = 0, unknown_outputs = 0, checks = 0;
  int later_hit = 0;

  // DELAY LINE MODEL
  always #(PERIOD / 2) clk = ~clk;

  for (genvar k = 0; k <= 16; k++) begin : taps
    always @(clk) line[k] <= #(TAP0 + k * LSB) clk;
  end

  always @(posedge line[0]) early <= ~early;

  tdc_logic dut (
    .clk, .rst_n, .start_hit, .stop_hit, .tap(line[15:0]), .clk_dll(line[0]), .early,
    .d4(line[4]), .d5(line[5]), .d6(line[6]), .d8(line[8]), .d12(line[12]), .d15(line[15]),
    .count, .code, .valid, .over, .neg, .locked, .up, .dn, .acq
  );

  // UNKNOWN OUTPUTS
  always @(posedge clk)
    if (rst_n && $time > 20 * PERIOD && $isunknown({count, code, valid, over, neg, locked, up, dn, acq})) begin
      unknown_outputs++;
      if (unknown_outputs < 5) $display("unknown output at %0t ps", $time);
    end

  // STIMULUS
  // A hit time is given as cycle, bin and offset within the bin; mid-bin hits make
  // an ideal converter exact.
  function automatic longint hit_time(longint cycle, int bin, int offset);
    return cycle * PERIOD + TAP0 + bin * LSB + offset;
  endfunction

  task automatic fire_start(input longint at);
    #(at - $time);
    start_hit = 1'b1;
    #2000 start_hit = 1'b0;
  endtask

  task automatic fire_stop(input longint at);
    #(at - $time);
    stop_hit = 1'b1;
    #2000 stop_hit = 1'b0;
  endtask

  task automatic convert(input longint cycle, input int bin, input longint size, input string name);
    longint start_at, stop_at, expected;
    logic   expect_over, expect_neg;
    int     seen_valid;
    start_at = hit_time(cycle, bin, LSB / 2);
    stop_at  = start_at + size * LSB;
    later_hit = (start_at > stop_at) ? start_at : stop_at;
    expect_over = size >= 4096;
    expect_neg  = size < 0;
    expected    = expect_over ? 4095 : (size < 0 ? 4096 + size : size);
    fork
      fire_start(start_at);
      fire_stop(stop_at);
      begin
        seen_valid = 0;
        #(later_hit - $time);
        repeat (4) @(posedge clk) begin
          #1;
          if (valid) seen_valid++;
          if (valid) begin
            checks++;
            if ({count, code} !== 12'(expected) || over !== expect_over || neg !== expect_neg) begin
              failures++;
              $display("FAIL %s: start bin %0d size %0d read %0d over %b neg %b", name, bin, size,
                       {count, code}, over, neg);
            end
          end
        end
        if (seen_valid != 1) begin
          failures++;
          $display("FAIL %s: start bin %0d size %0d gave %0d VALID pulses within 4 cycles", name, bin, size, seen_valid);
        end
      end
    join
    repeat (8) @(posedge clk);
  endtask

  task automatic reset_at(input longint at);
    rst_n = 1'b0;
    #(at - $time);
    rst_n = 1'b1;
    repeat (25) @(posedge clk);
  endtask

  longint cycle;

  initial begin
    // RESET RELEASE PHASES
    // Released in the high and low halves of the clock, and 50 ps either side of
    // each edge.
    cycle = 30;
    for (int phase = 0; phase < 6; phase++) begin
      int offset;
      case (phase)
        0: offset = PERIOD / 4;
        1: offset = 3 * PERIOD / 4;
        2: offset = -50;
        3: offset = 50;
        4: offset = PERIOD / 2 - 50;
        default: offset = PERIOD / 2 + 50;
      endcase
      reset_at(cycle * PERIOD + offset);
      cycle = $time / PERIOD + 2;
      for (int bin = 0; bin < 16; bin += 5) begin
        convert(cycle, bin, 37, "reset phase");
        cycle = $time / PERIOD + 2;
      end
    end

    // STOP BEFORE START
    for (int bin = 0; bin < 16; bin++)
      for (int size = -2; size <= -1; size++) begin
        convert(cycle, bin, size, "stop first");
        cycle = $time / PERIOD + 2;
      end

    // ORDINARY INTERVALS
    for (int bin = 0; bin < 16; bin++) begin
      convert(cycle, bin, 4 + 5 * bin, "ordinary");
      cycle = $time / PERIOD + 2;
    end

    // RANGE ENDS
    for (int j = 0; j < 2; j++) begin
      int bin;
      bin = j ? 15 : 0;
      convert(cycle, bin, 4080, "range");  cycle = $time / PERIOD + 2;
      convert(cycle, bin, 4094, "range");  cycle = $time / PERIOD + 2;
      convert(cycle, bin, 4095, "range");  cycle = $time / PERIOD + 2;
      convert(cycle, bin, 4096, "range");  cycle = $time / PERIOD + 2;
      convert(cycle, bin, 4100, "range");  cycle = $time / PERIOD + 2;
      convert(cycle, bin, 600 * 16, "range"); cycle = $time / PERIOD + 2;
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
