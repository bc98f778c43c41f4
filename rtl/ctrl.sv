`timescale 1ns / 1ps

module ctrl
  import ctrl_pkg::*;
#(
  // waits, in reference cycles (multiples of 4)
  parameter int BIAS_WAIT_REF   = 256,
  parameter int PRESET_WAIT_REF = 320,
  parameter int WAKE_WAIT_REF   = 12,

  // band search
  parameter int SEARCH_WINDOW_UPPER = 448,
  parameter int SEARCH_WINDOW_LOWER = 448,
  parameter int SEARCH_LOWER_BITS   = 2,
  parameter int BAND_SETTLE_CLK     = 1,
  parameter int SEARCH_COMP_HALVES  = 1,

  // lock detect and centring
  parameter int LOCK_WINDOW          = 64,
  parameter int LOCK_WINDOWS         = 4,
  parameter int LOCK_TIMEOUT_WINDOWS = 16,
  parameter int CENTRE_STEPS         = 3,
  parameter int CENTRE_SAMPLES       = 4,

  // I/Q trim
  parameter int TRIM_IDLE_CLK  = 1,
  parameter int VOTES_NEAR     = 3,
  parameter int VOTES_FAR      = 1,
  parameter int NEAR_BITS      = 2,
  parameter int SLOW_PAUSE_CLK = 56
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ref_clk,
  input  logic       fb,
  input  logic       hi,
  input  logic       lo,
  input  logic       iq_out,
  input  logic       standby,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata,
  output logic       en,
  output logic       vco_en,
  output logic       pfd_en,
  output logic       preset,
  output logic       fb_rstb,
  output logic [4:0] band,
  output logic [1:0] gain,
  output logic [5:0] trim_iq,
  output logic [3:0] trim_duty_i,
  output logic [3:0] trim_duty_q,
  output logic [6:0] trim_offset,
  output logic       swap,
  output logic [1:0] sel,
  output logic       locked,
  output logic       fail
);

  localparam logic [7:0] LOCK_LENGTH = 8'(LOCK_WINDOW / 4);

  logic rst_clk_n;
  logic rst_rise_n;
  logic rst_fall_n;
  logic hi_sync;
  logic lo_sync;
  logic standby_sync;

  logic       start;
  logic       force_band;
  logic       force_trim;
  logic       skip_iq_trim;
  logic       slow_loop;
  logic       recalibrate;
  logic [4:0] band_forced;
  logic [5:0] trim_iq_forced;
  logic [3:0] trim_duty_i_forced;
  logic [3:0] trim_duty_q_forced;
  logic [6:0] trim_offset_forced;
  logic [7:0] status;

  state_t     state;
  logic       search_active;
  logic       loop_run;
  logic       lock_active;
  logic       lock_restart;
  logic       trim_enable;
  logic       trim_clear;
  logic       pfd_request;
  logic [4:0] band_in_use;
  logic       search_fail;
  logic       centre_fail;
  logic       lock_timeout;
  logic       vtune_out;
  logic       calibrated;

  logic [4:0] search_band;
  logic       search_run;
  logic [7:0] search_length;
  logic       search_done;
  logic       search_failed;

  logic                  window_run;
  logic [7:0]            window_length;
  logic                  clear_n;
  logic                  capture_request;
  logic                  window_armed;
  logic                  window_done;
  logic [COUNT_BITS-1:0] window_count;
  logic [COUNT_BITS-1:0] gray;
  logic [COUNT_BITS-1:0] held_rise;
  logic [COUNT_BITS-1:0] held_fall;

  logic [5:0] trim_iq_cal;
  logic [3:0] trim_duty_i_cal;
  logic [3:0] trim_duty_q_cal;
  logic [6:0] trim_offset_cal;
  logic       trim_done;
  logic       trim_end;
  logic       detector_stuck;
  logic       slow_enable;

  // reset release, one synchroniser a clock edge
  reset_sync #(.FALLING(1'b0)) u_reset_clk  (.clk(clk),     .rst_n(rst_n), .rst_sync_n(rst_clk_n));
  reset_sync #(.FALLING(1'b0)) u_reset_rise (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_rise_n));
  reset_sync #(.FALLING(1'b1)) u_reset_fall (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_fall_n));

  // asynchronous inputs
  sync_bit u_sync_hi      (.clk(clk), .rst_n(rst_clk_n), .d(hi),      .q(hi_sync));
  sync_bit u_sync_lo      (.clk(clk), .rst_n(rst_clk_n), .d(lo),      .q(lo_sync));
  sync_bit u_sync_standby (.clk(clk), .rst_n(rst_clk_n), .d(standby), .q(standby_sync));

  ctrl_regs u_regs (
    .clk, .rst_n(rst_clk_n), .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
    .start, .force_band, .force_trim, .skip_iq_trim, .slow_loop, .recalibrate,
    .band_forced, .trim_iq_forced, .trim_duty_i_forced, .trim_duty_q_forced, .trim_offset_forced,
    .gain, .status, .state, .band, .trim_iq, .trim_duty_i, .trim_duty_q, .trim_offset
  );

  sequencer #(
    .BIAS_WAIT_CLK        (BIAS_WAIT_REF / 4),
    .PRESET_WAIT_CLK      (PRESET_WAIT_REF / 4),
    .WAKE_WAIT_CLK        (WAKE_WAIT_REF / 4),
    .LOCK_TIMEOUT_WINDOWS (LOCK_TIMEOUT_WINDOWS),
    .CENTRE_STEPS         (CENTRE_STEPS),
    .CENTRE_SAMPLES       (CENTRE_SAMPLES)
  ) u_sequencer (
    .clk, .rst_n(rst_clk_n), .start, .recalibrate, .force_band,
    .skip_trim(skip_iq_trim || force_trim), .standby(standby_sync), .hi(hi_sync), .lo(lo_sync),
    .search_done, .search_failed, .search_band, .trim_done, .trim_stuck(detector_stuck),
    .window_armed, .window_done, .locked,
    .state, .search_active, .loop_run, .lock_active, .lock_restart, .trim_enable, .trim_clear,
    .en, .vco_en, .preset, .pfd_request, .band(band_in_use),
    .search_fail, .centre_fail, .lock_timeout, .vtune_out, .calibrated
  );

  band_search #(
    .WINDOW_UPPER (SEARCH_WINDOW_UPPER),
    .WINDOW_LOWER (SEARCH_WINDOW_LOWER),
    .LOWER_BITS   (SEARCH_LOWER_BITS),
    .SETTLE_CLK   (BAND_SETTLE_CLK)
  ) u_search (
    .clk, .rst_n(rst_clk_n), .active(search_active), .window_done, .window_count,
    .band(search_band), .run(search_run), .length(search_length),
    .done(search_done), .fail(search_failed)
  );

  // fb count: released windows in the search, back-to-back windows in closed loop.
  // the search takes its count on the rising edge W cycles after the release edge
  // when SEARCH_COMP_HALVES is 0, on the falling edge half a period later when it
  // is 1. Lock windows always take the falling edge, away from the fb edges in lock
  assign window_run    = search_active ? search_run : loop_run;
  assign window_length = search_active ? search_length : LOCK_LENGTH;

  count_window u_window (
    .clk, .rst_n(rst_clk_n), .run(window_run), .length(window_length),
    .rising(search_active && SEARCH_COMP_HALVES == 0), .held_rise, .held_fall,
    .fb_rstb, .clear_n, .capture_request, .armed(window_armed),
    .done(window_done), .count(window_count)
  );

  fb_counter u_counter (.fb, .clear_n, .gray);

  count_capture u_capture (
    .ref_clk, .rst_rise_n, .rst_fall_n, .gray, .request(capture_request), .held_rise, .held_fall
  );

  lock_detect #(.WINDOW(LOCK_WINDOW), .WINDOWS(LOCK_WINDOWS)) u_lock (
    .clk, .rst_n(rst_clk_n), .active(lock_active), .restart(lock_restart),
    .done(window_done), .count(window_count), .locked
  );

  // I/Q trim and slow loop
  assign slow_enable = state == ST_LOCKED && slow_loop && !force_trim && !detector_stuck;

  iq_trim #(
    .IDLE_CLK       (TRIM_IDLE_CLK),
    .VOTES_NEAR     (VOTES_NEAR),
    .VOTES_FAR      (VOTES_FAR),
    .NEAR_BITS      (NEAR_BITS),
    .SLOW_PAUSE_CLK (SLOW_PAUSE_CLK)
  ) u_trim (
    .clk, .rst_n(rst_clk_n), .clear(trim_clear), .search_enable(trim_enable), .slow_enable, .iq_out,
    .trim_iq(trim_iq_cal), .trim_duty_i(trim_duty_i_cal), .trim_duty_q(trim_duty_q_cal),
    .trim_offset(trim_offset_cal), .swap, .sel, .done(trim_done), .trim_end, .stuck(detector_stuck)
  );

  // detector enable, moved to the falling edge of ref_clk away from the ref edges
  always_ff @(negedge ref_clk or negedge rst_fall_n)
    if (!rst_fall_n) pfd_en <= 1'b0;
    else            pfd_en <= pfd_request;

  // codes in use
  assign band        = force_band ? band_forced        : band_in_use;
  assign trim_iq     = force_trim ? trim_iq_forced     : trim_iq_cal;
  assign trim_duty_i = force_trim ? trim_duty_i_forced : trim_duty_i_cal;
  assign trim_duty_q = force_trim ? trim_duty_q_forced : trim_duty_q_cal;
  assign trim_offset = force_trim ? trim_offset_forced : trim_offset_cal;

  assign status = {lock_timeout, calibrated, vtune_out, detector_stuck, trim_end, centre_fail, search_fail, locked};
  assign fail   = search_fail || centre_fail || trim_end || detector_stuck || lock_timeout;

endmodule
