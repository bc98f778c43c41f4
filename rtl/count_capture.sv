`timescale 1ns / 1ps

module count_capture
  import ctrl_pkg::*;
(
  input  logic                  ref_clk,
  input  logic                  rst_rise_n,
  input  logic                  rst_fall_n,
  input  logic [COUNT_BITS-1:0] gray,
  input  logic                  request,
  output logic [COUNT_BITS-1:0] held_rise,
  output logic [COUNT_BITS-1:0] held_fall
);

  logic [COUNT_BITS-1:0] sample_rise;
  logic [COUNT_BITS-1:0] sample_fall;
  logic                  request_rise;
  logic [1:0]            request_fall;

  // each sample is the first synchroniser stage of the fb count. Gray code keeps a
  // sample taken on an fb edge within one count of the truth, and the held copy is
  // loaded one reference period later

  // rising edge: the request arrives after the edge it refers to, so the sample
  // of that edge is loaded on the next one
  always_ff @(posedge ref_clk or negedge rst_rise_n)
    if (!rst_rise_n) begin
      sample_rise  <= '0;
      request_rise <= 1'b0;
      held_rise    <= '0;
    end else begin
      sample_rise  <= gray;
      request_rise <= request;
      if (request && !request_rise)
        held_rise <= sample_rise;
    end

  // falling edge, half a reference period from the fb edges in lock
  always_ff @(negedge ref_clk or negedge rst_fall_n)
    if (!rst_fall_n) begin
      sample_fall  <= '0;
      request_fall <= '0;
      held_fall    <= '0;
    end else begin
      sample_fall  <= gray;
      request_fall <= {request_fall[0], request};
      if (request_fall[0] && !request_fall[1])
        held_fall <= sample_fall;
    end

endmodule
