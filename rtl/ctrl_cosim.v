`timescale 1ns / 1ps

// d_cosim lists vector nodes most significant bit first, and Verilator reorders
// separate ports, so the inputs travel in one vector. The outputs need two,
// because ngspice's Verilator shim builds its bit masks as (1 << i) in an int
// and loses every bit above 31; the test checks the order that Verilator gives them
module ctrl_cosim (
  input  wire [20:0] din,
  output wire [16:0] dout,
  output wire [28:0] dcode
);

  wire [7:0] reg_rdata;
  wire       en;
  wire       vco_en;
  wire       pfd_en;
  wire       preset;
  wire       fb_rstb;
  wire [4:0] band;
  wire [1:0] gain;
  wire [5:0] trim_iq;
  wire [3:0] trim_duty_i;
  wire [3:0] trim_duty_q;
  wire [6:0] trim_offset;
  wire       swap;
  wire [1:0] sel;
  wire       locked;
  wire       fail;

  ctrl u_ctrl (
    .clk         (din[20]),
    .rst_n       (din[19]),
    .ref_clk     (din[18]),
    .fb          (din[17]),
    .hi          (din[16]),
    .lo          (din[15]),
    .iq_out      (din[14]),
    .standby     (din[13]),
    .reg_write   (din[12]),
    .reg_addr    (din[11:8]),
    .reg_wdata   (din[7:0]),
    .reg_rdata   (reg_rdata),
    .en          (en),
    .vco_en      (vco_en),
    .pfd_en      (pfd_en),
    .preset      (preset),
    .fb_rstb     (fb_rstb),
    .band        (band),
    .gain        (gain),
    .trim_iq     (trim_iq),
    .trim_duty_i (trim_duty_i),
    .trim_duty_q (trim_duty_q),
    .trim_offset (trim_offset),
    .swap        (swap),
    .sel         (sel),
    .locked      (locked),
    .fail        (fail)
  );

  assign dout  = {en, vco_en, pfd_en, preset, fb_rstb, band, gain, swap, sel, locked, fail};
  assign dcode = {trim_iq, trim_duty_i, trim_duty_q, trim_offset, reg_rdata};

endmodule
