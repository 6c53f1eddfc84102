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
  logic        valid, over, neg, locked, up, dn, acq, wide;

  int failures = 0, unknown_outputs = 0, checks = 0;
  int later_hit = 0;
  int valid_seen = 0;
  longint valid_at;
  logic [11:0] valid_result;

  // DELAY LINE MODEL
  always #(PERIOD / 2) clk = ~clk;

  for (genvar k = 0; k <= 16; k++) begin : taps
    always @(clk) line[k] <= #(TAP0 + k * LSB) clk;
  end

  always @(posedge line[0]) early <= ~early;

  tdc_logic dut (
    .clk, .rst_n, .start_hit, .stop_hit, .tap(line[15:0]), .clk_dll(line[0]), .early,
    .d4(line[4]), .d6(line[6]), .d8(line[8]), .d10(line[10]), .d12(line[12]), .d14(line[14]), .d15(line[15]),
    .count, .code, .valid, .over, .neg, .locked, .up, .dn, .acq, .wide
  );

  // DLL CONTROL
  // A second control on a line model whose delay the test sets. The test drives early,
  // one value a decision, and reads the step ladder through the hierarchy.
  logic        dll_rst_n = 1'b0, dll_early = 1'b0, dll_done = 1'b0;
  int          dll_delay = PERIOD / 2;
  logic [16:0] dll_line;
  logic        dll_up, dll_dn, dll_acq, dll_wide, dll_locked;
  int          dll_rises = 0;

  // The taps of this line are high for 1.1 ns, a little under the shortest 8/16 pulse
  // of the lock runs, so tap 6 falls before tap 14 rises.
  localparam int DLL_HIGH = 1100;
  logic dll_clock = 1'b0;

  always @(posedge clk) begin
    dll_clock = 1'b1;
    dll_clock <= #(DLL_HIGH) 1'b0;
  end

  for (genvar k = 0; k <= 16; k++) begin : dll_taps
    always @(dll_clock) dll_line[k] <= #(TAP0 + k * dll_delay / 16) dll_clock;
  end

  dll_control loop (
    .clk_dll(dll_line[0]), .rst_n(dll_rst_n), .early(dll_early),
    .d4(dll_line[4]), .d6(dll_line[6]), .d8(dll_line[8]), .d10(dll_line[10]), .d12(dll_line[12]),
    .d14(dll_line[14]), .d15(dll_line[15]),
    .up(dll_up), .dn(dll_dn), .acq(dll_acq), .wide(dll_wide), .locked(dll_locked)
  );

  always @(posedge dll_dn or posedge dll_up) dll_rises++;

  // PULSE WIDTHS
  // Every pulse in the window lasts its rung's on-time, in sixteenths of the line delay.
  logic   dll_widths = 1'b0;
  longint pulse_start;
  int     pulse_rung;
  int     pulses[11], wrong_pulses[11];

  function automatic int sixteenths(input int rung);
    case (rung)
      0, 4, 7: return 2;
      1, 5, 8: return 4;
      2, 6, 9: return 8;
      default: return 16;
    endcase
  endfunction

  always @(posedge dll_dn or posedge dll_up) begin
    pulse_start = $time;
    pulse_rung  = loop.step;
  end

  always @(negedge dll_dn or negedge dll_up)
    if (dll_widths) begin
      pulses[pulse_rung]++;
      if ($time - pulse_start != sixteenths(pulse_rung) * dll_delay / 16) begin
        wrong_pulses[pulse_rung]++;
        $display("pulse at rung %0d lasted %0d ps", pulse_rung, $time - pulse_start);
      end
    end

  // UNKNOWN OUTPUTS
  always @(posedge clk)
    if (rst_n && $time > 20 * PERIOD && (^{count, code, valid, over, neg, locked, up, dn, acq, wide} === 1'bx)) begin
      unknown_outputs++;
      if (unknown_outputs < 5) $display("unknown output at %0t ps", $time);
    end

  // RESULT MONITOR
  always @(posedge clk) begin
    #1;
    if (valid) begin
      valid_seen++;
      valid_at = $time;
      valid_result = {count, code};
    end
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

  // A ringing input: edges rising at first + k spacing, each low for the second half
  // of its spacing, the last held 2 ns.
  task automatic drive(input logic on_stop, input logic level);
    if (on_stop) stop_hit = level;
    else         start_hit = level;
  endtask

  task automatic fire_edges(input logic on_stop, input longint first, input longint spacing, input int edges);
    longint high;
    high = (spacing / 2 < 2000) ? spacing / 2 : 2000;
    #(first - $time);
    for (int k = 0; k < edges; k++) begin
      drive(on_stop, 1'b1);
      if (k == edges - 1) #2000 drive(on_stop, 1'b0);
      else begin
        #high drive(on_stop, 1'b0);
        #(spacing - high);
      end
    end
  endtask

  // Ideal stamp in LSB, up to a constant that cancels in a difference
  function automatic longint stamp(longint at);
    return (at - TAP0) / LSB;
  endfunction

  // A channel takes no edge until the third rising reference edge after the first one
  // that follows its accepted hit.
  function automatic longint rearmed(longint hit);
    return ((hit - PERIOD / 2) / PERIOD + 1) * PERIOD + PERIOD / 2 + 3 * PERIOD;
  endfunction

  // SECOND EDGE
  // START rings: STOP follows the last START edge by 7 LSB, and the result is taken from
  // the first START unless a later edge came after the channel was armed again, which
  // then replaces it. STOP rings: the result is taken from the first STOP, and an edge
  // after the re-arm has no START and gives no VALID.
  task automatic ringing(input logic on_stop, input longint cycle, input int bin, input longint spacing,
                         input int edges, input string name);
    longint first, last, start_at, stop_at, used, expected, made, seen_before;
    first = hit_time(cycle, bin, LSB / 2);
    last  = first + (edges - 1) * spacing;
    used  = first;
    for (int k = 1; k < edges; k++)
      if (first + k * spacing > rearmed(used)) used = first + k * spacing;
    if (on_stop) begin
      start_at = first - 5 * LSB;
      stop_at  = first;
      used     = first;
      expected = 5;
    end else begin
      start_at = used;
      stop_at  = last + 7 * LSB;
      expected = stamp(stop_at) - stamp(used);
    end
    made = (start_at > stop_at) ? start_at : stop_at;
    seen_before = valid_seen;
    fork
      fire_edges(on_stop, first, spacing, edges);
      if (on_stop) fire_start(start_at);
      else         fire_stop(stop_at);
    join
    #(((last > stop_at) ? last : stop_at) + 10 * PERIOD - $time);
    checks++;
    if (valid_seen - seen_before != 1) begin
      failures++;
      $display("FAIL %s: bin %0d spacing %0d ps, %0d edges gave %0d VALID pulses", name, bin, spacing, edges,
               valid_seen - seen_before);
    end else if (valid_result !== 12'(expected) || valid_at <= made || valid_at > made + 4 * PERIOD) begin
      failures++;
      $display("FAIL %s: bin %0d spacing %0d ps, %0d edges read %0d at %0d ps, expected %0d by %0d ps", name, bin,
               spacing, edges, valid_result, valid_at, expected, made + 4 * PERIOD);
    end
    repeat (2) @(posedge clk);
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

  // One decision inside the window with the given early, returning just after it
  task automatic decide(input logic short_line);
    dll_early = short_line;
    do @(posedge dll_line[0]); while (loop.gap != 2'd0 || !loop.near || !loop.was_near);
    #1;
  endtask

  task automatic dll_check(input logic ok, input string name);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL dll %s at %0t ps: step %0d, locked %b", name, $time, loop.step, dll_locked);
    end
  endtask

  initial begin
    int rises, decisions, peak, rung, at_three;
    longint decided;
    logic held;

    // ACQUISITION
    // From a short line the control pumps down with the acquire current every cycle.
    #(40 * PERIOD) dll_rst_n = 1'b1;
    repeat (10) @(posedge dll_line[0]);
    #1;
    dll_check(dll_acq && dll_dn && !dll_up && !dll_locked, "acquires a short line");

    // WINDOW DECISIONS
    // Inside the window the control enters at rung 7, decides every second cycle on the
    // acquire rungs, and climbs a rung after two decisions in one direction.
    dll_delay = PERIOD;
    dll_early = 1'b1;
    wait (loop.near && loop.was_near);
    #1;
    dll_check(loop.step == 4'd7, "enters the window at rung 7");
    dll_widths = 1'b1;
    rises = dll_rises;
    repeat (24) @(posedge dll_line[0]);
    #1;
    dll_check(dll_rises - rises == 12, "decides every second cycle on the acquire rungs");
    dll_check(loop.step == 4'd10 && !dll_up, "climbs to the acquire step in one direction");

    // DESCENT AND LOCK
    // Alternating decisions halve the step at each reversal, and LOCKED rises after
    // four decisions on rungs 0 to 2 that include both directions. Decisions come every
    // fourth cycle on the window legs (rungs 4 to 6) and every second cycle elsewhere.
    decisions = 0;
    held = 1'b0;
    while (!dll_locked && decisions < 30) begin
      rung = loop.step;
      held = ~held;
      decide(held);
      decisions++;
      if (decisions > 1)
        dll_check($time - decided == ((rung <= 4'd3 || rung >= 4'd7) ? 2 : 4) * PERIOD, "decision cadence follows the rung");
      decided = $time;
      if (decisions > 1 && (rung >= 4'd7 || rung == 4'd5))
        dll_check(loop.step == rung - 4'd2, "a reversal on the acquire rungs or rung 5 drops two rungs");
      else if (decisions > 1 && rung != 4'd0)
        dll_check(loop.step == rung - 4'd1, "a reversal on the other rungs drops one rung");
      if (loop.step > 4'd2) dll_check(!dll_locked, "no LOCKED above rung 2");
    end
    dll_check(dll_locked && decisions == 9, "locks after four decisions on rungs 0 to 2");

    // LOCKED HYSTERESIS
    // A line that sits on one side doubles the step after eight decisions on each
    // tracking rung, and LOCKED stays high up to rung 3.
    peak = 0;
    at_three = 0;
    while (loop.step <= 4'd3 && decisions < 80) begin
      if (loop.step == 4'd3) at_three++;
      decide(1'b1);
      decisions++;
      if (loop.step <= 4'd3) begin
        dll_check(dll_locked, "LOCKED held while the step stays within rung 3");
        if (loop.step > peak) peak = loop.step;
      end
    end
    dll_check(peak == 3 && loop.step == 4'd4 && !dll_locked, "LOCKED falls past rung 3");
    dll_check(at_three == 8, "climbs from rung 3 after eight decisions in one direction");

    // LEAVING THE WINDOW
    // from rung 4, alternating decisions down to rung 0 with LOCKED high
    repeat (8) begin
      held = ~held;
      decide(held);
    end
    dll_check(dll_locked && loop.step == 4'd0, "locks again after the climb");
    dll_widths = 1'b0;
    for (int r = 0; r <= 10; r++)
      dll_check(pulses[r] > 0 && wrong_pulses[r] == 0, $sformatf("pulses at rung %0d last their on-time", r));
    dll_delay = PERIOD / 2;
    repeat (3) @(posedge dll_line[0]);
    #1;
    dll_check(!dll_locked && dll_acq, "LOCKED falls when the line leaves the window");
    dll_done = 1'b1;
  end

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

    // SECOND EDGE SWEEP
    // Spacings in 100 ps steps from 100 ps to past the longest busy time, so every
    // spacing lands at a different offset within its bin; START bins step with it.
    for (int channel = 0; channel < 2; channel++)
      for (int step = 1; step <= 180; step++) begin
        ringing(channel[0], cycle, step % 16, 100 * step, 2, channel ? "stop rings" : "start rings");
        cycle = $time / PERIOD + 2;
      end

    // RINGING BURSTS
    for (int channel = 0; channel < 2; channel++)
      for (int bin = 0; bin < 16; bin++) begin
        ringing(channel[0], cycle, bin, 1100 + 50 * bin, 4, channel ? "stop burst" : "start burst");
        cycle = $time / PERIOD + 2;
      end

    wait (dll_done);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule

// Behaviour of the kit's clock gate for RTL simulation: the enable is latched while CLK is low
module sky130_fd_sc_hd__dlclkp_4 (
  input  logic CLK,
  input  logic GATE,
  output logic GCLK
);

  logic enable;

  always @(CLK or GATE)
    if (!CLK) enable <= GATE;

  assign GCLK = CLK & enable;

endmodule
