`timescale 1ns / 1ps

module iq_trim
  import ctrl_pkg::*;
#(
  parameter int IDLE_CLK       = 1,
  parameter int VOTES_NEAR     = 3,
  parameter int VOTES_FAR      = 1,
  parameter int NEAR_BITS      = 2,
  parameter int SLOW_PAUSE_CLK = 56
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       search_enable,
  input  logic       slow_enable,
  input  logic       iq_out,
  output logic [5:0] trim_iq,
  output logic [3:0] trim_duty_i,
  output logic [3:0] trim_duty_q,
  output logic [6:0] trim_offset,
  output logic       swap,
  output logic [1:0] sel,
  output logic       done,
  output logic       trim_end,
  output logic       stuck
);

  typedef enum logic [2:0] {
    IDLE,
    SEARCH,
    FINISHED,
    SLOW,
    PAUSE
  } mode_t;

  typedef enum logic [1:0] {
    END_NONE,
    END_LOW,
    END_HIGH
  } end_t;

  localparam logic [3:0] IDLE_TIME  = 4'(IDLE_CLK);
  localparam logic [2:0] NEAR_VOTES = 3'(VOTES_NEAR);
  localparam logic [2:0] FAR_VOTES  = 3'(VOTES_FAR);
  localparam logic [2:0] NEAR_TOP   = 3'(NEAR_BITS);
  localparam logic [6:0] PAUSE_LAST = 7'(SLOW_PAUSE_CLK - 1);

  mode_t      mode;
  logic [1:0] pass;
  logic       half;
  logic [2:0] bit_index;
  logic [5:0] found;
  logic [5:0] trial;
  logic       checking_zero;
  logic [5:0] first_result;
  end_t       first_end;
  logic       seen_high;
  logic       seen_low;
  logic [3:0] timer;
  logic [2:0] ones;
  logic       slow_first;
  logic [6:0] pause;

  // pass 0 and 3 trim the I/Q spacing, 1 and 2 the duty of I and Q
  logic       duty_pass;
  logic [5:0] code_max;
  logic [2:0] votes;
  logic       voting;
  logic       last_vote;
  logic [2:0] ones_total;
  logic       majority;
  logic       keep;
  logic [5:0] found_next;
  logic       high_now;
  logic       low_now;

  assign duty_pass  = pass == 2'd1 || pass == 2'd2;
  assign code_max   = duty_pass ? 6'd15 : 6'd63;
  assign votes      = (mode == SLOW || checking_zero || bit_index < NEAR_TOP) ? NEAR_VOTES : FAR_VOTES;
  assign voting     = timer >= IDLE_TIME;
  assign last_vote  = voting && timer == IDLE_TIME + 4'(votes) - 4'd1;

  // sign-corrected decision, iq_out xor swap
  assign ones_total = ones + 3'(iq_out ^ swap);
  assign majority   = {ones_total, 1'b0} > {1'b0, votes};

  // a higher I/Q code lowers the error, a higher duty code raises the duty
  assign keep       = majority ^ duty_pass;
  assign found_next = keep ? trial : found;
  assign high_now   = seen_high || iq_out;
  assign low_now    = seen_low || !iq_out;

  task automatic write_code(input logic [1:0] target, input logic [5:0] value);
    case (target)
      2'd1:    trim_duty_i <= value[3:0];
      2'd2:    trim_duty_q <= value[3:0];
      default: trim_iq     <= value;
    endcase
    if (target == pass) trial <= value;
  endtask

  task automatic begin_half(input logic [1:0] target, input logic which_half);
    logic [5:0] first_trial;
    first_trial = (target == 2'd1 || target == 2'd2) ? 6'd8 : 6'd32;
    half          <= which_half;
    swap          <= which_half;
    sel           <= (target == 2'd1) ? 2'b01 : (target == 2'd2) ? 2'b10 : 2'b00;
    bit_index     <= (target == 2'd1 || target == 2'd2) ? 3'd3 : 3'd5;
    found         <= '0;
    checking_zero <= 1'b0;
    trial         <= first_trial;
    case (target)
      2'd1:    trim_duty_i <= first_trial[3:0];
      2'd2:    trim_duty_q <= first_trial[3:0];
      default: trim_iq     <= first_trial;
    endcase
    timer <= '0;
    ones  <= '0;
  endtask

  task automatic finish_half(input logic [5:0] result, input end_t result_end);
    logic [5:0] final_code;
    if (!half) begin
      first_result <= result;
      first_end    <= result_end;
      begin_half(pass, 1'b1);
    end else if (!(high_now && low_now)) begin
      // iq_out never moved in either swap state
      stuck       <= 1'b1;
      trim_iq     <= IQ_CENTRE;
      trim_duty_i <= DUTY_CENTRE;
      trim_duty_q <= DUTY_CENTRE;
      trim_offset <= OFFSET_CENTRE;
      swap        <= 1'b0;
      sel         <= 2'b00;
      mode        <= FINISHED;
    end else begin
      if (first_end == END_LOW || (first_end == END_NONE && result_end == END_LOW))
        final_code = '0;
      else if (first_end == END_HIGH || result_end == END_HIGH)
        final_code = code_max;
      else
        final_code = 6'((7'(first_result) + 7'(result) + 7'd1) >> 1);
      if (first_end != END_NONE || result_end != END_NONE) trim_end <= 1'b1;
      write_code(pass, final_code);

      seen_high <= 1'b0;
      seen_low  <= 1'b0;
      if (pass == 2'd3) begin
        swap <= 1'b0;
        sel  <= 2'b00;
        mode <= FINISHED;
      end else begin
        pass <= pass + 2'd1;
        begin_half(pass + 2'd1, 1'b0);
      end
    end
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode          <= IDLE;
      pass          <= '0;
      half          <= 1'b0;
      bit_index     <= '0;
      found         <= '0;
      trial         <= '0;
      checking_zero <= 1'b0;
      first_result  <= '0;
      first_end     <= END_NONE;
      seen_high     <= 1'b0;
      seen_low      <= 1'b0;
      timer         <= '0;
      ones          <= '0;
      slow_first    <= 1'b0;
      pause         <= '0;
      trim_iq       <= IQ_CENTRE;
      trim_duty_i   <= DUTY_CENTRE;
      trim_duty_q   <= DUTY_CENTRE;
      trim_offset   <= OFFSET_CENTRE;
      swap          <= 1'b0;
      sel           <= 2'b00;
      done          <= 1'b0;
      trim_end      <= 1'b0;
      stuck         <= 1'b0;
    end else if (clear) begin
      mode        <= IDLE;
      trim_iq     <= IQ_CENTRE;
      trim_duty_i <= DUTY_CENTRE;
      trim_duty_q <= DUTY_CENTRE;
      trim_offset <= OFFSET_CENTRE;
      swap        <= 1'b0;
      sel         <= 2'b00;
      done        <= 1'b0;
      trim_end    <= 1'b0;
      stuck       <= 1'b0;
    end else begin
      if (timer != 4'hf) timer <= timer + 4'd1;
      if (voting) ones <= ones_total;

      case (mode)
        IDLE: begin
          done <= 1'b0;
          if (search_enable) begin
            pass      <= 2'd0;
            seen_high <= 1'b0;
            seen_low  <= 1'b0;
            begin_half(2'd0, 1'b0);
            mode      <= SEARCH;
          end else if (slow_enable) begin
            sel        <= 2'b00;
            swap       <= 1'b0;
            slow_first <= 1'b0;
            timer      <= '0;
            ones       <= '0;
            mode       <= SLOW;
          end
        end

        SEARCH: begin
          if (!search_enable) begin
            mode <= IDLE;
          end else if (voting) begin
            seen_high <= high_now;
            seen_low  <= low_now;

            if (last_vote) begin
              timer <= '0;
              ones  <= '0;
              if (checking_zero) begin
                finish_half(6'd0, end_t'(keep ? END_NONE : END_LOW));
              end else if (bit_index == 3'd0) begin
                if (found_next == code_max) begin
                  finish_half(code_max, END_HIGH);
                end else if (found_next == 6'd0) begin
                  checking_zero <= 1'b1;
                  write_code(pass, 6'd0);
                end else begin
                  finish_half(found_next, END_NONE);
                end
              end else begin
                found     <= found_next;
                bit_index <= bit_index - 3'd1;
                write_code(pass, found_next | (6'd1 << (bit_index - 3'd1)));
              end
            end
          end
        end

        FINISHED: begin
          done <= search_enable;
          if (!search_enable) mode <= IDLE;
        end

        // slow loop: one decision in each swap state, then a step
        SLOW: begin
          if (!slow_enable) begin
            mode <= IDLE;
          end else if (last_vote) begin
            timer <= '0;
            ones  <= '0;
            if (!swap) begin
              slow_first <= majority;
              swap       <= 1'b1;
            end else begin
              if (slow_first == majority) begin
                if (majority) begin
                  if (trim_iq == 6'd63) trim_end <= 1'b1;
                  else                  trim_iq  <= trim_iq + 6'd1;
                end else begin
                  if (trim_iq == 6'd0) trim_end <= 1'b1;
                  else                 trim_iq  <= trim_iq - 6'd1;
                end
              end else if (slow_first) begin
                if (trim_offset == 7'd0) trim_end    <= 1'b1;
                else                     trim_offset <= trim_offset - 7'd1;
              end else begin
                if (trim_offset == 7'd127) trim_end    <= 1'b1;
                else                       trim_offset <= trim_offset + 7'd1;
              end
              swap  <= 1'b0;
              pause <= '0;
              mode  <= PAUSE;
            end
          end
        end

        PAUSE: begin
          if (!slow_enable) begin
            mode <= IDLE;
          end else if (pause == PAUSE_LAST) begin
            timer <= '0;
            ones  <= '0;
            mode  <= SLOW;
          end else begin
            pause <= pause + 7'd1;
          end
        end

        default: mode <= IDLE;
      endcase
    end

endmodule
