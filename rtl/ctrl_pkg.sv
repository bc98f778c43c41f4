`timescale 1ns / 1ps

package ctrl_pkg;

  localparam int COUNT_BITS = 10;

  // sequencer state, as read from STATE
  typedef enum logic [3:0] {
    ST_RESET     = 4'd0,
    ST_BIAS      = 4'd1,
    ST_PRESET    = 4'd2,
    ST_SEARCH    = 4'd3,
    ST_CLOSE     = 4'd4,
    ST_LOCK_WAIT = 4'd5,
    ST_CENTRE    = 4'd6,
    ST_TRIM      = 4'd7,
    ST_LOCKED    = 4'd8,
    ST_RELOCK    = 4'd9,
    ST_STANDBY   = 4'd10,
    ST_WAKE      = 4'd11,
    ST_HALT      = 4'd12
  } state_t;

  // register addresses
  localparam logic [3:0] ADDR_CONTROL     = 4'h0;
  localparam logic [3:0] ADDR_STATUS      = 4'h1;
  localparam logic [3:0] ADDR_STATE       = 4'h2;
  localparam logic [3:0] ADDR_BAND        = 4'h3;
  localparam logic [3:0] ADDR_TRIM_IQ     = 4'h4;
  localparam logic [3:0] ADDR_TRIM_DUTY_I = 4'h5;
  localparam logic [3:0] ADDR_TRIM_DUTY_Q = 4'h6;
  localparam logic [3:0] ADDR_TRIM_OFFSET = 4'h7;
  localparam logic [3:0] ADDR_GAIN        = 4'h8;

  // code centres
  localparam logic [4:0] BAND_START  = 5'd16;
  localparam logic [5:0] IQ_CENTRE   = 6'd32;
  localparam logic [3:0] DUTY_CENTRE = 4'd8;
  localparam logic [6:0] OFFSET_CENTRE = 7'd64;

  function automatic logic [COUNT_BITS-1:0] gray_to_binary(input logic [COUNT_BITS-1:0] gray);
    logic [COUNT_BITS-1:0] binary;
    binary[COUNT_BITS-1] = gray[COUNT_BITS-1];
    for (int i = COUNT_BITS - 2; i >= 0; i--)
      binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

endpackage
