`timescale 1ns / 1ps

module count_capture
  import ctrl_pkg::*;
#(
  parameter int LAG = 0
) (
  input  logic                  ref_clk,
  input  logic                  rst_n,
  input  logic [COUNT_BITS-1:0] gray,
  input  logic                  request,
  output logic [COUNT_BITS-1:0] held
);

  logic [COUNT_BITS-1:0] sample;
  logic [LAG+1:0]        request_seen;

  // sample is the first synchroniser stage of the fb count. Gray code keeps a
  // sample taken on an fb edge within one count of the truth
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      sample       <= '0;
      request_seen <= '0;
      held         <= '0;
    end else begin
      sample       <= gray;
      request_seen <= {request_seen[LAG:0], request};
      if (request_seen[LAG] && !request_seen[LAG+1])
        held <= sample;
    end

endmodule
