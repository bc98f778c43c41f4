`timescale 1ns / 1ps

module lock_detect
  import ctrl_pkg::*;
#(
  parameter int WINDOW  = 64,
  parameter int WINDOWS = 4
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  active,
  input  logic                  restart,
  input  logic                  done,
  input  logic [COUNT_BITS-1:0] count,
  output logic                  locked
);

  localparam int RUN_BITS = $clog2(WINDOWS + 1);
  localparam logic [RUN_BITS-1:0]   RUN_FULL = RUN_BITS'(WINDOWS);
  localparam logic [COUNT_BITS-1:0] EXACT    = COUNT_BITS'(WINDOW);

  logic [RUN_BITS-1:0] run;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run    <= '0;
      locked <= 1'b0;
    end else if (!active || restart) begin
      run    <= '0;
      locked <= 1'b0;
    end else if (done) begin
      if (count == EXACT) begin
        if (run != RUN_FULL) run <= run + 1'b1;
        if (run >= RUN_FULL - 1'b1) locked <= 1'b1;
      end else begin
        run    <= '0;
        locked <= 1'b0;
      end
    end

endmodule
