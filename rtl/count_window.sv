`timescale 1ns / 1ps

module count_window
  import ctrl_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  run,
  input  logic [7:0]            length,
  input  logic                  rising,
  input  logic [COUNT_BITS-1:0] held_rise,
  input  logic [COUNT_BITS-1:0] held_fall,
  output logic                  fb_rstb,
  output logic                  clear_n,
  output logic                  capture_request,
  output logic                  armed,
  output logic                  done,
  output logic [COUNT_BITS-1:0] count
);

  typedef enum logic [1:0] {
    IDLE,
    ARM,
    RUN
  } phase_t;

  phase_t                phase;
  logic [7:0]            timer;
  logic [COUNT_BITS-1:0] previous;
  logic [COUNT_BITS-1:0] captured;

  assign captured = gray_to_binary(rising ? held_rise : held_fall);
  assign armed    = phase == ARM;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase           <= IDLE;
      timer           <= '0;
      previous        <= '0;
      fb_rstb         <= 1'b0;
      clear_n         <= 1'b0;
      capture_request <= 1'b0;
      done            <= 1'b0;
      count           <= '0;
    end else begin
      capture_request <= 1'b0;
      done            <= 1'b0;

      if (!run) begin
        phase    <= IDLE;
        timer    <= '0;
        previous <= '0;
        fb_rstb  <= 1'b0;
        clear_n  <= 1'b0;
      end else begin
        case (phase)
          IDLE: begin
            phase   <= ARM;
            clear_n <= 1'b1;
          end

          // release on this edge, which follows a rising edge of ref_clk
          ARM: begin
            phase   <= RUN;
            fb_rstb <= 1'b1;
            timer   <= 8'd1;
          end

          default: begin
            if (timer == length) begin
              capture_request <= 1'b1;
              timer           <= 8'd1;
            end else begin
              timer <= timer + 8'd1;
            end

            // the held counts were loaded at least 2.5 reference periods before this edge
            if (capture_request) begin
              done     <= 1'b1;
              count    <= captured - previous;
              previous <= captured;
            end
          end
        endcase
      end
    end

endmodule
