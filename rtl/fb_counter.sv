`timescale 1ns / 1ps

module fb_counter
  import ctrl_pkg::*;
(
  input  logic                  fb,
  input  logic                  clear_n,
  output logic [COUNT_BITS-1:0] gray
);

  logic                  armed;
  logic [COUNT_BITS-1:0] count;
  logic [COUNT_BITS-1:0] count_next;

  assign count_next = count + 1'b1;

  // clear_n rises while the TSPC stages are still held, so no fb edge is near it.
  // the first edge after release is the stages' early edge and is not counted
  always_ff @(posedge fb or negedge clear_n)
    if (!clear_n) begin
      armed <= 1'b0;
      count <= '0;
      gray  <= '0;
    end else if (!armed) begin
      armed <= 1'b1;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end

endmodule
