`timescale 1ns / 1fs

module logic_top;

  // register addresses and state codes of rtl/ctrl_pkg.sv
  localparam logic [3:0] CONTROL = 4'h0, STATUS = 4'h1, STATE = 4'h2, BAND = 4'h3, TRIM_IQ = 4'h4,
                         TRIM_DUTY_I = 4'h5, TRIM_DUTY_Q = 4'h6, TRIM_OFFSET = 4'h7, GAIN = 4'h8;
  localparam integer ST_LOCKED = 8, ST_HALT = 12;
  localparam integer LOCK_WINDOW = 64;
  localparam real RANDOM_LATENCY_NS = 0.521;
  localparam real DECISION_LIMIT_STEPS = 0.3;

  integer aperture_seed = 1;
  integer aperture_hits = 0;

  // reference and refdiv

  real ref_half = 2.083333;
  real ref_period = 4.166666;
  real refdiv_delay = 0.2;
  real ref_jump = 0.0;
  logic ref_clk = 1'b0;
  logic clk = 1'b0;
  integer ref_count = 0;

  initial begin
    #(1.0);
    forever begin
      ref_clk = 1'b1;
      #(ref_half);
      ref_clk = 1'b0;
      #(ref_half + ref_jump);
      ref_jump = 0.0;
    end
  end

  always @(posedge ref_clk) begin
    ref_count = ref_count + 1;
    if (ref_count % 4 == 0) clk <= #(refdiv_delay) 1'b1;
    if (ref_count % 4 == 2) clk <= #(refdiv_delay) 1'b0;
  end

  // logic and model

  logic rst_n = 1'b1;
  logic standby = 1'b0;
  logic reg_write = 1'b0;
  logic [3:0] reg_addr = STATUS;
  logic [7:0] reg_wdata = 8'h00;
  wire [7:0] reg_rdata;
  wire en, vco_en, pfd_en, preset, fb_rstb, swap, locked, fail;
  wire [4:0] band;
  wire [3:0] trim_duty_i, trim_duty_q;
  wire [1:0] gain, sel;
  wire [5:0] trim_iq;
  wire [6:0] trim_offset;
  wire fb, hi, lo, iq_out;

  ctrl dut (
    .clk(clk), .rst_n(rst_n), .ref_clk(ref_clk), .fb(fb), .hi(hi), .lo(lo), .iq_out(iq_out),
    .standby(standby), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write),
    .reg_rdata(reg_rdata), .en(en), .vco_en(vco_en), .pfd_en(pfd_en), .preset(preset), .fb_rstb(fb_rstb),
    .band(band), .gain(gain), .trim_iq(trim_iq), .trim_duty_i(trim_duty_i), .trim_duty_q(trim_duty_q),
    .trim_offset(trim_offset), .swap(swap), .sel(sel), .locked(locked), .fail(fail)
  );

  alcove_model model (
    .ref_clk(ref_clk), .clk(clk), .en(en), .vco_en(vco_en), .pfd_en(pfd_en), .preset(preset),
    .fb_rstb(fb_rstb), .band(band), .gain(gain), .trim_iq(trim_iq), .trim_duty_i(trim_duty_i),
    .trim_duty_q(trim_duty_q), .trim_offset(trim_offset), .swap(swap), .sel(sel),
    .fb(fb), .hi(hi), .lo(lo), .iq_out(iq_out)
  );

  // case bookkeeping

  string case_name;
  string corner;
  integer corner_index;
  integer checks = 0;
  integer failed = 0;

  task automatic report(input string item, input bit pass, input string details);
    checks = checks + 1;
    if (!pass) failed = failed + 1;
    $display("logic: check %s %s %s", item, pass ? "pass" : "fail", details);
  endtask

  task automatic figure(input string name, input real value);
    $display("logic: figure %s %.4f", name, value);
  endtask

  // run monitors, cleared by begin_run

  bit run_active = 1'b0;
  real run_start;
  real t_ref_rise = 0.0;
  real t_fault = -1.0e9;
  real t_legit = -1.0e9;
  real t_fb_last = 0.0;
  real phase_error_ns = 0.0;
  integer fb_in_interval = 0;
  integer exact_intervals = 0;
  integer x_seen, pfd_en_near_edge, release_late, preset_overlap;
  integer false_locks, false_losses, late_losses;
  string first_problem;
  integer clocks_since_reset = 0;

  task automatic clear_monitors();
    x_seen = 0;
    pfd_en_near_edge = 0;
    release_late = 0;
    preset_overlap = 0;
    false_locks = 0;
    false_losses = 0;
    late_losses = 0;
    first_problem = "";
    t_fault = $realtime;
    t_legit = $realtime;
    clocks_since_reset = 0;
  endtask

  function automatic integer monitor_faults();
    return x_seen + pfd_en_near_edge + release_late + preset_overlap + false_locks + false_losses + late_losses;
  endfunction

  task automatic note_problem(input string what);
    if (first_problem == "") first_problem = $sformatf("%s at %.1f ns", what, $realtime - run_start);
  endtask

  // Lock truth. The count of fb edges less the count of ref intervals, each interval running from one
  // falling ref edge to the next, stays put in lock. A change that lasts a window is a slip, which every
  // window of the logic that spans it must see; one that returns within a window may pass unseen.
  always @(posedge fb) begin
    fb_in_interval = fb_in_interval + 1;
    t_fb_last = $realtime;
  end

  always @(posedge ref_clk) t_ref_rise = $realtime;

  integer offset = 0;
  integer offset_settled = 0;
  real t_offset = -1.0e9;
  real t_fall = -1.0e9;
  real t_rise_locked = -1.0e9;
  bit locked_at_change = 1'b0;
  bit fell_since_change = 1'b0;

  always @(negedge ref_clk) begin
    if (fb_in_interval == 1) begin
      phase_error_ns = t_fb_last - t_ref_rise;
      exact_intervals = exact_intervals + 1;
    end else exact_intervals = 0;
    offset = offset + fb_in_interval - 1;
    fb_in_interval = 0;

    // only a closed loop has a count to keep
    if (pfd_en !== 1'b1 || !run_active) begin
      offset_settled = offset;
      t_offset = -1.0e9;
    end else if (offset != offset_settled && t_offset < 0.0) begin
      t_offset = $realtime;
      locked_at_change = locked === 1'b1;
      fell_since_change = 1'b0;
    end else if (offset == offset_settled && t_offset >= 0.0) begin
      t_offset = -1.0e9;
    end

    if (t_offset >= 0.0 && locked !== 1'b1) fell_since_change = 1'b1;
    if (run_active && t_offset >= 0.0 && $realtime - t_offset >= (LOCK_WINDOW + 8) * ref_period) begin
      t_fault = t_offset;
      if (locked_at_change && !fell_since_change) begin
        late_losses = late_losses + 1;
        note_problem("slip not reported within a window");
      end
      if (t_rise_locked > t_offset) begin
        false_locks = false_locks + 1;
        note_problem("lock declared across a slip");
      end
      offset_settled = offset;
      t_offset = -1.0e9;
    end
  end

  always @(posedge locked) if (run_active) begin
    t_rise_locked = $realtime;
    if (t_fault > 0.0 && $realtime - t_fault < 3 * LOCK_WINDOW * ref_period) begin
      false_locks = false_locks + 1;
      note_problem("lock declared within three windows of a slip");
    end
  end

  always @(negedge locked)
    if (run_active && t_offset < 0.0 && $realtime - t_fault > (2 * LOCK_WINDOW + 8) * ref_period
        && $realtime - t_legit > 4 * LOCK_WINDOW * ref_period) begin
      false_losses = false_losses + 1;
      note_problem("loss of lock with no slip");
    end

  always @(standby or rst_n or band) t_legit = $realtime;

  always @(pfd_en) if (run_active) begin
    if ($realtime - t_ref_rise < 1.0 || t_ref_rise + ref_period - $realtime < 1.0) begin
      pfd_en_near_edge = pfd_en_near_edge + 1;
      note_problem("pfd_en changed within 1 ns of a ref edge");
    end
  end

  always @(pfd_en or preset) if (run_active && pfd_en === 1'b1 && preset === 1'b1) begin
    preset_overlap = preset_overlap + 1;
    note_problem("pfd_en and preset high together");
  end

  always @(posedge fb_rstb) if (run_active && $realtime - t_ref_rise > 1.0) begin
    release_late = release_late + 1;
    note_problem("fb_rstb released away from a ref edge");
  end

  always @(posedge clk) if (run_active) begin
    clocks_since_reset = clocks_since_reset + 1;
    #(1.0);
    // $isunknown of a concatenation is wrong in Icarus; the reduction is X when any bit is
    if (clocks_since_reset > 8 && (^{en, vco_en, pfd_en, preset, fb_rstb, band, gain, trim_iq, trim_duty_i, trim_duty_q,
                                     trim_offset, swap, sel, locked, fail, reg_rdata}) === 1'bx) begin
      if (x_seen == 0) note_problem("unknown output");
      x_seen = x_seen + 1;
    end
  end

  // search windows: each release of the TSPC stages that ends before the detector is first enabled

  integer windows;
  integer window_code [0:15];
  real window_cycles [0:15];
  real t_window_start;
  bit pfd_seen;
  integer search_result;
  integer window_ends;

  always @(posedge fb_rstb) if (run_active && !pfd_seen && windows < 16) begin
    t_window_start = $realtime;
    window_code[windows] = band;
    windows = windows + 1;
  end

  always @(negedge fb_rstb) if (run_active && !pfd_seen && window_ends < windows) begin
    window_cycles[window_ends] = ($realtime - t_window_start) / ref_period;
    window_ends = window_ends + 1;
  end

  always @(posedge pfd_en) if (run_active && !pfd_seen) begin
    pfd_seen = 1'b1;
    search_result = band;
  end

  // run control

  task automatic set_reference(input real target_ghz);
    integer half_fs;
    half_fs = $rtoi(16.0 / target_ghz * 1.0e6 + 0.5);
    ref_half = half_fs / 1.0e6;
    ref_period = 2.0 * ref_half;
  endtask

  task automatic begin_run(input real target_ghz);
    run_active = 1'b0;
    rst_n = 1'b0;
    standby = 1'b0;
    reg_write = 1'b0;
    reg_addr = STATUS;
    set_reference(target_ghz);
    repeat (3) @(posedge clk);
    model.power_on(corner_index);
    windows = 0;
    window_ends = 0;
    pfd_seen = 1'b0;
    search_result = -1;
    @(negedge clk);
    #(3.0);
    clear_monitors();
    run_start = $realtime;
    run_active = 1'b1;
    rst_n = 1'b1;
    // the register block leaves reset two clk edges later
    wait_clk(4);
  endtask

  task automatic end_run();
    run_active = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [7:0] value);
    @(negedge clk);
    reg_addr = address;
    #(0.5);
    value = reg_rdata;
    reg_addr = STATUS;
  endtask

  task automatic write_reg(input logic [3:0] address, input logic [7:0] value);
    @(negedge clk);
    reg_addr = address;
    reg_wdata = value;
    reg_write = 1'b1;
    if (address == CONTROL || address == BAND) t_legit = $realtime;
    @(negedge clk);
    reg_write = 1'b0;
    reg_addr = STATUS;
  endtask

  // runs until LOCKED or HALT, polling STATE every four clk; -1 if the bound ran out
  task automatic run_to_end(input integer max_clk, output integer state_code, output integer used_clk);
    logic [7:0] value;
    state_code = -1;
    used_clk = 0;
    while (used_clk < max_clk && state_code < 0) begin
      repeat (3) @(posedge clk);
      read_reg(STATE, value);
      used_clk = used_clk + 4;
      if (value[3:0] == ST_LOCKED || value[3:0] == ST_HALT) state_code = value[3:0];
    end
  endtask

  task automatic wait_clk(input integer count);
    repeat (count) @(posedge clk);
  endtask

  function automatic logic [7:0] status_now();
    return reg_addr == STATUS ? reg_rdata : 8'hxx;
  endfunction

  // bands against a target

  function automatic real steps_from(input integer code, input real target_ghz);
    return $ln(model.band_mid_ghz(code) / target_ghz) / model.band_step_ln;
  endfunction

  function automatic integer ideal_band(input real target_ghz);
    integer code, best;
    real distance, best_distance;
    best = 0;
    best_distance = 1.0e9;
    for (code = 0; code < 32; code = code + 1) begin
      distance = steps_from(code, target_ghz);
      if (distance < 0.0) distance = -distance;
      if (distance < best_distance) begin
        best_distance = distance;
        best = code;
      end
    end
    return best;
  endfunction

  function automatic integer lowest_set(input integer code);
    integer i;
    for (i = 0; i < 5; i = i + 1) if (code[i]) return i;
    return -1;
  endfunction

  // the decision of window j: the tested bit of its code is kept when the band was fast
  real worst_wrong_steps;
  integer wrong_decisions;

  task automatic judge_decisions(input real target_ghz);
    integer j, tested, next_code;
    bit decided_fast, truly_fast;
    real distance;
    worst_wrong_steps = 0.0;
    wrong_decisions = 0;
    // a window on band 0 comes only after every other trial was slow, and the band stays 0 whatever it
    // decides, so it has no band decision to judge
    for (j = 0; j < window_ends; j = j + 1) begin
      next_code = (j + 1 < window_ends) ? window_code[j + 1] : search_result;
      tested = lowest_set(window_code[j]);
      if (tested < 0) continue;
      decided_fast = next_code[tested];
      distance = steps_from(window_code[j], target_ghz);
      truly_fast = distance > 0.0;
      if (decided_fast != truly_fast) begin
        wrong_decisions = wrong_decisions + 1;
        if (distance < 0.0) distance = -distance;
        if (distance > worst_wrong_steps) worst_wrong_steps = distance;
      end
    end
  endtask

  `include "cases.svh"

  initial begin
    integer seed_value;
    if (!$value$plusargs("case=%s", case_name)) case_name = "none";
    if (!$value$plusargs("corner=%s", corner)) corner = "tt";
    corner_index = corner == "tt" ? 0 : corner == "ss" ? 1 : corner == "ff" ? 2 : -1;
    // the synthesised netlist's flip-flops have a clock to output of their own
    if ($test$plusargs("gates")) model.own_clock_to_q_ns = 0.150;
    if ($value$plusargs("seed=%d", seed_value)) begin
      aperture_seed = seed_value;
      model.seed = seed_value * 7 + 3;
    end
    // every process waits on its events before the first reset
    #(0.5);
    $display("logic: case %s %s start", case_name, corner);
    if (corner_index < 0) report("corner_known", 1'b0, {"no corner ", corner});
    else begin
      model.power_on(corner_index);
      run_case();
    end
    $display("logic: case %s %s end checks=%0d failed=%0d", case_name, corner, checks, failed);
    $finish;
  end

endmodule
