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

  logic       rst_meta, rst_sync_n, toggle, toggle_meta, toggle_sync, toggle_last, alive;
  logic       tap4, tap6, tap8, tap12, tap14;
  logic       near, slower, first, was_near, last_slower, seen_up, seen_dn;
  logic       up_en, dn_en, end8, end10, end14, whole, stop_tap, hold;
  logic       decide;
  logic [1:0] gap;                  // cycles to wait before the next decision
  logic [2:0] run;                  // decisions in one direction, less one
  logic [1:0] lock_count;           // decisions on rungs 0 to 2, less one
  logic       climb;                // enough decisions in one direction to double the step
  logic       reversed;             // a reversal since the window was entered
  logic       reversed_now;         // the same, counting this decision
  logic [3:0] step, step_next;      // rungs 0-3 tracking, 4-6 window legs, 7-10 acquire current
  logic [1:0] on_time;              // 2, 4, 8 or 16 sixteenths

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
  // when that stops the line is taken as too long.
  always_ff @(posedge d15 or negedge rst_n)
    if (!rst_n) toggle <= 1'b0;
    else        toggle <= ~toggle;

  always_ff @(posedge clk_dll)
    {toggle_last, toggle_sync, toggle_meta} <= {toggle_sync, toggle_meta, toggle};

  assign alive = toggle_sync ^ toggle_last;

  // DECISION CADENCE
  // The window legs (rungs 4 to 6) decide every fourth cycle, because vbp follows the
  // tracking current with a lag of about three periods and a correction reaches the line
  // only in part before the next decision. The acquire rungs, where the replica's
  // acquisition legs shorten the lag to about a period, and the tracking rungs, where an
  // overshoot of two decisions is a few picoseconds, decide every second cycle.
  assign decide = gap == 2'd0;

  // RANGE DETECTOR
  // The taps are high for about 0.35 T, so tap 12 alone would open the window only
  // 0.13 T below lock, and vbp's lag carries an acquiring line well past that. Tap 14
  // opens it from about 0.74 T. Tap 6 is high from 4T/3 to 8T/3, so a line near 2T
  // with a short tap duty cycle is still sped up.
  assign near   = (tap12 | tap14) & ~tap4 & ~tap6;
  assign slower = alive & (near ? early : (~tap4 & ~tap8 & ~tap6));

  // STEP LADDER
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
  assign climb = (slower == last_slower) &&
                 ((step >= 4'd3 && !reversed) ? run >= 3'd1 : (step <= 4'd3) ? run == 3'd7 : (step <= 4'd6) ? run == 3'd5 : run == 3'd3);
  assign reversed_now = reversed | (slower != last_slower);

  always_comb begin
    step_next = step;
    if (!near)
      step_next = 4'd10;
    else if (!was_near)
      step_next = first ? 4'd0 : 4'd7;
    else if (decide) begin
      if (slower != last_slower)
        step_next = (step >= 4'd7 || step == 4'd5) ? step - 4'd2 : (step == 4'd0) ? 4'd0 : step - 4'd1;
      else if (climb)
        step_next = (step == 4'd10) ? 4'd10 : step + 4'd1;
    end
  end

  always_comb
    case (step_next)
      4'd0, 4'd4, 4'd7: on_time = 2'd0;
      4'd1, 4'd5, 4'd8: on_time = 2'd1;
      4'd2, 4'd6, 4'd9: on_time = 2'd2;
      default:          on_time = 2'd3;
    endcase

  always_ff @(posedge clk_dll or negedge rst_sync_n)
    if (!rst_sync_n) begin
      first       <= 1'b1;
      was_near    <= 1'b0;
      last_slower <= 1'b0;
      reversed    <= 1'b0;
      gap         <= '0;
      run         <= '0;
      step        <= 4'd10;
      acq         <= 1'b0;              // acquire reference off in reset
      wide        <= 1'b0;
      up_en       <= 1'b0;
      dn_en       <= 1'b0;
      end8        <= 1'b0;
      end10       <= 1'b0;
      end14       <= 1'b0;
      whole       <= 1'b0;
    end else begin
      first    <= 1'b0;
      was_near <= near;
      step     <= step_next;
      acq      <= step_next >= 4'd7;
      wide     <= step_next >= 4'd4 && step_next <= 4'd6;
      end8     <= on_time == 2'd0;
      end10    <= on_time == 2'd1;
      end14    <= on_time == 2'd2;
      whole    <= on_time == 2'd3;

      if (!near || !was_near) begin
        // acquisition pumps every cycle; the first decision in the window waits
        // a cycle for the line to settle
        gap         <= 2'd1;
        run         <= '0;
        reversed    <= 1'b0;
        last_slower <= slower;
        up_en       <= !near && !first && !slower;
        dn_en       <= !near && !first && slower;
      end else begin
        gap   <= !decide ? gap - 2'd1 : (step_next <= 4'd3 || step_next >= 4'd7) ? 2'd1 : 2'd3;
        up_en <= decide && !slower;
        dn_en <= decide && slower;
        if (decide) begin
          last_slower <= slower;
          reversed    <= reversed_now;
          run         <= (slower != last_slower || climb) ? 3'd0 : run + 3'd1;
        end
      end
    end

  // LOCK DETECT
  // LOCKED rises after four consecutive decisions on rungs 0 to 2 (the tracking current
  // for 2, 4 and 8 sixteenths) that include both directions. It falls only when the line
  // leaves the window or the step climbs past rung 3, which takes eight decisions in
  // one direction on each tracking rung.
  always_ff @(posedge clk_dll or negedge rst_sync_n)
    if (!rst_sync_n) begin
      lock_count <= '0;
      seen_up    <= 1'b0;
      seen_dn    <= 1'b0;
      locked     <= 1'b0;
    end else if (!near || !was_near || step_next > 4'd3) begin
      lock_count <= '0;
      seen_up    <= 1'b0;
      seen_dn    <= 1'b0;
      locked     <= 1'b0;
    end else if (decide) begin
      if (step_next > 4'd2) begin
        lock_count <= '0;
        seen_up    <= 1'b0;
        seen_dn    <= 1'b0;
      end else begin
        seen_up <= seen_up | ~slower;
        seen_dn <= seen_dn | slower;
        if (lock_count == 2'd3) locked <= locked | ((seen_up | ~slower) & (seen_dn | slower));
        else                    lock_count <= lock_count + 2'd1;
      end
    end

  // PUMP PULSES
  // A pulse runs from tap 6 to its end tap. Enable and end select are registered on
  // clk_dll and settle a quarter period before tap 6 rises, so only the taps switch
  // inside the pulse. The taps are high for only 0.32 to 0.40 T, so tap 6 falls before
  // tap 14 rises. Tap 10 rises while tap 6 is still high and holds the 8/16 pulses to
  // their end.
  assign stop_tap = (end8 & d8) | (end10 & d10) | (end14 & d14);
  assign hold     = end14 & d10;
  assign up = up_en & (whole | ((d6 | hold) & ~stop_tap));
  assign dn = dn_en & (whole | ((d6 | hold) & ~stop_tap));

endmodule
