`timescale 1ns / 1ps

module band_search
  import ctrl_pkg::*;
#(
  parameter int WINDOW_UPPER = 448,
  parameter int WINDOW_LOWER = 448,
  parameter int LOWER_BITS   = 2,
  parameter int SETTLE_CLK   = 1
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  active,
  input  logic                  window_done,
  input  logic [COUNT_BITS-1:0] window_count,
  output logic [4:0]            band,
  output logic                  run,
  output logic [7:0]            length,
  output logic                  done,
  output logic                  fail
);

  typedef enum logic [1:0] {
    SETTLE,
    MEASURE,
    FINISHED
  } phase_t;

  localparam logic [COUNT_BITS-1:0] THRESHOLD_UPPER = COUNT_BITS'(WINDOW_UPPER);
  localparam logic [COUNT_BITS-1:0] THRESHOLD_LOWER = COUNT_BITS'(WINDOW_LOWER);
  localparam logic [2:0]            LOWER_TOP       = 3'(LOWER_BITS);

  phase_t                phase;
  logic [2:0]            bit_index;
  logic [4:0]            found;
  logic [4:0]            found_next;
  logic                  checking_zero;
  logic [3:0]            timer;
  logic [COUNT_BITS-1:0] threshold;
  logic                  fast;

  // the band is fast when the window holds its full count: window_count >= W
  assign threshold  = (bit_index < LOWER_TOP || checking_zero) ? THRESHOLD_LOWER : THRESHOLD_UPPER;
  assign length     = 8'(threshold >> 2);
  assign fast       = window_count >= threshold;
  assign found_next = fast ? band : found;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase         <= SETTLE;
      bit_index     <= 3'd4;
      found         <= '0;
      band          <= BAND_START;
      checking_zero <= 1'b0;
      timer         <= '0;
      run           <= 1'b0;
      done          <= 1'b0;
      fail          <= 1'b0;
    end else if (!active) begin
      phase         <= SETTLE;
      bit_index     <= 3'd4;
      found         <= '0;
      band          <= BAND_START;
      checking_zero <= 1'b0;
      timer         <= '0;
      run           <= 1'b0;
      done          <= 1'b0;
      fail          <= 1'b0;
    end else begin
      done <= 1'b0;

      case (phase)
        SETTLE: begin
          if (timer == 4'(SETTLE_CLK - 1)) begin
            timer <= '0;
            run   <= 1'b1;
            phase <= MEASURE;
          end else begin
            timer <= timer + 4'd1;
          end
        end

        MEASURE: begin
          if (window_done) begin
            run <= 1'b0;

            // band 0 is measured only when every trial came out slow
            if (checking_zero) begin
              fail  <= !fast;
              done  <= 1'b1;
              phase <= FINISHED;
            end else if (bit_index == 3'd0) begin
              if (found_next == 5'd31) begin
                band  <= 5'd31;
                fail  <= 1'b1;
                done  <= 1'b1;
                phase <= FINISHED;
              end else if (found_next == 5'd0) begin
                band          <= 5'd0;
                checking_zero <= 1'b1;
                phase         <= SETTLE;
              end else begin
                band  <= found_next;
                done  <= 1'b1;
                phase <= FINISHED;
              end
            end else begin
              found     <= found_next;
              bit_index <= bit_index - 3'd1;
              band      <= found_next | (5'd1 << (bit_index - 3'd1));
              phase     <= SETTLE;
            end
          end
        end

        default: ;
      endcase
    end

endmodule
