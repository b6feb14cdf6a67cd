// Real-number model of the vitalclock dual-rate relaxation oscillator.
`timescale 1ns/1ps

module vitalclock #(
  // The defaults are the block figures of the model bench at tt.

  // BIAS
  parameter real VDD = 1.2,             // V
  parameter real VREFC_HI = 0.42111,    // V, mean comparator reference while running
  parameter real VREFC_LO = 0.42107,
  parameter real T_START = 928.7,       // ns, from ENI's rise to BIASOK

  // RAMPS
  parameter real ICHG_A_HI = 2.9029,    // uA, charging current
  parameter real ICHG_B_HI = 2.9068,
  parameter real ICHG_A_LO = 0.7251,
  parameter real ICHG_B_LO = 0.7256,
  parameter real CEFF_A_HI = 1.0814,    // pF, from release to the trip
  parameter real CEFF_B_HI = 1.0781,
  parameter real CEFF_A_LO = 1.0773,
  parameter real CEFF_B_LO = 1.0753,
  parameter real V0_A_HI = 0.00177,     // V, start voltage at the release
  parameter real V0_B_HI = -0.00204,
  parameter real V0_A_LO = -0.00057,
  parameter real V0_B_LO = -0.00278,

  // COMPARATOR
  parameter real VTH_A_HI = -0.01393,   // V, trip point above VREFC
  parameter real VTH_B_HI = -0.01395,
  parameter real VTH_A_LO = -0.00472,
  parameter real VTH_B_LO = -0.00477,
  parameter real TD_A_HI = 12.596,      // ns, from the trip point to OUT's rise
  parameter real TD_B_HI = 12.440,
  parameter real TD_A_LO = 29.100,
  parameter real TD_B_LO = 28.602,
  parameter real TFALL_A_HI = 6.4463,   // ns, from the hand-over to pair A to OUT's fall
  parameter real TFALL_B_HI = 7.8567,
  parameter real TFALL_A_LO = 7.8025,
  parameter real TFALL_B_LO = 10.132,

  // FLIP-FLOP
  parameter real TREL_A_HI = 1.5231,    // ns, from OUT's rise to the release of ramp A
  parameter real TREL_B_HI = 1.5535,
  parameter real TREL_A_LO = 1.4417,
  parameter real TREL_B_LO = 1.4854,
  parameter real T_MODEI = 2.5150,      // ns, from OUT's fall to MODEI

  // PROBES
  parameter real T_PROBE = 1.0          // ns, update step of ramp_a and ramp_b, 0 for events only
) (
  input  logic en,
  input  logic mode,
  output logic clk,
  output logic hold,
  output logic modei,
  output logic out
);

  localparam real NEVER = 1.0e30;
  localparam real RESOLUTION = 0.0005;  // ns, half the time precision

  // STATE
  logic q;                  // toggle flip-flop, selects ramp A when high
  logic eni;                // internal enable, EN or Q
  logic biasok;
  real ramp_a, ramp_b;      // V, ramp voltages for probing

  bit  active_a, active_b;  // released and charging
  real anchor_v_a, anchor_v_b;
  real anchor_t_a, anchor_t_b;
  real slope_a, slope_b;    // V/ns

  real t_trip;              // selected ramp reaches its trip point
  real t_rise;              // OUT rises
  real t_toggle;            // Q toggles and the ramps swap
  real t_fall;              // OUT falls
  real t_biasok;            // BIASOK rises
  real t_modei;             // MODEI takes the re-timed MODE
  logic mode_sampled;

  // BLOCK FIGURES
  function automatic real ichg(input bit b, input bit hi);
    return b ? (hi ? ICHG_B_HI : ICHG_B_LO) : (hi ? ICHG_A_HI : ICHG_A_LO);
  endfunction

  function automatic real ceff(input bit b, input bit hi);
    return b ? (hi ? CEFF_B_HI : CEFF_B_LO) : (hi ? CEFF_A_HI : CEFF_A_LO);
  endfunction

  function automatic real v_start(input bit b, input bit hi);
    return b ? (hi ? V0_B_HI : V0_B_LO) : (hi ? V0_A_HI : V0_A_LO);
  endfunction

  function automatic real v_trip(input bit b, input bit hi);
    real threshold;
    threshold = b ? (hi ? VTH_B_HI : VTH_B_LO) : (hi ? VTH_A_HI : VTH_A_LO);
    return (hi ? VREFC_HI : VREFC_LO) + threshold;
  endfunction

  function automatic real t_delay(input bit b, input bit hi);
    return b ? (hi ? TD_B_HI : TD_B_LO) : (hi ? TD_A_HI : TD_A_LO);
  endfunction

  function automatic real t_out_fall(input bit b, input bit hi);
    return b ? (hi ? TFALL_B_HI : TFALL_B_LO) : (hi ? TFALL_A_HI : TFALL_A_LO);
  endfunction

  function automatic real t_release(input bit b, input bit hi);
    return b ? (hi ? TREL_B_HI : TREL_B_LO) : (hi ? TREL_A_HI : TREL_A_LO);
  endfunction

  // The slope is I/C, with I in uA and C in pF, so 1e-3 converts it to V/ns.
  function automatic real slope(input bit b, input bit hi);
    return 1.0e-3 * ichg(b, hi) / ceff(b, hi);
  endfunction

  // RAMP VOLTAGES
  function automatic real ramp_at(input bit b, input real t);
    real v;
    if (b) v = active_b ? anchor_v_b + slope_b * (t - anchor_t_b) : 0.0;
    else   v = active_a ? anchor_v_a + slope_a * (t - anchor_t_a) : 0.0;
    return v > VDD ? VDD : v;
  endfunction

  function automatic bit selected_b();
    return !q && !hold;
  endfunction

  function automatic bit pair_on();
    return q || !hold;
  endfunction

  // Re-anchors both ramps at the present time, so a new slope starts from the present voltage
  task automatic anchor_ramps();
    real now;
    now = $realtime;
    anchor_v_a = ramp_at(0, now);
    anchor_v_b = ramp_at(1, now);
    anchor_t_a = now;
    anchor_t_b = now;
    slope_a = active_a ? slope(0, modei) : 0.0;
    slope_b = active_b ? slope(1, modei) : 0.0;
  endtask

  task automatic release_ramp(input bit b);
    if (b) begin
      active_b = 1;
      anchor_v_b = v_start(1, modei);
      anchor_t_b = $realtime;
      slope_b = slope(1, modei);
    end else begin
      active_a = 1;
      anchor_v_a = v_start(0, modei);
      anchor_t_a = $realtime;
      slope_a = slope(0, modei);
    end
  endtask

  task automatic reset_ramp(input bit b);
    if (b) begin
      active_b = 0;
      anchor_v_b = 0.0;
      slope_b = 0.0;
    end else begin
      active_a = 0;
      anchor_v_a = 0.0;
      slope_a = 0.0;
    end
  endtask

  task automatic probe_ramps();
    ramp_a = ramp_at(0, $realtime);
    ramp_b = ramp_at(1, $realtime);
  endtask

  // The comparator looks for its trip only while OUT is low and no answer is on its way.
  task automatic plan_trip();
    bit b;
    real v, s;
    t_trip = NEVER;
    if (!pair_on() || out || t_rise < NEVER || t_toggle < NEVER) return;
    b = selected_b();
    if (b ? !active_b : !active_a) return;
    v = ramp_at(b, $realtime);
    s = b ? slope_b : slope_a;
    if (v >= v_trip(b, modei)) t_trip = $realtime;
    else if (s > 0.0) t_trip = $realtime + (v_trip(b, modei) - v) / s;
  endtask

  // HOLD
  // ENI is EN or Q, so a disable waits for Q's next fall. Hold clears Q, resets both ramps,
  // clamps OUT low, cancels the comparator's answer and lets MODEI follow MODE.
  task automatic update_hold();
    logic eni_new, hold_new;
    eni_new = en || q;
    if (eni_new && !eni) t_biasok = $realtime + T_START;
    if (!eni_new) begin
      biasok = 0;
      t_biasok = NEVER;
    end
    eni = eni_new;
    hold_new = !eni || !biasok;
    if (hold_new && !hold) begin
      q = 0;
      out = 0;
      reset_ramp(0);
      reset_ramp(1);
      t_trip = NEVER;
      t_rise = NEVER;
      t_toggle = NEVER;
      t_fall = NEVER;
      t_modei = NEVER;
    end
    hold = hold_new;
    if (hold) modei = mode;
    if (!hold && !q && !active_b) release_ramp(1);
  endtask

  // EVENTS DUE NOW
  // Delays are rounded to the picosecond, so an event within half of one counts as due.
  function automatic bit due(input real t);
    return t <= $realtime + RESOLUTION;
  endfunction

  task automatic step();
    real now;
    now = $realtime;

    if (due(t_biasok)) begin
      t_biasok = NEVER;
      biasok = 1;
    end
    update_hold();

    if (due(t_modei)) begin
      t_modei = NEVER;
      anchor_ramps();
      modei = mode_sampled;
      anchor_ramps();
    end

    if (due(t_trip) && !hold) begin
      t_trip = NEVER;
      t_rise = now + t_delay(selected_b(), modei);
    end

    if (due(t_rise)) begin
      t_rise = NEVER;
      out = 1;
      t_toggle = now + t_release(q, modei);
    end

    if (due(t_toggle)) begin
      t_toggle = NEVER;
      reset_ramp(!q);
      q = !q;
      release_ramp(!q);
      t_fall = now + t_out_fall(!q, modei);
      update_hold();
    end

    if (due(t_fall)) begin
      t_fall = NEVER;
      out = 0;
      mode_sampled = mode;
      t_modei = now + T_MODEI;
      if (T_MODEI <= 0.0) begin
        t_modei = NEVER;
        anchor_ramps();
        modei = mode_sampled;
        anchor_ramps();
      end
    end

    plan_trip();
    probe_ramps();
  endtask

  function automatic real next_event();
    real t;
    t = t_biasok;
    if (t_modei < t) t = t_modei;
    if (t_trip < t) t = t_trip;
    if (t_rise < t) t = t_rise;
    if (t_toggle < t) t = t_toggle;
    if (t_fall < t) t = t_fall;
    return t;
  endfunction

  // SCHEDULER
  initial begin
    real t_next;
    q = 0;
    eni = 0;
    biasok = 0;
    hold = 1;
    out = 0;
    modei = 0;
    mode_sampled = 0;
    active_a = 0;
    active_b = 0;
    reset_ramp(0);
    reset_ramp(1);
    anchor_t_a = 0.0;
    anchor_t_b = 0.0;
    t_trip = NEVER;
    t_rise = NEVER;
    t_toggle = NEVER;
    t_fall = NEVER;
    t_biasok = NEVER;
    t_modei = NEVER;
    #0;
    step();
    forever begin
      t_next = next_event();
      if (t_next < NEVER) begin
        fork
          #(t_next - $realtime);
          @(en or mode);
        join_any
        disable fork;
      end else
        @(en or mode);
      step();
    end
  end

  // CLOCK OUTPUT
  assign clk = q;

  // PROBE UPDATES
  initial begin
    ramp_a = 0.0;
    ramp_b = 0.0;
    if (T_PROBE > 0.0)
      forever begin
        #(T_PROBE);
        probe_ramps();
      end
  end

endmodule
