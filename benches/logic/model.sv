`timescale 1ns / 1fs

// units: ns, V, mA, kohm, pF, GHz (mA * kohm = V, kohm * pF = ns, mA * ns / pF = V)
module alcove_model #(
  parameter real VTMON_DELAY_NS = 50.0
) (
  input  logic       ref_clk,
  input  logic       clk,
  input  logic       en,
  input  logic       vco_en,
  input  logic       pfd_en,
  input  logic       preset,
  input  logic       fb_rstb,
  input  logic [4:0] band,
  input  logic [1:0] gain,
  input  logic [5:0] trim_iq,
  input  logic [3:0] trim_duty_i,
  input  logic [3:0] trim_duty_q,
  input  logic [6:0] trim_offset,
  input  logic       swap,
  input  logic [1:0] sel,
  output logic       fb,
  output logic       hi,
  output logic       lo,
  output logic       iq_out
);

  localparam real NEVER = 1.0e30;
  localparam real DUE = 2.0e-6;
  localparam real RANDOM_LATENCY_NS = 0.521;
  localparam real FB_HIGH_NS = 2.0;
  localparam real TICK_NS = 10.0;
  localparam real REFRESH_NS = 40.0;
  localparam real STILL_RATE = 1.0e-6;
  localparam real HORIZON_NS = 5.0;
  localparam real RAIL_MARGIN_V = 0.1;
  localparam real CLAMP_DROP_V = 0.1;
  localparam real IQDET_SETTLE_NS = 10.0;
  localparam real IQDET_OUT_NS = 1.0;
  localparam real IQDET_NOISE_MV = 0.23;
  localparam real OFFSET_STEP_OF_IQ_STEP = 0.3;
  localparam real DUTY_COUPLING_DEG = 0.02;

  // corner figures, loaded by load_corner from the generated include
  string corner_name;
  real vdd, vmid, window_low, window_high;
  real centre_ghz [0:31];
  real slope_ghz_per_v [0:31];
  real curve_ghz_per_v2 [0:31];
  real cube_ghz_per_v3 [0:31];
  real band_step_ln;
  real icp01_ma, r_kohm, c1_pf, c2_pf, preset_kohm;
  real pfd_reset_ns, pfd_recovery_ns;
  real hi_rise_v, hi_fall_v, lo_rise_v, lo_fall_v;
  real divide_ns, latency_fixed_ns, early_min_ns, early_max_ns, release_flop_ns;
  real iq_at_0_deg, iq_at_63_deg;
  real duty_i_at_0, duty_i_at_15, duty_q_at_0, duty_q_at_15;
  real phase_gain_mv, duty_gain_mv, residual_deg;

  `include "corners.svh"

  // case settings, written by the bench top
  real shift_steps = 0.0;
  real leak_ma = 0.0;
  real latency_random_ns = -1.0;
  real latency_extra_ns = 0.0;
  real iq_error_deg = 0.0;
  real duty_i_error_pct = 0.0;
  real duty_q_error_pct = 0.0;
  real phase_offset_deg = 0.0;
  real duty_i_offset_pct = 0.0;
  real duty_q_offset_pct = 0.0;
  integer stuck = -1;
  bit noise_on = 1'b1;
  integer seed = 1;
  // clock to output of the bench's own flip-flops, which the release path's delay already holds
  real own_clock_to_q_ns = 0.0;

  // loop state
  real t_state;
  real v, c;
  real phi;
  real f_now, k_now;
  bit phase_on, released, dividing;
  bit up, dn, pfd_live;
  integer clamp;
  integer rail_direction;
  real icp_ma;

  // pending events
  real t_fb, t_early, t_phase, t_divready, t_pfd_reset, t_pfd_live, t_cross, t_tick;
  real t_armed = 1.0e30;
  integer timer_gen = 0;
  integer timer_fire = 0;

  // regime: x' = A x + b, x = (v, c)
  real a11, a12, a21, a22, b1;
  // a still regime moves v and c by under STILL_RATE and is stepped on a straight line
  bit still;
  real still_dv, still_dc, v_regime, t_refresh;
  real l1, l2, m11, m12, m21, m22;
  real regime_g;

  // scratch results of evaluate()
  real ev_v, ev_c, ev_iv;

  bit hi_state = 1'b0;
  bit lo_state = 1'b0;
  real t_codes = 0.0;

  assign #(VTMON_DELAY_NS) hi = hi_state;
  assign #(VTMON_DELAY_NS) lo = lo_state;

  // frequency curve

  real shift_gain = 1.0;
  real half_window, centre_v;

  function void update_curves();
    shift_gain = $exp(-shift_steps * band_step_ln);
    half_window = (window_high - window_low) / 2.0;
    centre_v = (window_high + window_low) / 2.0;
  endfunction

  // beyond the window the curve goes on straight with the slope at its edge; no run reaches there
  function real band_at(input integer code, input real vt);
    real x, xe, fe, ke;
    x = vt - centre_v;
    if (x > half_window || x < -half_window) begin
      xe = x > 0.0 ? half_window : -half_window;
      fe = centre_ghz[code] + xe * (slope_ghz_per_v[code] + xe * (curve_ghz_per_v2[code] + xe * cube_ghz_per_v3[code]));
      ke = slope_ghz_per_v[code] + xe * (2.0 * curve_ghz_per_v2[code] + 3.0 * xe * cube_ghz_per_v3[code]);
      return (fe + ke * (x - xe)) * shift_gain;
    end
    return (centre_ghz[code] + x * (slope_ghz_per_v[code] + x * (curve_ghz_per_v2[code] + x * cube_ghz_per_v3[code])))
           * shift_gain;
  endfunction

  function real band_slope(input integer code, input real vt);
    real x;
    x = vt - centre_v;
    if (x > half_window) x = half_window;
    if (x < -half_window) x = -half_window;
    return (slope_ghz_per_v[code] + x * (2.0 * curve_ghz_per_v2[code] + 3.0 * x * cube_ghz_per_v3[code])) * shift_gain;
  endfunction

  function real band_mid_ghz(input integer code);
    return band_at(code, vmid);
  endfunction

  // linear network

  task set_matrix(input real conductance);
    real g, trace, det, root;
    g = 1.0 / r_kohm;
    a11 = -(g + conductance) / c2_pf;
    a12 = g / c2_pf;
    a21 = g / c1_pf;
    a22 = -g / c1_pf;
    trace = a11 + a22;
    det = a11 * a22 - a12 * a21;
    root = $sqrt(trace * trace / 4.0 - det);
    l2 = trace / 2.0 - root;
    l1 = det / l2;
    // M1 = (A - l2 I) / (l1 - l2), M2 = I - M1
    m11 = (a11 - l2) / (l1 - l2);
    m12 = a12 / (l1 - l2);
    m21 = a21 / (l1 - l2);
    m22 = (a22 - l2) / (l1 - l2);
    regime_g = conductance;
  endtask

  // state at t_state + tau into ev_v, ev_c, and the integral of v into ev_iv
  function void evaluate(input real tau);
    real z1, z2, e1, e2, p11, p12, p21, p22;
    real u1v, u1c, u2v, u2c, w1v, w1c, w2v, w2c;
    z1 = l1 * tau;
    z2 = l2 * tau;
    e1 = $exp(z1);
    e2 = $exp(z2);
    // (e^z - 1) / l and its integral, by series where l is near zero
    if (z1 > -1.0e-4 && z1 < 1.0e-4) begin
      p11 = tau * (1.0 + z1 / 2.0 + z1 * z1 / 6.0);
      p21 = tau * tau / 2.0 * (1.0 + z1 / 3.0 + z1 * z1 / 12.0);
    end else begin
      p11 = (e1 - 1.0) / l1;
      p21 = (p11 - tau) / l1;
    end
    p12 = (e2 - 1.0) / l2;
    p22 = (p12 - tau) / l2;
    u1v = e1 * v + p11 * b1;
    u1c = e1 * c;
    u2v = e2 * v + p12 * b1;
    u2c = e2 * c;
    ev_v = u2v + m11 * (u1v - u2v) + m12 * (u1c - u2c);
    ev_c = u2c + m21 * (u1v - u2v) + m22 * (u1c - u2c);
    w1v = p11 * v + p21 * b1;
    w1c = p11 * c;
    w2v = p12 * v + p22 * b1;
    w2c = p12 * c;
    ev_iv = w2v + m11 * (w1v - w2v) + m12 * (w1c - w2c);
  endfunction

  function real phase_after(input real tau);
    evaluate(tau);
    return phi + (f_now * tau + k_now * (ev_iv - v * tau)) / 32.0;
  endfunction

  task advance(input real now);
    real tau;
    tau = now - t_state;
    if (tau > 0.0 && still) begin
      if (phase_on) phi = phi + (f_now * tau + k_now * ((v - v_regime) * tau + still_dv * tau * tau / 2.0)) / 32.0;
      v = v + still_dv * tau;
      c = c + still_dc * tau;
    end else if (tau > 0.0) begin
      evaluate(tau);
      if (phase_on) phi = phi + (f_now * tau + k_now * (ev_iv - v * tau)) / 32.0;
      v = ev_v;
      c = ev_c;
    end
    t_state = now;
  endtask

  // pump, preset and compliance for the present inputs
  task regime();
    integer direction;
    real current, conductance, drive;
    direction = (up && !dn) ? 1 : ((dn && !up) ? -1 : 0);
    if (!en) direction = 0;
    icp_ma = $isunknown(gain) ? 0.0 : icp01_ma * (gain + 1) / 2.0;
    if (direction == 0) clamp = 0;
    else if (direction > 0 && v >= vdd - RAIL_MARGIN_V - 1.0e-6) clamp = 1;
    else if (direction < 0 && v <= RAIL_MARGIN_V + 1.0e-6) clamp = -1;
    else if (clamp != direction) clamp = 0;
    current = leak_ma;
    conductance = 0.0;
    drive = 0.0;
    if (clamp == 0) current = current + direction * icp_ma;
    else begin
      conductance = icp_ma / CLAMP_DROP_V;
      drive = conductance * (clamp > 0 ? vdd - RAIL_MARGIN_V : RAIL_MARGIN_V);
    end
    if (preset && en) begin
      conductance = conductance + 1.0 / preset_kohm;
      drive = drive + vmid / preset_kohm;
    end
    if (conductance != regime_g) set_matrix(conductance);
    b1 = (current + drive) / c2_pf;
    f_now = band_at(band, v);
    k_now = band_slope(band, v);
    rail_direction = clamp == 0 ? direction : 0;
    still_dv = a11 * v + a12 * c + b1;
    still_dc = a21 * v + a22 * c;
    still = direction == 0 && still_dv < STILL_RATE && still_dv > -STILL_RATE
            && still_dc < STILL_RATE && still_dc > -STILL_RATE;
    v_regime = v;
    t_refresh = t_state + REFRESH_NS;
  endtask

  // v moves one way while the pump alone drives it, so one look at the horizon shows a crossing
  task predict_rail(input integer direction);
    real rail, low, high, middle, horizon, reach;
    t_cross = NEVER;
    if (direction == 0) return;
    rail = direction > 0 ? vdd - RAIL_MARGIN_V : RAIL_MARGIN_V;
    horizon = HORIZON_NS;
    if (t_fb - t_state < horizon) horizon = t_fb - t_state;
    // no look when even the pump's whole current on C2 can't reach the rail
    reach = (icp_ma + (v > c ? v - c : c - v) / r_kohm) / c2_pf * horizon;
    if ((direction > 0 && v + reach < rail) || (direction < 0 && v - reach > rail)) return;
    evaluate(horizon);
    if ((direction > 0 && ev_v > rail) || (direction < 0 && ev_v < rail)) begin
      low = 0.0;
      high = horizon;
      repeat (30) begin
        middle = (low + high) / 2.0;
        evaluate(middle);
        if ((direction > 0) == (ev_v > rail)) high = middle;
        else low = middle;
      end
      t_cross = t_state + high;
    end
  endtask

  task predict_fb();
    real tau, rate, error;
    integer i;
    t_fb = NEVER;
    if (!phase_on || f_now <= 0.0) return;
    if (still) begin
      t_fb = t_state + (1.0 - phi) * 32.0 / (f_now + k_now * (v - v_regime));
      return;
    end
    tau = (1.0 - phi) * 32.0 / f_now;
    for (i = 0; i < 6; i = i + 1) begin
      error = phase_after(tau) - 1.0;
      rate = (f_now + k_now * (ev_v - v)) / 32.0;
      if (rate < 1.0e-3) rate = 1.0e-3;
      tau = tau - error / rate;
      if (tau < 0.0) tau = 0.0;
      if (error < 1.0e-7 && error > -1.0e-7) i = 6;
    end
    t_fb = t_state + tau;
  endtask

  task vtmon();
    if (!en) begin
      hi_state = 1'b0;
      lo_state = 1'b0;
    end else begin
      if (!hi_state && v > hi_rise_v) hi_state = 1'b1;
      else if (hi_state && v < hi_fall_v) hi_state = 1'b0;
      if (!lo_state && v < lo_fall_v) lo_state = 1'b1;
      else if (lo_state && v > lo_rise_v) lo_state = 1'b0;
    end
  endtask

  task arm();
    real next;
    next = t_fb;
    if (t_early < next) next = t_early;
    if (t_phase < next) next = t_phase;
    if (t_divready < next) next = t_divready;
    if (t_pfd_reset < next) next = t_pfd_reset;
    if (t_pfd_live < next) next = t_pfd_live;
    if (t_cross < next) next = t_cross;
    t_tick = NEVER;
    if (en && next > t_state + (still ? REFRESH_NS : TICK_NS)) begin
      t_tick = t_state + (still ? REFRESH_NS : TICK_NS);
      next = t_tick;
    end
    if (next == t_armed) return;
    t_armed = next;
    timer_gen = timer_gen + 1;
    if (next < NEVER) begin
      if (next < $realtime) next = $realtime;
      timer_fire <= #(next - $realtime) timer_gen;
    end
  endtask

  task settle_all();
    vtmon();
    regime();
    predict_fb();
    predict_rail(rail_direction);
    arm();
  endtask

  // detector and divider events

  task pfd_ref_edge();
    if (!pfd_live) return;
    up = 1'b1;
    if (dn && t_pfd_reset == NEVER) t_pfd_reset = $realtime + pfd_reset_ns;
  endtask

  task pfd_fb_edge();
    if (!pfd_live) return;
    dn = 1'b1;
    if (up && t_pfd_reset == NEVER) t_pfd_reset = $realtime + pfd_reset_ns;
  endtask

  task fb_rise();
    fb = 1'b1;
    fb <= #(FB_HIGH_NS) 1'b0;
    pfd_fb_edge();
  endtask

  function real draw_latency();
    real random_part;
    if (latency_random_ns < 0.0) random_part = RANDOM_LATENCY_NS * uniform();
    else random_part = latency_random_ns;
    return latency_fixed_ns + latency_extra_ns + random_part;
  endfunction

  // The TSPC stages leave reset on their first input edge: one early edge, then edges one
  // release latency plus whole periods later. The kit flip-flop that drives fb_rstb is slower
  // than the bench's own, so both come that much later.
  task start_division(input real t_from);
    real offset;
    offset = release_flop_ns - own_clock_to_q_ns;
    t_early = t_from + offset + early_min_ns + (early_max_ns - early_min_ns) * uniform();
    t_phase = t_from + offset + draw_latency();
    phi = 0.0;
    phase_on = 1'b0;
  endtask

  task service();
    real now;
    now = $realtime;
    // an fb edge of a still regime with the detector off moves nothing else
    if (still && !pfd_live && t_fb <= now + DUE && now < t_refresh && t_early > now + DUE && t_phase > now + DUE
        && t_divready > now + DUE && t_pfd_live > now + DUE && t_pfd_reset > now + DUE && t_cross > now + DUE) begin
      advance(now);
      phi = phi - 1.0;
      if (phi < 0.0) phi = 0.0;
      fb_rise();
      predict_fb();
      arm();
      return;
    end
    advance(now);
    if (t_divready <= now + DUE) begin
      t_divready = NEVER;
      dividing = 1'b1;
      if (released) start_division(now);
    end
    if (t_pfd_live <= now + DUE) begin
      t_pfd_live = NEVER;
      pfd_live = pfd_en && en;
    end
    if (t_pfd_reset <= now + DUE) begin
      t_pfd_reset = NEVER;
      up = 1'b0;
      dn = 1'b0;
      // the reset ends a time with both pulses on, so the pump stays off and nothing else moves
      if (t_fb > now + DUE && t_early > now + DUE && t_phase > now + DUE && t_divready > now + DUE
          && t_pfd_live > now + DUE && t_cross > now + DUE && t_tick > now + DUE) begin
        arm();
        return;
      end
    end
    if (t_phase <= now + DUE) begin
      t_phase = NEVER;
      phase_on = 1'b1;
      phi = 0.0;
    end
    if (t_early <= now + DUE) begin
      t_early = NEVER;
      fb_rise();
    end
    if (t_fb <= now + DUE) begin
      t_fb = NEVER;
      phi = phi - 1.0;
      if (phi < 0.0) phi = 0.0;
      fb_rise();
    end
    if (t_cross <= now + DUE) t_cross = NEVER;
    settle_all();
  endtask

  always @(timer_fire) if (timer_fire == timer_gen) begin
    t_armed = NEVER;
    service();
  end

  always @(posedge ref_clk) if (pfd_live) begin
    advance($realtime);
    pfd_ref_edge();
    settle_all();
  end

  // input changes

  logic last_en, last_vco_en, last_pfd_en, last_fb_rstb;

  always @(en or vco_en or pfd_en or preset or fb_rstb or band or gain) begin
    advance($realtime);
    if (vco_en !== last_vco_en) begin
      if (vco_en === 1'b1) t_divready = $realtime + divide_ns;
      else begin
        t_divready = NEVER;
        dividing = 1'b0;
        phase_on = 1'b0;
        t_phase = NEVER;
        t_early = NEVER;
      end
    end
    if (fb_rstb !== last_fb_rstb) begin
      if (fb_rstb === 1'b1) begin
        released = 1'b1;
        if (dividing) start_division($realtime);
      end else begin
        released = 1'b0;
        phase_on = 1'b0;
        t_phase = NEVER;
        t_early = NEVER;
        fb = 1'b0;
      end
    end
    if (pfd_en !== last_pfd_en || en !== last_en) begin
      if (pfd_en === 1'b1 && en === 1'b1) begin
        if (!pfd_live) t_pfd_live = $realtime + pfd_recovery_ns;
      end else begin
        pfd_live = 1'b0;
        t_pfd_live = NEVER;
        t_pfd_reset = NEVER;
        up = 1'b0;
        dn = 1'b0;
      end
    end
    last_en = en;
    last_vco_en = vco_en;
    last_pfd_en = pfd_en;
    last_fb_rstb = fb_rstb;
    settle_all();
  end

  // I/Q detector

  function real uniform();
    integer draw;
    draw = $random(seed);
    return ((draw & 32'h7fffffff) + 0.5) / 2147483648.0;
  endfunction

  function real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  function real mixer_iq_deg();
    return iq_at_0_deg + (iq_at_63_deg - iq_at_0_deg) * trim_iq / 63.0
           + DUTY_COUPLING_DEG * (integer'(trim_duty_q) - integer'(trim_duty_i)) + iq_error_deg;
  endfunction

  function real duty_i_pct();
    return duty_i_at_0 + (duty_i_at_15 - duty_i_at_0) * trim_duty_i / 15.0 + duty_i_error_pct;
  endfunction

  function real duty_q_pct();
    return duty_q_at_0 + (duty_q_at_15 - duty_q_at_0) * trim_duty_q / 15.0 + duty_q_error_pct;
  endfunction

  function real offset_step_mv();
    return OFFSET_STEP_OF_IQ_STEP * (iq_at_0_deg - iq_at_63_deg) / 63.0 * phase_gain_mv;
  endfunction

  function real detector_input_mv();
    real sign, input_mv;
    sign = swap ? -1.0 : 1.0;
    case (sel)
      2'b01: input_mv = sign * duty_gain_mv * (duty_i_pct() - 50.0) + duty_gain_mv * duty_i_offset_pct;
      2'b10: input_mv = sign * duty_gain_mv * (duty_q_pct() - 50.0) + duty_gain_mv * duty_q_offset_pct;
      default: input_mv = sign * phase_gain_mv * (mixer_iq_deg() + residual_deg) + phase_gain_mv * phase_offset_deg;
    endcase
    input_mv = input_mv + (integer'(trim_offset) - 64) * offset_step_mv();
    if (noise_on) input_mv = input_mv + IQDET_NOISE_MV * gaussian();
    return input_mv;
  endfunction

  always @(trim_iq or trim_duty_i or trim_duty_q or trim_offset or swap or sel) t_codes = $realtime;

  always @(posedge clk) begin : decide
    logic bit_out;
    if (en !== 1'b1) bit_out = 1'b0;
    else if (stuck >= 0) bit_out = stuck[0];
    else if ($realtime - t_codes < IQDET_SETTLE_NS) bit_out = uniform() < 0.5;
    else bit_out = detector_input_mv() > 0.0;
    iq_out <= #(IQDET_OUT_NS) bit_out;
  end

  // power-on state, also used between the runs of one case
  task power_on(input integer corner);
    load_corner(corner);
    update_curves();
    t_state = $realtime;
    v = 0.0;
    c = 0.0;
    phi = 0.0;
    phase_on = 1'b0;
    released = 1'b0;
    dividing = 1'b0;
    up = 1'b0;
    dn = 1'b0;
    pfd_live = 1'b0;
    clamp = 0;
    fb = 1'b0;
    hi_state = 1'b0;
    lo_state = 1'b0;
    t_fb = NEVER;
    t_early = NEVER;
    t_phase = NEVER;
    t_divready = NEVER;
    t_pfd_reset = NEVER;
    t_pfd_live = NEVER;
    t_cross = NEVER;
    t_tick = NEVER;
    regime_g = -1.0;
    still = 1'b0;
    t_armed = NEVER;
    rail_direction = 0;
    last_en = en;
    last_vco_en = 1'b0;
    last_pfd_en = 1'b0;
    last_fb_rstb = 1'b0;
    if (vco_en === 1'b1) begin
      last_vco_en = 1'b1;
      t_divready = $realtime + divide_ns;
    end
    settle_all();
  endtask

  task defaults();
    shift_steps = 0.0;
    leak_ma = 0.0;
    latency_random_ns = -1.0;
    latency_extra_ns = 0.0;
    iq_error_deg = 0.0;
    duty_i_error_pct = 0.0;
    duty_q_error_pct = 0.0;
    phase_offset_deg = 0.0;
    duty_i_offset_pct = 0.0;
    duty_q_offset_pct = 0.0;
    stuck = -1;
    noise_on = 1'b1;
  endtask

  // a change of the case settings takes effect now
  task retune();
    advance($realtime);
    update_curves();
    settle_all();
  endtask

  initial begin
    iq_out = 1'b0;
    fb = 1'b0;
  end

endmodule
