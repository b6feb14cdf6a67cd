// Mode changes and enable toggles at random phases on the real-number model.
`timescale 1ns/1ps

module modes_tb;

  localparam real TOLERANCE = 1.0e-3;   // a settled period is within 0.1 % of its mode's
  localparam real LATE = 2000.0;        // ns, periods starting this long after an event
  localparam real GAP_MIN = 5000.0;     // ns, between events
  localparam real GAP_SPAN = 3000.0;
  localparam real OFF_SPAN = 2000.0;    // ns, longest EN-low time of a toggle
  localparam real MODE_SHARE = 0.75;    // of the events that are mode changes

  logic en = 0;
  logic mode = 1;
  logic clk, hold, modei, out;

  vitalclock #(.T_PROBE(0.0)) dut (.*);

  integer seed = 1;
  integer events = 14000;

  function automatic real uniform();
    return $unsigned($random(seed)) / 4294967296.0;
  endfunction

  // STEADY PERIODS
  real period_hi, period_lo;

  task automatic steady_period(output real period);
    real first;
    repeat (3) @(posedge clk);
    first = $realtime;
    repeat (8) @(posedge clk);
    period = ($realtime - first) / 8;
  endtask

  // EDGE RECORDS
  bit  running = 0;
  real last_edge, last_rise;
  real min_pulse = 1.0e30;
  real min_pulse_at;
  real target;              // steady period of the mode after the last event
  real event_time;
  real last_bad;            // closing edge of the last period off its target
  int  good_after_bad;
  real late_dev = 0.0;

  always @(clk) if (running) begin
    if ($realtime - last_edge < min_pulse) begin
      min_pulse = $realtime - last_edge;
      min_pulse_at = $realtime;
    end
    last_edge = $realtime;
  end

  always @(posedge clk) if (running) begin
    real period, deviation;
    period = $realtime - last_rise;
    deviation = (period - target) / target;
    if (deviation < 0) deviation = -deviation;
    if (deviation > TOLERANCE) begin
      last_bad = $realtime;
      good_after_bad = 0;
    end else
      good_after_bad++;
    if (last_rise - event_time >= LATE && deviation > late_dev) late_dev = deviation;
    last_rise = $realtime;
  end

  // EVENTS
  int  mode_changes = 0, toggles = 0, unsettled = 0;
  real settle_mode = 0.0, settle_enable = 0.0;
  bit  last_was_mode;

  task automatic close_event();
    real settle;
    settle = last_bad > event_time ? last_bad - event_time : 0.0;
    if (good_after_bad < 2) unsettled++;
    if (last_was_mode) begin
      if (settle > settle_mode) settle_mode = settle;
    end else if (settle > settle_enable)
      settle_enable = settle;
  endtask

  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("events=%d", events));

    #10 en = 1;
    steady_period(period_hi);
    mode = 0;
    repeat (2) @(posedge clk);
    steady_period(period_lo);

    // Records start just after a rising edge, so that edge is not counted twice
    @(posedge clk);
    target = period_lo;
    event_time = $realtime;
    last_bad = $realtime;
    good_after_bad = 2;
    last_rise = $realtime;
    last_edge = $realtime;
    #1 running = 1;

    for (int k = 0; k < events; k++) begin
      #(GAP_MIN + GAP_SPAN * uniform());
      if (k > 0) close_event();
      if (uniform() < MODE_SHARE) begin
        mode = !mode;
        mode_changes++;
        last_was_mode = 1;
      end else begin
        en = 0;
        #(OFF_SPAN * uniform());
        en = 1;
        toggles++;
        last_was_mode = 0;
      end
      event_time = $realtime;
      target = mode ? period_hi : period_lo;
    end
    #(GAP_MIN + GAP_SPAN);
    close_event();

    $display("events = %0d", events);
    $display("mode_changes = %0d", mode_changes);
    $display("enable_toggles = %0d", toggles);
    $display("period_hi_ns = %.6f", period_hi);
    $display("period_lo_ns = %.6f", period_lo);
    $display("min_pulse_pct = %.4f", 100.0 * min_pulse / period_hi);
    $display("min_pulse_at_us = %.6f", min_pulse_at * 1.0e-3);
    $display("settle_mode_us = %.4f", settle_mode * 1.0e-3);
    $display("settle_enable_us = %.4f", settle_enable * 1.0e-3);
    $display("late_dev_pct = %.6f", 100.0 * late_dev);
    $display("unsettled = %0d", unsettled);
    $finish;
  end

endmodule
