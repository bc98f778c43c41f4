`timescale 1ns / 1ps

module reset_tb;

  logic       clk;
  logic       rst_n;
  logic       ref_clk;
  logic       fb;
  logic       hi;
  logic       lo;
  logic       iq_out;
  logic       standby;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_write;
  logic [7:0] reg_rdata;
  logic       en;
  logic       vco_en;
  logic       pfd_en;
  logic       preset;
  logic       fb_rstb;
  logic [4:0] band;
  logic [1:0] gain;
  logic [5:0] trim_iq;
  logic [3:0] trim_duty_i;
  logic [3:0] trim_duty_q;
  logic [6:0] trim_offset;
  logic       swap;
  logic [1:0] sel;
  logic       locked;
  logic       fail;

  logic [45:0] outputs;
  logic [45:0] unknown_seen;
  string       inputs_value;
  string       clocks_mode;
  logic        level;
  int          unknown;

  ctrl dut (.*);

  assign outputs = {reg_rdata, en, vco_en, pfd_en, preset, fb_rstb, band, gain, trim_iq,
                    trim_duty_i, trim_duty_q, trim_offset, swap, sel, locked, fail};

  // clocks while reset is held: ref 240 MHz, clk a quarter of it 0.2 ns late, fb free
  task automatic run_clocks();
    fork
      forever begin
        ref_clk = 1'b1; #2.083;
        ref_clk = 1'b0; #2.084;
      end
      forever begin
        #0.2 clk = 1'b1; #8.333;
        clk = 1'b0; #8.134;
      end
      forever begin
        #1.1 fb = 1'b1; #2.0;
        fb = 1'b0; #1.067;
      end
    join_none
  endtask

  initial begin
    if (!$value$plusargs("inputs=%s", inputs_value) || !$value$plusargs("clocks=%s", clocks_mode)) begin
      $display("reset_tb error: +inputs and +clocks are required");
      $finish(0);
    end
    if (inputs_value == "x")      level = 1'bx;
    else if (inputs_value == "0") level = 1'b0;
    else if (inputs_value == "1") level = 1'b1;
    else begin
      $display("reset_tb error: inputs=%s", inputs_value);
      $finish(0);
    end

    {clk, ref_clk, fb, hi, lo, iq_out, standby, reg_write} = {8{level}};
    reg_addr  = {4{level}};
    reg_wdata = {8{level}};
    rst_n     = 1'b1;

    #5 rst_n = 1'b0;
    if (clocks_mode == "toggle") run_clocks();
    else if (clocks_mode != "hold") begin
      $display("reset_tb error: clocks=%s", clocks_mode);
      $finish(0);
    end

    // a bit counts once if it is ever X or Z while reset is held
    unknown_seen = '0;
    repeat (40) begin
      #5;
      for (int i = 0; i < 46; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_seen[i] = 1'b1;
    end

    unknown = 0;
    for (int i = 0; i < 46; i++) unknown += unknown_seen[i];
    $display("reset_tb inputs=%s clocks=%s unknown=%0d", inputs_value, clocks_mode, unknown);
    $display("reset_tb done");
    $finish(0);
  end

endmodule
