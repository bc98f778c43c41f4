`timescale 1ns / 1ps

module sequencer
  import ctrl_pkg::*;
#(
  parameter int BIAS_WAIT_CLK        = 64,
  parameter int PRESET_WAIT_CLK      = 80,
  parameter int WAKE_WAIT_CLK        = 3,
  parameter int LOCK_TIMEOUT_WINDOWS = 16,
  parameter int CENTRE_STEPS         = 3,
  parameter int CENTRE_SAMPLES       = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       recalibrate,
  input  logic       force_band,
  input  logic       skip_trim,
  input  logic       standby,
  input  logic       hi,
  input  logic       lo,
  input  logic       search_done,
  input  logic       search_failed,
  input  logic [4:0] search_band,
  input  logic       trim_done,
  input  logic       trim_stuck,
  input  logic       window_armed,
  input  logic       window_done,
  input  logic       locked,
  output state_t     state,
  output logic       search_active,
  output logic       loop_run,
  output logic       lock_active,
  output logic       lock_restart,
  output logic       trim_enable,
  output logic       trim_clear,
  output logic       en,
  output logic       vco_en,
  output logic       preset,
  output logic       pfd_request,
  output logic [4:0] band,
  output logic       search_fail,
  output logic       centre_fail,
  output logic       lock_timeout,
  output logic       vtune_out,
  output logic       calibrated
);

  localparam logic [9:0] BIAS_LAST    = 10'(BIAS_WAIT_CLK - 1);
  localparam logic [9:0] PRESET_LAST  = 10'(PRESET_WAIT_CLK - 1);
  localparam logic [9:0] WAKE_LAST    = 10'(WAKE_WAIT_CLK - 1);
  localparam logic [9:0] SAMPLES_LAST = 10'(CENTRE_SAMPLES - 1);
  localparam logic [5:0] TIMEOUT_LAST = 6'(LOCK_TIMEOUT_WINDOWS - 1);
  localparam logic [2:0] STEPS_MAX    = 3'(CENTRE_STEPS);
  localparam logic [3:0] STEADY       = 4'(CENTRE_SAMPLES);

  state_t     state_next;
  logic [9:0] timer;
  logic [5:0] windows_waited;
  logic [2:0] centre_steps;
  logic [3:0] hi_run;
  logic [3:0] lo_run;
  logic       hi_steady;
  logic       lo_steady;
  logic       sequence_done;
  logic       halted;
  logic       end_stop;
  logic       after_wake;
  logic       move_down;
  logic       move_up;
  logic       timed_out;
  logic       centre_step;
  logic       centre_blocked;
  logic       restart;

  assign hi_steady = hi_run == STEADY;
  assign lo_steady = lo_run == STEADY;
  assign timed_out = window_done && windows_waited == TIMEOUT_LAST;

  // vtune high: the band is too slow, so the code steps down
  assign centre_step    = hi_steady || lo_steady;
  assign centre_blocked = centre_steps == STEPS_MAX
                       || (hi_steady && band == 5'd0)
                       || (lo_steady && band == 5'd31);

  assign restart = (state == ST_RESET && state_next == ST_BIAS)
                || (state == ST_STANDBY && state_next == ST_PRESET)
                || (start && recalibrate);

  assign search_active = state == ST_SEARCH;
  assign lock_active   = state == ST_LOCK_WAIT || state == ST_CENTRE || state == ST_TRIM
                      || state == ST_LOCKED || state == ST_RELOCK || state == ST_HALT;
  assign loop_run      = lock_active || state == ST_CLOSE;
  assign trim_enable   = state == ST_TRIM && !skip_trim;

  // next state
  always_comb begin
    state_next = state;

    case (state)
      ST_RESET:
        state_next = ST_BIAS;

      ST_BIAS:
        if (timer == BIAS_LAST) state_next = ST_PRESET;

      ST_PRESET:
        if (standby)                  state_next = ST_STANDBY;
        else if (timer == PRESET_LAST) state_next = state_t'(force_band ? ST_CLOSE : ST_SEARCH);

      ST_SEARCH:
        if (standby)          state_next = ST_STANDBY;
        else if (search_done) state_next = ST_CLOSE;

      // the detector and the release follow the window's arming by one clock
      ST_CLOSE:
        if (standby)           state_next = ST_STANDBY;
        else if (window_armed) state_next = ST_LOCK_WAIT;

      // locked still shows the old band in the clock after a centring step
      ST_LOCK_WAIT:
        if (standby)
          state_next = ST_STANDBY;
        else if (locked && !lock_restart)
          if (after_wake)         state_next = state_t'(halted ? ST_HALT : ST_LOCKED);
          else if (force_band)    state_next = ST_TRIM;
          else                    state_next = ST_CENTRE;
        else if (timed_out)
          state_next = ST_HALT;

      ST_CENTRE:
        if (standby)
          state_next = ST_STANDBY;
        else if (timer == SAMPLES_LAST)
          state_next = state_t'((centre_step && !centre_blocked) ? ST_LOCK_WAIT : ST_TRIM);

      ST_TRIM:
        if (standby)                     state_next = ST_STANDBY;
        else if (skip_trim || trim_done) state_next = ST_LOCKED;

      ST_LOCKED:
        if (standby)      state_next = ST_STANDBY;
        else if (!locked) state_next = ST_RELOCK;

      ST_RELOCK:
        if (standby)        state_next = ST_STANDBY;
        else if (locked)    state_next = ST_LOCKED;
        else if (timed_out) state_next = ST_HALT;

      ST_HALT:
        if (standby) state_next = ST_STANDBY;

      ST_STANDBY:
        if (!standby) state_next = state_t'(sequence_done ? ST_WAKE : ST_PRESET);

      ST_WAKE:
        if (standby)                 state_next = ST_STANDBY;
        else if (timer == WAKE_LAST) state_next = ST_CLOSE;

      default:
        state_next = ST_RESET;
    endcase

    // recalibrate goes straight to BIAS, so en never drops
    if (!start)           state_next = ST_RESET;
    else if (recalibrate) state_next = ST_BIAS;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= ST_RESET;
      timer          <= '0;
      windows_waited <= '0;
      centre_steps   <= '0;
      hi_run         <= '0;
      lo_run         <= '0;
      sequence_done  <= 1'b0;
      halted         <= 1'b0;
      end_stop       <= 1'b0;
      after_wake     <= 1'b0;
      move_down      <= 1'b0;
      move_up        <= 1'b0;
      lock_restart   <= 1'b0;
      trim_clear     <= 1'b0;
      en             <= 1'b0;
      vco_en         <= 1'b0;
      preset         <= 1'b0;
      pfd_request    <= 1'b0;
      band           <= BAND_START;
      search_fail    <= 1'b0;
      centre_fail    <= 1'b0;
      lock_timeout   <= 1'b0;
      vtune_out      <= 1'b0;
      calibrated     <= 1'b0;
    end else begin
      state        <= state_next;
      lock_restart <= 1'b0;
      trim_clear   <= 1'b0;

      if (state_next != state || restart) timer <= '0;
      else if (timer != 10'h3ff) timer <= timer + 10'd1;

      // vtune monitor filter
      if (!hi)                hi_run <= '0;
      else if (!hi_steady)    hi_run <= hi_run + 4'd1;
      if (!lo)                lo_run <= '0;
      else if (!lo_steady)    lo_run <= lo_run + 4'd1;

      // registered outputs
      en          <= state_next != ST_RESET;
      vco_en      <= !(state_next == ST_RESET || state_next == ST_BIAS || state_next == ST_STANDBY);
      // preset waits a clock for pfd_en to fall, because the follower can't overdrive a pump pulse
      preset      <= (state_next == ST_BIAS || state_next == ST_PRESET || state_next == ST_SEARCH
                  || state_next == ST_CLOSE || state_next == ST_STANDBY || state_next == ST_WAKE) && !pfd_request;
      pfd_request <= state_next == ST_LOCK_WAIT || state_next == ST_CENTRE || state_next == ST_TRIM
                  || state_next == ST_LOCKED || state_next == ST_RELOCK || state_next == ST_HALT;

      // new calibration
      if (restart) begin
        band          <= BAND_START;
        search_fail   <= 1'b0;
        centre_fail   <= 1'b0;
        lock_timeout  <= 1'b0;
        vtune_out     <= 1'b0;
        calibrated    <= 1'b0;
        sequence_done <= 1'b0;
        halted        <= 1'b0;
        end_stop      <= 1'b0;
        after_wake    <= 1'b0;
        move_down     <= 1'b0;
        move_up       <= 1'b0;
        centre_steps  <= '0;
        trim_clear    <= 1'b1;
      end

      // band search
      if (state == ST_SEARCH) band <= search_band;
      // An end band is tried with the loop closed, since it may still reach the target away from
      // vmid. The search has failed only when it then can't lock.
      if (state == ST_SEARCH && search_done) end_stop <= search_failed;

      // lock wait bound
      if ((state_next == ST_LOCK_WAIT || state_next == ST_RELOCK) && state_next != state)
        windows_waited <= '0;
      else if (window_done && windows_waited != 6'h3f)
        windows_waited <= windows_waited + 6'd1;
      if ((state == ST_LOCK_WAIT || state == ST_RELOCK) && state_next == ST_HALT && !locked) begin
        lock_timeout <= 1'b1;
        search_fail  <= end_stop;
      end

      // centring, with the loop closed
      if (state == ST_CENTRE && state_next == ST_LOCK_WAIT) begin
        band         <= hi_steady ? band - 5'd1 : band + 5'd1;
        centre_steps <= centre_steps + 3'd1;
        lock_restart <= 1'b1;
      end
      if (state == ST_CENTRE && state_next == ST_TRIM && centre_step)
        centre_fail <= 1'b1;

      // trim
      if (state == ST_TRIM && state_next == ST_LOCKED)
        calibrated <= !skip_trim && !trim_stuck;

      // end of the sequence
      if (state_next == ST_LOCKED || state_next == ST_HALT) sequence_done <= 1'b1;
      if (state_next == ST_HALT) halted <= 1'b1;

      // in lock, vtune outside the window only sets the flag and the step waits for wake-up
      if (state == ST_LOCKED && (hi_steady || lo_steady)) begin
        vtune_out <= 1'b1;
        move_down <= hi_steady;
        move_up   <= lo_steady && !hi_steady;
      end

      // wake-up
      if (state == ST_STANDBY && state_next == ST_WAKE) begin
        after_wake <= 1'b1;
        if (!force_band && (move_down || move_up)) begin
          if ((move_down && band == 5'd0) || (move_up && band == 5'd31))
            centre_fail <= 1'b1;
          else
            band <= move_down ? band - 5'd1 : band + 5'd1;
        end
        vtune_out <= 1'b0;
        move_down <= 1'b0;
        move_up   <= 1'b0;
      end
    end

endmodule
