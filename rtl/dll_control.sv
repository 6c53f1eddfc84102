// DLL control: range detector, bang-bang direction, adaptive step and the pump pulses.
module dll_control (
  input  logic clk_dll,             // detector-side tap 0, buffered
  input  logic rst_n,               // asynchronous
  input  logic early,               // line short of one period
  input  logic d4,
  input  logic d5,
  input  logic d6,
  input  logic d8,
  input  logic d12,
  input  logic d15,
  output logic up,                  // vctrl up, line faster
  output logic dn,
  output logic acq,                 // acquire current instead of tracking current
  output logic locked
);

  logic       rst_meta, rst_sync_n, toggle, toggle_meta, toggle_sync, toggle_last, alive;
  logic       tap4, tap6, tap8, tap12;
  logic       near, slower, slower_q, first, pulse, widest, narrowest, persisted;
  logic [2:0] width;                // on-time of 1, 2, 4, 8 or 16 sixteenths
  logic [2:0] run;                  // decisions in one direction since the last change
  logic [3:0] lock_count;

  // RESET SYNCHRONISER
  always_ff @(posedge clk_dll or negedge rst_n)
    if (!rst_n) {rst_sync_n, rst_meta} <= '0;
    else        {rst_sync_n, rst_meta} <= {rst_meta, 1'b1};

  // SAMPLES
  always_ff @(posedge clk_dll) begin
    tap4         <= d4;
    tap6         <= d6;
    tap8         <= d8;
    tap12        <= d12;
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

  // RANGE DETECTOR
  // near holds for a line between 2T/3 and 4T/3. Tap 6 is high from 4T/3 to 8T/3,
  // so a line near 2T with a short tap duty cycle is still sped up.
  assign near   = tap12 & ~tap4 & ~tap6;
  // early is taken straight from the detector's latch, which changes only after
  // clk_dll has risen and settles before the pump pulses start at tap 4. The
  // registers below still take the previous decision, and the pump acts one cycle
  // sooner, so the loop overshoots less.
  assign slower = alive & (near ? early : (~tap4 & ~tap8 & ~tap6));

  // STEP
  // The step is the pump current (acq) and its on-time (width). The tracking step is
  // the tracking current for 1/16 of a period, the acquire step the acquire current
  // for a whole period. It doubles after four decisions in one direction, or eight
  // inside the window: the loop acts about two cycles after the edge it measures, so
  // near lock four decisions are reached on every swing and the step would not settle.
  assign persisted = run == (near ? 3'd7 : 3'd3);
  assign widest    = width == 3'd4;
  assign narrowest = width == 3'd0;

  always_ff @(posedge clk_dll or negedge rst_sync_n)
    if (!rst_sync_n) begin
      first    <= 1'b1;
      acq      <= 1'b0;                 // acquire reference off in reset
      width    <= 3'd0;
      run      <= '0;
      slower_q <= 1'b0;
    end else begin
      first    <= 1'b0;
      slower_q <= slower;
      run      <= (first || slower != slower_q || persisted) ? 3'd0 : run + 3'd1;

      if (first) begin
        acq   <= ~near;
        width <= near ? 3'd0 : 3'd4;
      end else if (slower != slower_q) begin
        if (!narrowest)  width <= width - 3'd1;
        else if (acq) begin
          acq   <= 1'b0;
          width <= 3'd4;
        end
      end else if (persisted) begin
        if (!widest)     width <= width + 3'd1;
        else if (!acq) begin
          acq   <= 1'b1;
          width <= 3'd0;
        end
      end
    end

  // LOCK DETECT
  always_ff @(posedge clk_dll or negedge rst_sync_n)
    if (!rst_sync_n) begin
      lock_count <= '0;
      locked     <= 1'b0;
    end else if (!near) begin
      lock_count <= '0;
      locked     <= 1'b0;
    end else if (!acq && narrowest) begin
      if (&lock_count) locked <= 1'b1;
      else             lock_count <= lock_count + 4'd1;
    end

  // PUMP PULSES
  // The short pulses all start at tap 4, after the registers above have settled,
  // and end on a later tap's rising edge.
  always_comb
    case (width)
      3'd0:    pulse = d4 & ~d5;
      3'd1:    pulse = d4 & ~d6;
      3'd2:    pulse = d4 & ~d8;
      3'd3:    pulse = d4 & ~d12;
      default: pulse = 1'b1;
    endcase

  assign up = pulse & ~first & ~slower & rst_sync_n;
  assign dn = pulse & ~first & slower & rst_sync_n;

endmodule
