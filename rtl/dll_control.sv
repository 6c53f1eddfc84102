// DLL control: range detector, bang-bang direction, step ladder, pump pulses and lock detect.
module dll_control (
  input  logic clk_dll,             // sampler-side tap 0 through the detector's clock driver
  input  logic rst_n,               // asynchronous
  input  logic early,               // line short of one period
  input  logic d4,
  input  logic d6,
  input  logic d8,
  input  logic d10,
  input  logic d12,
  input  logic d14,
  input  logic d15,
  output logic up,                  // vctrl up, line faster
  output logic dn,
  output logic acq,                 // acquire current, outside the window
  output logic wide,                // sixteen tracking legs, the window's upper rungs
  output logic locked
);

  typedef struct packed {
    logic [3:0] step;                // rungs 0-3 tracking, 4-6 window legs, 7-10 acquire current
    logic [1:0] gap;                 // cycles to wait before the next decision
    logic [2:0] run;                 // decisions in one direction, less one
    logic       reversed;            // a reversal since the window was entered
    logic       last_slower;
    logic       up_en;
    logic       dn_en;
    logic       acq;
    logic       wide;
    logic       end8;
    logic       end10;
    logic       end14;
    logic       whole;
  } ladder_t;

  typedef struct packed {
    logic [3:0] step;
    logic       acq;
    logic       wide;
    logic       end8;
    logic       end10;
    logic       end14;
    logic       whole;
    logic       brisk;               // decides every second cycle
  } rung_t;

  logic    rst_meta, rst_sync_n, toggle, toggle_meta, toggle_sync, toggle_last, alive;
  logic    tap4, tap6, tap8, tap12, tap14;
  logic    near, slower, first, was_near;
  ladder_t ladder;
  (* keep *) ladder_t ladder_next;  // kept apart from the load multiplexer
  (* keep *) rung_t rung_down, rung_up, rung_same;
  (* keep *) logic  ready;           // a run long enough to climb
  logic    load, decided;
  logic [1:0] lock_count;            // decisions on rungs 0 to 2, less one
  logic       seen_up, seen_dn;

  // RESET SYNCHRONISER
  always_ff @(posedge clk_dll or negedge rst_n)
    if (!rst_n) {rst_sync_n, rst_meta} <= '0;
    else        {rst_sync_n, rst_meta} <= {rst_meta, 1'b1};

  // SAMPLES
  always_ff @(posedge clk_dll) begin
    tap4  <= d4;
    tap6  <= d6;
    tap8  <= d8;
    tap12 <= d12;
    tap14 <= d14;
  end

  // ACTIVITY
  // A line starved past the point where it passes the clock reads all taps low, which
  // looks like a short line and would starve it further. Tap 15 toggles a flop, and
  // when that stops the line is taken as too long. The toggle is first sampled on the
  // falling edge, because near lock it changes close to the rising edge of clk_dll.
  always_ff @(posedge d15 or negedge rst_n)
    if (!rst_n) toggle <= 1'b0;
    else        toggle <= ~toggle;

  always_ff @(negedge clk_dll)
    toggle_meta <= toggle;

  always_ff @(posedge clk_dll)
    {toggle_last, toggle_sync} <= {toggle_sync, toggle_meta};

  assign alive = toggle_sync ^ toggle_last;

  // RANGE DETECTOR
  // The taps are high for about 0.35 T, so tap 12 alone would open the window only
  // 0.13 T below lock, and vbp's lag carries an acquiring line well past that. Tap 14
  // opens it from about 0.74 T. Tap 6 is high from 4T/3 to 8T/3, so a line near 2T
  // with a short tap duty cycle is still sped up.
  assign near   = (tap12 | tap14) & ~tap4 & ~tap6;
  assign slower = alive & (near ? early : (~tap4 & ~tap8 & ~tap6));

  // STEP LADDER
  // The window legs (rungs 4 to 6) decide every fourth cycle, because vbp follows the
  // tracking current with a lag of about three periods and a correction reaches the line
  // only in part before the next decision. The acquire rungs, where the replica's
  // acquisition legs shorten the lag to about a period, and the tracking rungs, where an
  // overshoot of two decisions is a few picoseconds, decide every second cycle.
  //
  // Inside the window the step halves at each reversal and doubles after a run of
  // decisions in one direction: two on the upper rungs until the first reversal after
  // the window was entered, so a line that enters far below lock (ss_hot) closes in
  // fast, then four on the acquire rungs, six on the window legs and eight on the
  // tracking rungs. A decision reaches the detector two decisions late, so shorter runs
  // climb on answers that are already out of date. Entering the window from acquisition
  // starts at the acquire current for 2/16 of a period, because a whole acquire step
  // there throws the line out again. A reversal on the acquire rungs drops two rungs,
  // because rung 6 is only 1.3 times smaller than rung 7, and so does one on rung 5,
  // which shortens the walk down the window legs.
  //
  function automatic rung_t decode(input logic [3:0] step);
    rung_t      rung;
    logic [1:0] on_time;             // 2, 4, 8 or 16 sixteenths

    case (step)
      4'd0, 4'd4, 4'd7: on_time = 2'd0;
      4'd1, 4'd5, 4'd8: on_time = 2'd1;
      4'd2, 4'd6, 4'd9: on_time = 2'd2;
      default:          on_time = 2'd3;
    endcase

    rung.step     = step;
    rung.acq      = step >= 4'd7;
    rung.wide     = step >= 4'd4 && step <= 4'd6;
    rung.end8     = on_time == 2'd0;
    rung.end10    = on_time == 2'd1;
    rung.end14    = on_time == 2'd2;
    rung.whole    = on_time == 2'd3;
    rung.brisk    = step <= 4'd3 || step >= 4'd7;
    return rung;
  endfunction

  // The next state of a decision or of a cycle outside the window; between decisions
  // the ladder holds.
  function automatic ladder_t advance(input ladder_t now, input logic slow, input logic near,
                                      input logic was_near, input logic first);
    ladder_t next;
    rung_t   rung;
    logic    climb, turn, outside;

    next    = now;
    turn    = slow != now.last_slower;
    outside = !near || !was_near;
    climb   = !turn && ready;

    if (!near)
      rung = decode(4'd10);
    else if (!was_near)
      rung = decode(first ? 4'd0 : 4'd7);
    else if (turn)
      rung = rung_down;
    else if (climb)
      rung = rung_up;
    else
      rung = rung_same;

    next.step  = rung.step;
    next.acq   = rung.acq;
    next.wide  = rung.wide;
    next.end8  = rung.end8;
    next.end10 = rung.end10;
    next.end14 = rung.end14;
    next.whole = rung.whole;

    // acquisition pumps every cycle; the first decision in the window waits a cycle for
    // the line to settle
    if (outside) begin
      next.gap         = 2'd1;
      next.run         = '0;
      next.reversed    = 1'b0;
      next.last_slower = slow;
      next.up_en       = !near && !first && !slow;
      next.dn_en       = !near && !first && slow;
    end else begin
      next.gap         = rung.brisk ? 2'd1 : 2'd3;
      next.up_en       = !slow;
      next.dn_en       = slow;
      next.last_slower = slow;
      next.reversed    = now.reversed | turn;
      next.run         = (turn || climb) ? 3'd0 : now.run + 3'd1;
    end

    return next;
  endfunction

  // RUNGS AFTER A DECISION
  // Worked out from the registered ladder alone, so that early, which settles late in
  // the cycle at the slow corners, only picks one. The ladder has at least two cycles
  // between loads for these.
  assign rung_down = decode((ladder.step >= 4'd7 || ladder.step == 4'd5) ? ladder.step - 4'd2 :
                            (ladder.step == 4'd0) ? 4'd0 : ladder.step - 4'd1);
  assign rung_up   = decode((ladder.step == 4'd10) ? 4'd10 : ladder.step + 4'd1);
  assign rung_same = decode(ladder.step);
  assign ready     = (ladder.step >= 4'd3 && !ladder.reversed) ? ladder.run >= 3'd1 :
                     (ladder.step <= 4'd3) ? ladder.run == 3'd7 :
                     (ladder.step <= 4'd6) ? ladder.run == 3'd5 : ladder.run == 3'd3;


  assign ladder_next = advance(ladder, slower, near, was_near, first);

  // The ladder loads only on a decision or outside the window. A decision comes at least
  // two cycles after the last load, so the paths from the ladder's own registers have two
  // cycles; those from early, the taps and gap have one.
  assign load = ladder.gap == 2'd0 || !near || !was_near;

  always_ff @(posedge clk_dll or negedge rst_sync_n)
    if (!rst_sync_n) begin
      first       <= 1'b1;
      was_near    <= 1'b0;
      decided     <= 1'b0;
      ladder      <= '0;
      ladder.step <= 4'd10;          // acquire reference off in reset
    end else begin
      first    <= 1'b0;
      was_near <= near;
      decided  <= load && near && was_near;
      if (load) ladder <= ladder_next;
      else begin
        ladder.gap   <= ladder.gap - 2'd1;
        ladder.up_en <= 1'b0;
        ladder.dn_en <= 1'b0;
      end
    end

  assign acq  = ladder.acq;
  assign wide = ladder.wide;

  // LOCK DETECT
  // LOCKED rises after four consecutive decisions on rungs 0 to 2 (the tracking current
  // for 2, 4 and 8 sixteenths) that include both directions. It falls only when the line
  // leaves the window or the step climbs past rung 3, which takes eight decisions in
  // one direction on each tracking rung. It counts each decision a cycle after it, from
  // the registered step and answer, which keeps early out of these paths.
  always_ff @(posedge clk_dll or negedge rst_sync_n)
    if (!rst_sync_n) begin
      lock_count <= '0;
      seen_up    <= 1'b0;
      seen_dn    <= 1'b0;
      locked     <= 1'b0;
    end else if (!near || !was_near || ladder.step > 4'd3) begin
      lock_count <= '0;
      seen_up    <= 1'b0;
      seen_dn    <= 1'b0;
      locked     <= 1'b0;
    end else if (decided) begin
      if (ladder.step > 4'd2) begin
        lock_count <= '0;
        seen_up    <= 1'b0;
        seen_dn    <= 1'b0;
      end else begin
        seen_up <= seen_up | ~ladder.last_slower;
        seen_dn <= seen_dn | ladder.last_slower;
        if (lock_count == 2'd3) locked <= locked | ((seen_up | ~ladder.last_slower) & (seen_dn | ladder.last_slower));
        else                    lock_count <= lock_count + 2'd1;
      end
    end

  // PUMP PULSES
  // A pulse runs from tap 6 to its end tap. Enable and end select are registered on
  // clk_dll and settle a quarter period before tap 6 rises, so only the taps switch
  // inside the pulse. The taps are high for only 0.32 to 0.40 T, so tap 6 falls before
  // tap 14 rises. Tap 10 rises while tap 6 is still high and holds the 8/16 pulses to
  // their end.
  logic stop_tap, hold;

  assign stop_tap = (ladder.end8 & d8) | (ladder.end10 & d10) | (ladder.end14 & d14);
  assign hold     = ladder.end14 & d10;
  assign up = ladder.up_en & (ladder.whole | ((d6 | hold) & ~stop_tap));
  assign dn = ladder.dn_en & (ladder.whole | ((d6 | hold) & ~stop_tap));

endmodule
