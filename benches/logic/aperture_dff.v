`timescale 1ns / 1fs

// Flip-flop of the synthesised ctrl. Data that changes within SETUP before or HOLD after the
// clock edge is taken as its old or new value at random, and so is a reset released within
// SETUP of an edge, so that a crossing without a synchroniser shows up as wrong counts.
module aperture_dff #(
  parameter NEGEDGE = 0,
  parameter RESET = 0,
  parameter RESET_LOW = 1,
  parameter VALUE = 0
) (
  input  C,
  input  D,
  input  R,
  output reg Q
);

  localparam real SETUP = 0.030;
  localparam real HOLD = 0.030;
  localparam real CLOCK_TO_Q = 0.150;

  real t_data = -1.0e9;
  real t_edge = -1.0e9;
  real t_release = -1.0e9;
  reg data_now = 1'bx;
  reg data_old = 1'bx;
  reg sample = 1'bx;
  reg held = 1'b0;

  function coin;
    input dummy;
    begin
      coin = $random(logic_top.aperture_seed) & 1;
      logic_top.aperture_hits = logic_top.aperture_hits + 1;
    end
  endfunction

  always @(D) begin
    if ($realtime != t_data) data_old = data_now;
    data_now = D;
    t_data = $realtime;
    if ($realtime - t_edge <= HOLD && !held)
      if (coin(0)) begin
        sample = D;
        Q <= #(t_edge + CLOCK_TO_Q - $realtime) sample;
      end
  end

  task clocked;
    if (!held) begin
      if ($realtime - t_release < SETUP && coin(0)) begin
        t_edge = -1.0e9;
      end else begin
        if ($realtime - t_data < SETUP) sample = coin(0) ? D : data_old;
        else sample = D;
        t_edge = $realtime;
        if (sample !== Q) Q <= #(CLOCK_TO_Q) sample;
      end
    end
  endtask

  generate
    if (NEGEDGE) begin : falling
      always @(negedge C) clocked;
    end else begin : rising
      always @(posedge C) clocked;
    end

    if (RESET) begin : with_reset
      always @(R)
        if (R === (RESET_LOW ? 1'b0 : 1'b1)) begin
          held = 1'b1;
          Q = VALUE;
          // overrides an update still pending from an edge just before the reset
          Q <= #(CLOCK_TO_Q) VALUE;
          t_edge = -1.0e9;
        end else begin
          held = 1'b0;
          t_release = $realtime;
        end
    end
  endgenerate

endmodule
