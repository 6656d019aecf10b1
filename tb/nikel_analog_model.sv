// Behavioural analog part of nikel-ring
`timescale 1ps / 1fs

module nikel_analog_model (
  input  logic       ref_clk,
  input  logic       bias_en,
  input  logic       settle,
  input  logic       reg_en,
  input  logic       preset,
  input  logic       pfd_reset,
  input  logic       div_reset,
  input  logic [2:0] band,
  input  logic [5:0] trim,
  input  logic [1:0] div,
  input  logic       dll_en,
  output logic       fb,
  output logic       dll_early
);

  localparam real STEP_PS       = 20.0;
  localparam real VMID          = 0.35;
  localparam real R_FILTER      = 6.0e3;
  localparam real C1            = 12.0e-12;
  localparam real C2            = 0.2e-12;
  localparam real PUMP_UNIT     = 0.9e-6;
  localparam real PRESET_TAU_PS = 5000.0;
  localparam real BIAS_START_PS = 34000.0;
  localparam real DIV_DELAY_PS  = 150.0;
  localparam real FB_WIRE_PS    = 50.0;
  localparam real PFD_RESET_PS  = 30.0;
  localparam int  POINTS        = 5;
  localparam int  DLL_LAG       = 8;

  // test knobs
  real    freq_scale = 1.0;
  real    ceiling_hz = 1.0e12;
  bit     loop_open  = 1'b0;
  real    fb_skew_ps = 0.0;
  bit     fb_jitter  = 1'b0;
  integer bias_errors = 0;
  bit     count_override = 1'b0;
  integer override_count [0:31];

  // strobe DLL line, in ring periods
  real    dll_mid    = 0.9;
  real    dll_low    = 0.63;
  real    dll_high   = 1.17;
  real    dll_step   = 0.0005;

  real    ring_vctrl [0:POINTS-1];
  real    ring_hz    [0:8*POINTS-1];

  real    v1;
  real    v2;
  real    phase;
  real    next_rise;
  real    next_fall;
  real    ring_now;
  real    charge;
  real    last_pump_ps;
  integer pump_sign;
  integer ratio_active;
  bit     waiting_fall;
  bit     jitter_sign;
  real    bias_en_ps;
  logic   fb_div;
  logic   fb_pfd;
  logic   up;
  logic   dn;
  real    dll_delay;
  logic [DLL_LAG-1:0] dll_history;

  initial begin
`include "nikel_ring_table.svh"
  end

  // ring frequency from the table, linear between points
  function automatic real ring_frequency(input integer band_code, input real vctrl);
    real    v;
    real    hz;
    integer point;
    v  = (vctrl < ring_vctrl[0]) ? ring_vctrl[0] : vctrl;
    v  = (v > ring_vctrl[POINTS-1]) ? ring_vctrl[POINTS-1] : v;
    hz = ring_hz[band_code * POINTS + POINTS - 1];
    for (point = POINTS - 2; point >= 0; point = point - 1)
      if (v <= ring_vctrl[point + 1])
        hz = ring_hz[band_code * POINTS + point]
           + (ring_hz[band_code * POINTS + point + 1] - ring_hz[band_code * POINTS + point])
           * (v - ring_vctrl[point]) / (ring_vctrl[point + 1] - ring_vctrl[point]);
    ring_frequency = hz;
  endfunction

  // add the pump charge since the last event, then take the new pump state
  task automatic pump_update;
    real now_ps;
    real current;
    now_ps  = $realtime;
    current = pump_sign * (16.0 + $itor(trim)) * PUMP_UNIT;
    charge  = charge + current * (now_ps - last_pump_ps) * 1.0e-12;
    last_pump_ps = now_ps;
    pump_sign = 0;
    if (!preset && !loop_open && up === 1'b1) pump_sign = pump_sign + 1;
    if (!preset && !loop_open && dn === 1'b1) pump_sign = pump_sign - 1;
  endtask

  // tri-state PFD with a delayed reset
  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  always @(posedge ref_clk)
    if (!pfd_reset) up = 1'b1;

  always @(posedge fb_pfd)
    if (!pfd_reset) dn = 1'b1;

  always @(posedge pfd_reset) begin
    up = 1'b0;
    dn = 1'b0;
  end

  always @(up or dn)
    if (up && dn) begin
      up <= #(PFD_RESET_PS) 1'b0;
      dn <= #(PFD_RESET_PS) 1'b0;
    end

  always @(up or dn or preset or loop_open or trim)
    pump_update();

  // bias start-up
  always @(posedge bias_en) bias_en_ps = $realtime;

  always @(posedge reg_en)
    if (!bias_en || $realtime - bias_en_ps < BIAS_START_PS) begin
      bias_errors = bias_errors + 1;
      $display("FAIL %0t model: reg_en before the bias has started", $realtime);
    end

  // The limiter's bias filters may be bypassed only while the bias starts. Once the regulator runs, its
  // reference must come through them.
  always @(negedge ref_clk)
    if (settle === 1'b1 && (bias_en !== 1'b1 || reg_en !== 1'b0)) begin
      if (bias_errors < 5) $display("FAIL %0t model: settle high outside the bias start", $realtime);
      bias_errors = bias_errors + 1;
    end

  // feedback to the PFD and, with the test skew, to the logic
  always @(fb_div) fb_pfd <= #(FB_WIRE_PS) fb_div;

  always @(fb_div) begin
    if (fb_div && fb_jitter) jitter_sign = !jitter_sign;
    fb <= #(FB_WIRE_PS + ((fb_jitter && jitter_sign) ? -fb_skew_ps : fb_skew_ps)) fb_div;
  end

  // loop filter, ring and divider on a fixed step
  initial begin
    v1           = VMID;
    v2           = VMID;
    phase        = 0.0;
    next_rise    = 5.0;
    next_fall    = 0.0;
    charge       = 0.0;
    last_pump_ps = 0.0;
    pump_sign    = 0;
    ratio_active = 5;
    waiting_fall = 1'b0;
    jitter_sign  = 1'b0;
    bias_en_ps   = 0.0;
    fb_div       = 1'b0;
    fb_pfd       = 1'b0;
    fb           = 1'b0;
    dll_delay    = dll_mid;
    dll_history  = '0;
    dll_early    = 1'b0;
    forever begin
      #(STEP_PS);
      step_model();
    end
  end

  task automatic step_model;
    real dt;
    real current_r;
    real phase_old;
    real cross_ps;
    dt = STEP_PS * 1.0e-12;
    pump_update();

    // filter, or the preset buffer pulling vctrl to vmid
    if (preset || !reg_en) begin
      v1 = v1 + (VMID - v1) * STEP_PS / PRESET_TAU_PS;
      v2 = v2 + (VMID - v2) * STEP_PS / PRESET_TAU_PS;
    end else begin
      current_r = (v2 - v1) / R_FILTER;
      v1 = v1 + current_r * dt / C1;
      v2 = v2 + (charge - current_r * dt) / C2;
    end
    charge = 0.0;
    if (v2 < 0.0) v2 = 0.0;
    if (v2 > 0.7) v2 = 0.7;

    // ring phase in cycles
    if (count_override)
      ring_now = override_count[div * 8 + band] * (5 + div) * 400.0e6 / 32.0;
    else
      ring_now = ring_frequency(band, v2) * freq_scale;
    if (!reg_en) ring_now = 0.0;
    if (ring_now > ceiling_hz) ring_now = ceiling_hz;
    phase_old = phase;
    phase = phase + ring_now * dt;
    if ($floor(phase) > $floor(phase_old)) dll_clock();

    // divider, which takes a new ratio at its terminal count
    if (div_reset) begin
      fb_div       <= 1'b0;
      waiting_fall  = 1'b0;
      ratio_active  = 5 + div;
      next_rise     = phase + ratio_active;
    end else if (!waiting_fall && phase >= next_rise) begin
      cross_ps = $realtime - STEP_PS + (next_rise - phase_old) / ring_now * 1.0e12;
      fb_div <= #(cross_ps + DIV_DELAY_PS - $realtime) 1'b1;
      ratio_active  = 5 + div;
      next_fall     = next_rise + ratio_active / 2.0;
      next_rise     = next_rise + ratio_active;
      waiting_fall  = 1'b1;
    end else if (waiting_fall && phase >= next_fall) begin
      cross_ps = $realtime - STEP_PS + (next_fall - phase_old) / ring_now * 1.0e12;
      fb_div <= #(cross_ps + DIV_DELAY_PS - $realtime) 1'b0;
      waiting_fall  = 1'b0;
    end
  endtask

  // One DLL clock, fed by the ring. The detector gives the sign of the line's error at once, and the
  // line supply follows the pump DLL_LAG clocks later, so the locked loop dithers over about four lags.
  task automatic dll_clock;
    dll_early   = (dll_delay < 1.0);
    dll_history = {dll_history[DLL_LAG-2:0], dll_early};

    // pump while enabled, or the control voltage held at mid range
    if (dll_en === 1'b1) begin
      dll_delay = dll_delay + (dll_history[DLL_LAG-1] ? dll_step : -dll_step);
      if (dll_delay > dll_high) dll_delay = dll_high;
      if (dll_delay < dll_low) dll_delay = dll_low;
    end else begin
      dll_delay   = dll_mid;
      dll_history = {DLL_LAG{dll_early}};
    end
  endtask

endmodule
