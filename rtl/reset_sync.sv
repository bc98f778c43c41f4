`timescale 1ns / 1ps

module reset_sync #(
  parameter bit FALLING = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  output logic rst_sync_n
);

  logic [1:0] stages;

  if (FALLING) begin : g_falling
    always_ff @(negedge clk or negedge rst_n)
      if (!rst_n) stages <= 2'b00;
      else        stages <= {stages[0], 1'b1};
  end else begin : g_rising
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) stages <= 2'b00;
      else        stages <= {stages[0], 1'b1};
  end

  assign rst_sync_n = stages[1];

endmodule
