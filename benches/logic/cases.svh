// cases of logic_top, one per run of the simulator

function automatic string monitors_text();
  if (monitor_faults() == 0) return "monitors=clean";
  return $sformatf("monitors=%0d first=\"%s\"", monitor_faults(), first_problem);
endfunction

function automatic logic [7:0] flags_of(input logic [7:0] value);
  return value & 8'b1011_1110;
endfunction

// cold start, target swept over the band grid

task automatic cold_one(input string label, input real target_ghz, inout real worst_wrong, inout integer all_windows,
                        inout integer worst_band_error, inout real worst_vtune);
  integer state_code, used_clk, ideal, band_error;
  logic [7:0] value;
  bit pass;
  real offset, vtune;
  string why;

  begin_run(target_ghz);
  write_reg(CONTROL, 8'h19);
  run_to_end(3000, state_code, used_clk);
  wait_clk(8);
  read_reg(STATUS, value);
  judge_decisions(target_ghz);
  ideal = ideal_band(target_ghz);
  band_error = search_result - ideal;
  vtune = model.v;
  offset = steps_from(ideal, target_ghz);

  pass = 1'b1;
  why = "";
  if (state_code != ST_LOCKED) begin pass = 0; why = {why, " no_end"}; end
  if (band_error > 1 || band_error < -1) begin pass = 0; why = {why, " band"}; end
  if (worst_wrong_steps >= DECISION_LIMIT_STEPS) begin pass = 0; why = {why, " decision"}; end
  if (flags_of(value) != 0 || fail !== 1'b0) begin pass = 0; why = {why, " flags"}; end
  if (locked !== 1'b1 || value[0] !== 1'b1) begin pass = 0; why = {why, " unlocked"}; end
  if (vtune <= model.lo_fall_v || vtune >= model.hi_rise_v) begin pass = 0; why = {why, " vtune"}; end
  if (phase_error_ns > 0.1 || phase_error_ns < -0.1) begin pass = 0; why = {why, " phase"}; end
  if (monitor_faults() != 0) begin pass = 0; why = {why, " monitors"}; end
  report($sformatf("%s_%s", case_name, label), pass,
         $sformatf("target=%.5f offset_steps=%+.2f ideal=%0d searched=%0d final=%0d vtune=%.3f lock_us=%.2f wrong=%0d/%0d worst_wrong_steps=%.2f status=%02h %s%s",
                   target_ghz, -offset, ideal, search_result, band, vtune, used_clk / 60.0, wrong_decisions, windows,
                   worst_wrong_steps, value, monitors_text(), why));
  end_run();

  if (worst_wrong_steps > worst_wrong) worst_wrong = worst_wrong_steps;
  all_windows = all_windows + windows;
  if (band_error < 0) band_error = -band_error;
  if (band_error > worst_band_error) worst_band_error = band_error;
  if ((vtune - model.vmid) > worst_vtune || (model.vmid - vtune) > worst_vtune)
    worst_vtune = vtune > model.vmid ? vtune - model.vmid : model.vmid - vtune;
endtask

task automatic case_cold();
  integer code, all_windows, worst_band_error;
  real worst_wrong, worst_vtune, boundary, step;
  worst_wrong = 0.0;
  worst_vtune = 0.0;
  all_windows = 0;
  worst_band_error = 0;
  step = model.band_step_ln;
  for (code = 0; code < 32; code = code + 1)
    cold_one($sformatf("centre%0d", code), model.band_mid_ghz(code), worst_wrong, all_windows, worst_band_error,
             worst_vtune);
  for (code = 0; code < 31; code = code + 1)
    cold_one($sformatf("half%0d", code), $sqrt(model.band_mid_ghz(code) * model.band_mid_ghz(code + 1)), worst_wrong,
             all_windows, worst_band_error, worst_vtune);
  // beyond the end bands' centres, still inside their tuning range
  cold_one("end0_above", model.band_mid_ghz(0) * $exp(0.3 * step), worst_wrong, all_windows, worst_band_error,
           worst_vtune);
  cold_one("end31_below", model.band_mid_ghz(31) * $exp(-0.3 * step), worst_wrong, all_windows, worst_band_error,
           worst_vtune);
  // 0.3 step from every half-step, above and below in turn
  if (corner_index == 2)
    for (code = 0; code < 31; code = code + 1) begin
      boundary = $sqrt(model.band_mid_ghz(code) * model.band_mid_ghz(code + 1));
      if (code % 2 == 0)
        cold_one($sformatf("edge%0d_up", code), boundary * $exp(0.3 * step), worst_wrong, all_windows,
                 worst_band_error, worst_vtune);
      else
        cold_one($sformatf("edge%0d_down", code), boundary * $exp(-0.3 * step), worst_wrong, all_windows,
                 worst_band_error, worst_vtune);
    end
  figure($sformatf("cold_%s_worst_wrong_decision_steps", corner), worst_wrong);
  figure($sformatf("cold_%s_search_windows", corner), all_windows);
  figure($sformatf("cold_%s_worst_search_band_error", corner), worst_band_error);
  figure($sformatf("cold_%s_worst_vtune_from_vmid_v", corner), worst_vtune);
endtask

// full calibration at 7.68 GHz, as after power-up with no register write; the run goes on

task automatic calibrate_at_target(input string label);
  integer state_code, used_clk, ideal;
  logic [7:0] value;
  real vtune, iq, duty_i, duty_q;
  bit pass;
  begin_run(7.68);
  run_to_end(8000, state_code, used_clk);
  wait_clk(8);
  read_reg(STATUS, value);
  judge_decisions(7.68);
  ideal = ideal_band(7.68);
  vtune = model.v;
  iq = model.mixer_iq_deg();
  duty_i = model.duty_i_pct();
  duty_q = model.duty_q_pct();
  pass = state_code == ST_LOCKED && value == 8'h41 && fail === 1'b0 && locked === 1'b1
         && search_result - ideal <= 1 && ideal - search_result <= 1 && worst_wrong_steps < DECISION_LIMIT_STEPS
         && vtune > model.lo_fall_v && vtune < model.hi_rise_v && iq < 1.0 && iq > -1.0
         && duty_i > 49.0 && duty_i < 51.0 && duty_q > 49.0 && duty_q < 51.0 && monitor_faults() == 0;
  report($sformatf("%s_%s_calibrated", label, corner), pass,
         $sformatf("cold_lock_us=%.2f ideal=%0d searched=%0d final=%0d vtune=%.3f iq_deg=%+.3f duty=%.2f,%.2f status=%02h aperture_hits=%0d %s",
                   used_clk / 60.0, ideal, search_result, band, vtune, iq, duty_i, duty_q, value, aperture_hits,
                   monitors_text()));
  figure($sformatf("%s_%s_cold_lock_us", label, corner), used_clk / 60.0);
  figure($sformatf("%s_%s_trim_flags", label, corner), value[3] + value[4]);
endtask

task automatic case_spot();
  calibrate_at_target("spot");
  end_run();
endtask

// decision error: where the first and the last decision of the search flip, with the latency held

task automatic decision_trial(input integer code, input integer decision_window, input real target_ghz,
                              output integer decided_fast, output real cycles);
  integer used;
  begin_run(target_ghz);
  used = 0;
  while (windows <= decision_window + 1 && !pfd_seen && used < 1500) begin
    wait_clk(1);
    used = used + 1;
  end
  decided_fast = -1;
  cycles = 0.0;
  if (window_ends > decision_window) begin
    if (window_code[decision_window] != code) decided_fast = -2;
    else if (decision_window == 0) decided_fast = window_code[1][4];
    else begin
      // the last window: wait for the band that the search keeps
      used = 0;
      while (!pfd_seen && used < 1500) begin
        wait_clk(1);
        used = used + 1;
      end
      if (pfd_seen) decided_fast = search_result[0];
    end
    cycles = window_cycles[decision_window];
  end
  end_run();
endtask

task automatic flip_point(input string label, input integer code, input integer decision_window, input real latency,
                          input real span);
  real low, high, middle, cycles, error, bound;
  integer decided, trials;
  bit pass, broken;
  low = -span;
  high = span;
  broken = 1'b0;
  model.latency_random_ns = latency;
  cycles = 0.0;
  for (trials = 0; trials < 7; trials = trials + 1) begin
    middle = (low + high) / 2.0;
    decision_trial(code, decision_window, model.band_mid_ghz(code) * $exp(middle * model.band_step_ln), decided, cycles);
    if (decided < 0) broken = 1'b1;
    // fast while the target lies below the band, so the flip is above middle when this one came out fast
    if (decided == 1) low = middle;
    else high = middle;
  end
  model.latency_random_ns = -1.0;
  error = (low + high) / 2.0;
  bound = (error < 0.0 ? -error : error) + (high - low) / 2.0;
  pass = !broken && bound < DECISION_LIMIT_STEPS && low > -span && high < span;
  report($sformatf("decision_%s_%s", corner, label), pass,
         $sformatf("band=%0d window_cycles=%.1f latency_ns=%.3f flip_steps=%+.3f bound_steps=%.3f trials_ok=%0d",
                   code, cycles, model.latency_fixed_ns + latency, error, bound, !broken));
  figure($sformatf("decision_%s_%s_steps", corner, label), error);
endtask

task automatic case_decision();
  flip_point("first_short", 16, 0, 0.0, 1.0);
  flip_point("first_long", 16, 0, RANDOM_LATENCY_NS, 1.0);
  flip_point("last_short", 15, 4, 0.0, 0.6);
  flip_point("last_long", 15, 4, RANDOM_LATENCY_NS, 0.6);
endtask

// lock point a full band step from the band's centre after the search, centred by vtmon

task automatic centre_one(input string label, input real shift);
  integer state_code, used_clk, code, expected, start_band;
  logic [7:0] value;
  real target, vtune;
  bit pass, moved;
  code = ideal_band(7.68);
  target = model.band_mid_ghz(code) * $exp(-0.35 * model.band_step_ln);
  begin_run(target);
  write_reg(CONTROL, 8'h19);
  while (!pfd_seen && clocks_since_reset < 1500) wait_clk(1);
  start_band = search_result;
  model.shift_steps = shift;
  model.retune();
  run_to_end(3000, state_code, used_clk);
  wait_clk(8);
  read_reg(STATUS, value);
  vtune = model.v;
  expected = ideal_band(target);
  moved = band != start_band;
  pass = state_code == ST_LOCKED && band == expected && flags_of(value) == 0 && locked === 1'b1
         && vtune > model.lo_fall_v && vtune < model.hi_rise_v && monitor_faults() == 0;
  report($sformatf("centre_%s_%s", corner, label), pass,
         $sformatf("shift_steps=%+.2f searched=%0d offset_after_shift_steps=%+.2f final=%0d expected=%0d vtune=%.3f status=%02h %s",
                   shift, start_band, -steps_from(start_band, target), band, expected, vtune, value, monitors_text()));
  figure($sformatf("centre_%s_%s_vtune_v", corner, label), vtune);
  model.shift_steps = 0.0;
  end_run();
endtask

task automatic case_centre();
  centre_one("up", 1.35);
  centre_one("down", -0.65);
endtask

// relock after a power-down from the stored codes

task automatic case_relock();
  integer before_band, before_iq, before_i, before_q, before_offset;
  logic [7:0] value;
  real t_off, t_wake, t_release, t_detector, first_error, t_locked, t_fine, t_hit, t_lost, latency_bound;
  bit pass, codes_kept, codes_held, dropped, moved;
  integer count;

  calibrate_at_target("relock");

  // power-down; the slow loop may still step a code until standby has passed its synchroniser
  read_reg(STATUS, value);
  moved = value[5];
  t_off = $realtime;
  standby = 1'b1;
  codes_held = 1'b1;
  dropped = 1'b0;
  for (count = 0; count < 150; count = count + 1) begin
    wait_clk(1);
    if (count == 6) begin
      before_band = band;
      before_iq = trim_iq;
      before_i = trim_duty_i;
      before_q = trim_duty_q;
      before_offset = trim_offset;
    end
    if (count > 6 && (band != before_band || trim_iq != before_iq || trim_duty_i != before_i
                      || trim_duty_q != before_q || trim_offset != before_offset)) codes_held = 1'b0;
    if (count == 20) dropped = locked === 1'b0 && vco_en === 1'b0 && pfd_en === 1'b0;
  end
  report($sformatf("relock_%s_power_down", corner), codes_held && dropped && vco_en === 1'b0,
         $sformatf("codes_held=%0d off_within_20_clk=%0d vco_en=%b vtune=%.3f", codes_held, dropped, vco_en, model.v));

  // wake-up
  standby = 1'b0;
  t_wake = -1.0;
  t_release = -1.0;
  t_detector = -1.0;
  first_error = 1.0e9;
  count = 0;
  while (t_detector < 0.0 && count < 400) begin
    @(posedge ref_clk or posedge vco_en or posedge fb_rstb or posedge pfd_en);
    if (vco_en === 1'b1 && t_wake < 0.0) t_wake = $realtime;
    if (fb_rstb === 1'b1 && t_release < 0.0) t_release = $realtime;
    if (pfd_en === 1'b1 && t_detector < 0.0) t_detector = $realtime;
    count = count + 1;
  end
  // a vtune_out seen in lock moves the band one step at the wake-up
  codes_kept = (band == before_band || (moved && (band == before_band + 1 || band + 1 == before_band)))
               && trim_iq == before_iq && trim_duty_i == before_i && trim_duty_q == before_q
               && trim_offset == before_offset;
  // the first interval after the detector's release that holds one fb edge
  count = 0;
  @(negedge ref_clk);
  while (exact_intervals == 0 && count < 8) begin
    @(negedge ref_clk);
    count = count + 1;
  end
  first_error = exact_intervals > 0 ? phase_error_ns : 1.0e9;
  // the release's own ref edge to the first regular fb edge, less one period, with 0.1 ns to spare
  latency_bound = refdiv_delay + model.release_flop_ns + model.latency_fixed_ns + RANDOM_LATENCY_NS + 0.1;
  t_locked = -1.0;
  t_fine = -1.0;
  count = 0;
  while ((t_locked < 0.0 || t_fine < 0.0) && count < 1200) begin
    @(negedge ref_clk);
    if (t_fine < 0.0 && phase_error_ns < 0.002 && phase_error_ns > -0.002) t_fine = $realtime;
    if (t_locked < 0.0 && locked === 1'b1) t_locked = $realtime;
    count = count + 1;
  end
  pass = t_wake > 0.0 && t_release - t_wake >= model.divide_ns && first_error < latency_bound
         && first_error > -latency_bound && t_locked > 0.0 && t_locked - t_wake < 3000.0
         && exact_intervals > 0 && codes_kept && monitor_faults() == 0;
  report($sformatf("relock_%s_wake", corner), pass,
         $sformatf("release_after_vco_en_ns=%.1f divide_ns=%.1f first_error_ns=%+.3f bound_ns=%.2f lock_after_wake_us=%.3f to_2ps_us=%.3f codes_kept=%0d %s",
                   t_release - t_wake, model.divide_ns, first_error, latency_bound, (t_locked - t_wake) / 1000.0,
                   t_fine < 0.0 ? -1.0 : (t_fine - t_wake) / 1000.0, codes_kept, monitors_text()));
  figure($sformatf("relock_%s_lock_us", corner), (t_locked - t_wake) / 1000.0);
  figure($sformatf("relock_%s_first_error_ns", corner), first_error);

  // a reference edge 1.3 periods late in lock slips a cycle: the loss must be reported within a
  // window, then lock again
  wait_clk(40);
  t_hit = $realtime;
  ref_jump = 1.3 * ref_period;
  t_legit = -1.0e9;
  t_lost = -1.0;
  t_locked = -1.0;
  count = 0;
  while (t_locked < 0.0 && count < 1500) begin
    @(negedge ref_clk);
    if (t_lost < 0.0 && locked === 1'b0) t_lost = $realtime;
    if (t_lost > 0.0 && locked === 1'b1) t_locked = $realtime;
    count = count + 1;
  end
  read_reg(STATUS, value);
  pass = t_lost > 0.0 && t_lost - t_hit < (LOCK_WINDOW + 8) * ref_period && t_locked > 0.0
         && t_locked - t_hit < 3000.0 && monitor_faults() == 0 && value[7] === 1'b0;
  report($sformatf("relock_%s_phase_hit", corner), pass,
         $sformatf("loss_reported_after_cycles=%.1f relock_us=%.3f status=%02h %s",
                   t_lost < 0.0 ? -1.0 : (t_lost - t_hit) / ref_period, t_locked < 0.0 ? -1.0 : (t_locked - t_hit) / 1000.0,
                   value, monitors_text()));
  end_run();
endtask

// calibrations that can't succeed

task automatic expect_end(input string label, input integer state_expected, input logic [7:0] flag_mask,
                          input integer band_expected, input integer iq_expected, input integer max_clk);
  integer state_code, used_clk, steady;
  logic [7:0] value, state_value;
  bit pass, codes_still;
  integer iq_then, i_then, q_then, offset_then;
  run_to_end(max_clk, state_code, used_clk);
  read_reg(STATUS, value);
  iq_then = trim_iq;
  i_then = trim_duty_i;
  q_then = trim_duty_q;
  offset_then = trim_offset;
  codes_still = 1'b1;
  steady = 1;
  repeat (50) begin
    wait_clk(7);
    read_reg(STATE, state_value);
    if (state_value[3:0] != state_code) steady = 0;
    if (trim_iq != iq_then || trim_duty_i != i_then || trim_duty_q != q_then || trim_offset != offset_then)
      codes_still = 1'b0;
  end
  pass = state_code == state_expected && (value & flag_mask) == flag_mask && fail === 1'b1 && steady == 1
         && (band_expected < 0 || band == band_expected) && (iq_expected < 0 || trim_iq == iq_expected)
         && monitor_faults() == 0 && (state_expected != ST_HALT || (pfd_en === 1'b1 && preset === 1'b0));
  if (state_expected == ST_LOCKED && flag_mask[4]) pass = pass && codes_still;
  report($sformatf("fail_%s_%s", corner, label), pass,
         $sformatf("state=%0d after_us=%.2f status=%02h band=%0d trim_iq=%0d duty=%0d,%0d offset=%0d steady=%0d codes_still=%0d pfd_en=%b preset=%b %s",
                   state_code, used_clk / 60.0, value, band, trim_iq, trim_duty_i, trim_duty_q, trim_offset, steady,
                   codes_still, pfd_en, preset, monitors_text()));
  end_run();
endtask

task automatic case_fail();
  real top, bottom;
  top = model.band_at(0, model.window_high);
  bottom = model.band_at(31, model.window_low);

  begin_run(top * 1.03);
  expect_end("every_band_slow", ST_HALT, 8'h02, 0, 32, 6000);

  begin_run(bottom * 0.97);
  expect_end("every_band_fast", ST_HALT, 8'h02, 31, 32, 6000);

  model.stuck = 0;
  begin_run(7.68);
  expect_end("detector_stuck_low", ST_LOCKED, 8'h10, -1, 32, 8000);
  model.stuck = 1;
  begin_run(7.68);
  expect_end("detector_stuck_high", ST_LOCKED, 8'h10, -1, 32, 8000);
  model.stuck = -1;

  model.iq_error_deg = 10.0;
  begin_run(7.68);
  expect_end("iq_beyond_trim_positive", ST_LOCKED, 8'h08, -1, 63, 8000);
  model.iq_error_deg = -10.0;
  begin_run(7.68);
  expect_end("iq_beyond_trim_negative", ST_LOCKED, 8'h08, -1, 0, 8000);
  model.iq_error_deg = 0.0;
endtask

// detector offset of 3 degrees, then a 2 degree drift of the divider (S1), and duty offsets (C2)

bit swap_seen_duty_i [0:1];
bit swap_seen_duty_q [0:1];
bit watch_swaps = 1'b0;

always @(posedge clk) if (watch_swaps) begin
  if (sel == 2'b01) swap_seen_duty_i[swap] = 1'b1;
  if (sel == 2'b10) swap_seen_duty_q[swap] = 1'b1;
end

task automatic case_slow();
  integer state_code, used_clk, pairs;
  real iq_cal, duty_i, duty_q, iq_end, iq_worst;
  bit pass;

  model.phase_offset_deg = 3.0;
  model.iq_error_deg = 1.5;
  model.duty_i_error_pct = 1.2;
  model.duty_q_error_pct = -0.9;
  model.duty_i_offset_pct = 1.5;
  model.duty_q_offset_pct = -1.5;
  swap_seen_duty_i[0] = 0; swap_seen_duty_i[1] = 0;
  swap_seen_duty_q[0] = 0; swap_seen_duty_q[1] = 0;
  begin_run(7.68);
  watch_swaps = 1'b1;
  run_to_end(8000, state_code, used_clk);
  watch_swaps = 1'b0;
  iq_cal = model.mixer_iq_deg();
  duty_i = model.duty_i_pct();
  duty_q = model.duty_q_pct();
  pass = state_code == ST_LOCKED && fail === 1'b0 && iq_cal < 1.0 && iq_cal > -1.0;
  report($sformatf("slow_%s_calibration", corner), pass,
         $sformatf("state=%0d cal_us=%.2f iq_deg=%+.3f trim_iq=%0d offset=%0d %s", state_code, used_clk / 60.0, iq_cal,
                   trim_iq, trim_offset, monitors_text()));
  pass = duty_i > 49.0 && duty_i < 51.0 && duty_q > 49.0 && duty_q < 51.0
         && swap_seen_duty_i[0] && swap_seen_duty_i[1] && swap_seen_duty_q[0] && swap_seen_duty_q[1];
  report($sformatf("slow_%s_duty", corner), pass,
         $sformatf("duty_i_pct=%.3f duty_q_pct=%.3f codes=%0d,%0d swap_states_i=%0d%0d swap_states_q=%0d%0d",
                   duty_i, duty_q, trim_duty_i, trim_duty_q, swap_seen_duty_i[0], swap_seen_duty_i[1],
                   swap_seen_duty_q[0], swap_seen_duty_q[1]));
  figure($sformatf("slow_%s_iq_after_trim_deg", corner), iq_cal);
  figure($sformatf("slow_%s_duty_i_after_trim_pct", corner), duty_i);
  figure($sformatf("slow_%s_duty_q_after_trim_pct", corner), duty_q);

  // drift, then the slow loop alone
  model.iq_error_deg = model.iq_error_deg + 2.0;
  iq_worst = model.mixer_iq_deg();
  pairs = 0;
  while (pairs < 100) begin
    wait_clk(64);
    pairs = pairs + 1;
  end
  iq_end = model.mixer_iq_deg();
  pass = iq_end < 1.0 && iq_end > -1.0 && locked === 1'b1 && monitor_faults() == 0;
  report($sformatf("slow_%s_drift", corner), pass,
         $sformatf("iq_after_drift_deg=%+.3f iq_after_6400_clk_deg=%+.3f trim_iq=%0d offset=%0d %s", iq_worst, iq_end,
                   trim_iq, trim_offset, monitors_text()));
  figure($sformatf("slow_%s_iq_after_drift_deg", corner), iq_end);
  end_run();
  model.defaults();
endtask

// fb at every phase against clk: the static phase error glides over a reference period

task automatic glide(input real delay);
  integer state_code, used_clk, step, steps, hits_before, lost;
  real t_glide, error_to, error, lowest, highest;
  bit pass;
  refdiv_delay = delay;
  begin_run(7.68);
  write_reg(BAND, ideal_band(7.68));
  write_reg(CONTROL, 8'h1b);
  run_to_end(3000, state_code, used_clk);
  wait_clk(40);
  // from zero down to the lowest error, then up to the highest, 0.2 ns a window
  error_to = ref_period / 2.0 - 0.25;
  steps = 3 * $rtoi(error_to / 0.2) + 2;
  hits_before = aperture_hits;
  t_glide = $realtime;
  lowest = 1.0e9;
  highest = -1.0e9;
  lost = 0;
  error = 0.0;
  for (step = 0; step < steps; step = step + 1) begin
    if (step <= $rtoi(error_to / 0.2)) error = -0.2 * step;
    else error = error + 0.2;
    if (error > error_to) error = error_to;
    // a static error e needs a pump offset of -e/T of the pump current
    model.leak_ma = -error / ref_period * model.icp_ma;
    model.retune();
    repeat (LOCK_WINDOW) begin
      @(negedge ref_clk);
      if (locked !== 1'b1) lost = lost + 1;
      if (phase_error_ns < lowest) lowest = phase_error_ns;
      if (phase_error_ns > highest) highest = phase_error_ns;
    end
  end
  pass = state_code == ST_LOCKED && lost == 0 && monitor_faults() == 0 && t_fault < t_glide;
  report($sformatf("phase_%s_delay%0d", corner, $rtoi(delay * 1000.0 + 0.5)), pass,
         $sformatf("refdiv_delay_ns=%.2f error_ns=%+.3f..%+.3f steps=%0d cycles_unlocked=%0d aperture_hits=%0d %s", delay,
                   lowest, highest, steps, lost, aperture_hits - hits_before, monitors_text()));
  model.leak_ma = 0.0;
  end_run();
  refdiv_delay = 0.2;
endtask

task automatic case_phase();
  glide(0.1);
  glide(0.2);
  glide(0.3);
endtask

// registers, forced codes and a power-down that keeps its codes

task automatic case_registers();
  logic [7:0] value, control, gain_value, status;
  integer state_code, used_clk, code;
  bit pass, held;

  code = ideal_band(7.68);
  begin_run(model.band_mid_ghz(5));
  wait_clk(4);
  read_reg(CONTROL, control);
  read_reg(GAIN, gain_value);
  read_reg(STATUS, status);
  report("registers_reset", control == 8'h11 && gain_value == 8'h01 && gain === 2'b01 && status == 8'h00,
         $sformatf("control=%02h gain=%02h status=%02h", control, gain_value, status));

  write_reg(GAIN, 8'h02);
  read_reg(GAIN, gain_value);
  pass = gain_value == 8'h02 && gain === 2'b10;
  write_reg(GAIN, 8'h01);
  write_reg(STATUS, 8'hff);
  read_reg(STATUS, status);
  pass = pass && status == 8'h00;
  report("registers_gain_and_status", pass, $sformatf("gain_read=%02h status_after_write=%02h", gain_value, status));

  write_reg(BAND, 8'd5);
  write_reg(TRIM_IQ, 8'd10);
  write_reg(TRIM_DUTY_I, 8'd3);
  write_reg(TRIM_DUTY_Q, 8'd12);
  write_reg(TRIM_OFFSET, 8'd100);
  write_reg(CONTROL, 8'h17);
  wait_clk(2);
  pass = band == 5 && trim_iq == 10 && trim_duty_i == 3 && trim_duty_q == 12 && trim_offset == 100;
  read_reg(BAND, value);
  pass = pass && value == 8'd5;
  read_reg(TRIM_DUTY_Q, value);
  pass = pass && value == 8'd12;
  read_reg(TRIM_OFFSET, value);
  pass = pass && value == 8'd100;
  read_reg(CONTROL, control);
  pass = pass && control == 8'h17;
  run_to_end(4000, state_code, used_clk);
  held = 1'b1;
  repeat (200) begin
    wait_clk(1);
    if (band != 5 || trim_iq != 10 || trim_duty_i != 3 || trim_duty_q != 12 || trim_offset != 100) held = 1'b0;
  end
  report("registers_forced", pass && held && state_code == ST_LOCKED && locked === 1'b1 && monitor_faults() == 0,
         $sformatf("codes=%0d,%0d,%0d,%0d,%0d control=%02h state=%0d held=%0d %s", band, trim_iq, trim_duty_i, trim_duty_q,
                   trim_offset, control, state_code, held, monitors_text()));

  write_reg(CONTROL, 8'h10);
  wait_clk(4);
  read_reg(CONTROL, control);
  report("registers_stop", en === 1'b0 && vco_en === 1'b0 && control == 8'h10,
         $sformatf("en=%b vco_en=%b control=%02h", en, vco_en, control));
  end_run();

  begin_run(7.68);
  run_to_end(8000, state_code, used_clk);
  write_reg(CONTROL, 8'h31);
  wait_clk(3);
  read_reg(CONTROL, control);
  pass = control == 8'h11 && preset === 1'b1 && locked === 1'b0;
  run_to_end(8000, state_code, used_clk);
  report("registers_recalibrate", pass && state_code == ST_LOCKED && fail === 1'b0,
         $sformatf("control_after=%02h state=%0d recal_us=%.2f", control, state_code, used_clk / 60.0));

  begin
    integer kept_band, kept_iq, kept_i, kept_q, kept_offset;
    // codes are taken once standby has passed its synchroniser and stopped the slow loop
    standby = 1'b1;
    wait_clk(6);
    kept_band = band;
    kept_iq = trim_iq;
    kept_i = trim_duty_i;
    kept_q = trim_duty_q;
    kept_offset = trim_offset;
    held = 1'b1;
    repeat (100) begin
      wait_clk(1);
      if (band != kept_band || trim_iq != kept_iq || trim_duty_i != kept_i || trim_duty_q != kept_q
          || trim_offset != kept_offset) held = 1'b0;
    end
    read_reg(BAND, value);
    report("registers_power_down", held && vco_en === 1'b0 && value == kept_band && monitor_faults() == 0,
           $sformatf("held=%0d vco_en=%b band_read=%0d %s", held, vco_en, value, monitors_text()));
    standby = 1'b0;
  end
  end_run();
endtask

// string arguments of automatic tasks can't be compared in Icarus, so the case is picked here
task run_case();
  if (case_name == "cold") case_cold();
  else if (case_name == "spot") case_spot();
  else if (case_name == "decision") case_decision();
  else if (case_name == "centre") case_centre();
  else if (case_name == "relock") case_relock();
  else if (case_name == "fail") case_fail();
  else if (case_name == "slow") case_slow();
  else if (case_name == "phase") case_phase();
  else if (case_name == "registers") case_registers();
  else report("case_known", 1'b0, {"no case ", case_name});
endtask
