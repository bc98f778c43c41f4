`include "disciplines.vams"

// Oscillator and the feedback divider's phase, continuous time only.
// dev holds the oscillator's cycles beyond f_nominal since the divider's release, so it stays a
// few cycles in lock. The clock term of the divided phase comes from $abstime, never from a node.
// While fb_rstb is low dev relaxes to zero, so the release restarts the count.
module alcove_vco(vtune, b4, b3, b2, b1, b0, scale, en, rstb, dev, fbr);
  inout vtune, b4, b3, b2, b1, b0, scale, en, rstb, dev, fbr;
  electrical vtune, b4, b3, b2, b1, b0, scale, en, rstb, dev, fbr;

  parameter real f_ref = 240e6;
  parameter real ratio = 32;
  parameter real anchor = 0;
  parameter real v0 = 0.6;
  parameter real f0 = 7.68e9;
  parameter real k1 = 300e6;
  parameter real k2 = 0;
  parameter real k3 = 0;
  parameter real v_low = 0.3;
  parameter real v_high = 0.9;
  parameter real band_a = 1.7e-20;
  parameter real band_s = 1e-22;
  parameter real band_lock = 9;
  parameter real i0 = 0;
  parameter real i1 = 0;
  parameter real i2 = 0;
  parameter real i3 = 0;
  parameter real cvt = 1e-15;
  parameter real tau_clear = 2e-9;
  parameter real near = 20e-12;
  parameter real shrink = 0.9;
  parameter real past = 0.05e-12;

  real code, d, clipped, f_lock, slope_clipped, f_osc, load, load_slope, running, released, rate, psi, fraction, left, step;

  analog begin
    code = 16 * (V(b4) > 0.5) + 8 * (V(b3) > 0.5) + 4 * (V(b2) > 0.5) + 2 * (V(b1) > 0.5) + (V(b0) > 0.5);
    running = V(en) > 0.5;
    released = V(rstb) > 0.5;

    // lock band curve, straight beyond its fitted window
    d = V(vtune) - v0;
    clipped = d;
    if (V(vtune) > v_high)
      clipped = v_high - v0;
    else if (V(vtune) < v_low)
      clipped = v_low - v0;
    f_lock = f0 + clipped * (k1 + clipped * (k2 + clipped * k3));
    slope_clipped = k1 + clipped * (2 * k2 + 3 * clipped * k3);
    f_lock = f_lock + slope_clipped * (d - clipped);
    f_osc = f_lock * sqrt((band_a + band_s * band_lock) / (band_a + band_s * code)) * V(scale);

    // divider phase deviation, in oscillator cycles
    if (released && running)
      rate = f_osc - f_ref * ratio;
    else
      rate = -V(dev) / tau_clear;
    I(dev) <+ 1e-12 * (ddt(V(dev)) - rate);

    // regular edges where the divided phase passes a whole cycle, high for a quarter period, none while stopped
    psi = f_ref * ($abstime - anchor) + released * V(dev) / ratio;
    fraction = psi - floor(psi);
    V(fbr) <+ (running && fraction < 0.25) ? 1.0 : 0.0;

    // a time point just past every rising edge, reached in shrinking steps because vtune moves the rate
    left = (1 - fraction) / (f_ref + released * rate / ratio);
    step = left < near ? left + past : shrink * left;
    $bound_step(step);

    // load on vtune while running, straight beyond the window like the curve
    load = i0 + clipped * (i1 + clipped * (i2 + clipped * i3));
    load_slope = i1 + clipped * (2 * i2 + 3 * clipped * i3);
    I(vtune) <+ running * (load + load_slope * (d - clipped)) + ddt(cvt * V(vtune));
  end
endmodule

// Reference with linear edges; a time point falls just past each rising midpoint.
module alcove_ref(out);
  inout out;
  electrical out;

  parameter real f_ref = 240e6;
  parameter real first = 1e-9;
  parameter real rise = 30e-12;
  parameter real vdd = 1.2;
  parameter real past = 0.05e-12;

  real period, t, level, left;

  analog begin
    period = 1 / f_ref;
    t = $abstime - first + rise / 2;
    t = t - period * floor(t / period);
    if (t < rise)
      level = t / rise;
    else if (t < period / 2)
      level = 1;
    else if (t < period / 2 + rise)
      level = 1 - (t - period / 2) / rise;
    else
      level = 0;
    V(out) <+ vdd * level;

    left = period + rise / 2 - t;
    if (left > period)
      left = left - period;
    $bound_step(left + past);
  end
endmodule
