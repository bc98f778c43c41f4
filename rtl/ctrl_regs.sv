`timescale 1ns / 1ps

module ctrl_regs
  import ctrl_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata,

  output logic       start,
  output logic       force_band,
  output logic       force_trim,
  output logic       skip_iq_trim,
  output logic       slow_loop,
  output logic       recalibrate,
  output logic [4:0] band_forced,
  output logic [5:0] trim_iq_forced,
  output logic [3:0] trim_duty_i_forced,
  output logic [3:0] trim_duty_q_forced,
  output logic [6:0] trim_offset_forced,
  output logic [1:0] gain,

  input  logic [7:0] status,
  input  state_t     state,
  input  logic [4:0] band,
  input  logic [5:0] trim_iq,
  input  logic [3:0] trim_duty_i,
  input  logic [3:0] trim_duty_q,
  input  logic [6:0] trim_offset
);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start              <= 1'b1;
      force_band         <= 1'b0;
      force_trim         <= 1'b0;
      skip_iq_trim       <= 1'b0;
      slow_loop          <= 1'b1;
      recalibrate        <= 1'b0;
      band_forced        <= BAND_START;
      trim_iq_forced     <= IQ_CENTRE;
      trim_duty_i_forced <= DUTY_CENTRE;
      trim_duty_q_forced <= DUTY_CENTRE;
      trim_offset_forced <= OFFSET_CENTRE;
      gain               <= 2'b01;
    end else begin
      recalibrate <= 1'b0;
      if (reg_write)
        case (reg_addr)
          ADDR_CONTROL: begin
            start        <= reg_wdata[0];
            force_band   <= reg_wdata[1];
            force_trim   <= reg_wdata[2];
            skip_iq_trim <= reg_wdata[3];
            slow_loop    <= reg_wdata[4];
            recalibrate  <= reg_wdata[5];
          end
          ADDR_BAND:        band_forced        <= reg_wdata[4:0];
          ADDR_TRIM_IQ:     trim_iq_forced     <= reg_wdata[5:0];
          ADDR_TRIM_DUTY_I: trim_duty_i_forced <= reg_wdata[3:0];
          ADDR_TRIM_DUTY_Q: trim_duty_q_forced <= reg_wdata[3:0];
          ADDR_TRIM_OFFSET: trim_offset_forced <= reg_wdata[6:0];
          ADDR_GAIN:        gain               <= reg_wdata[1:0];
          default: ;
        endcase
    end

  // read-back of the codes in use
  always_comb
    case (reg_addr)
      ADDR_CONTROL:     reg_rdata = {3'b000, slow_loop, skip_iq_trim, force_trim, force_band, start};
      ADDR_STATUS:      reg_rdata = status;
      ADDR_STATE:       reg_rdata = {4'b0000, state};
      ADDR_BAND:        reg_rdata = {3'b000, band};
      ADDR_TRIM_IQ:     reg_rdata = {2'b00, trim_iq};
      ADDR_TRIM_DUTY_I: reg_rdata = {4'b0000, trim_duty_i};
      ADDR_TRIM_DUTY_Q: reg_rdata = {4'b0000, trim_duty_q};
      ADDR_TRIM_OFFSET: reg_rdata = {1'b0, trim_offset};
      ADDR_GAIN:        reg_rdata = {6'b000000, gain};
      default:          reg_rdata = 8'h00;
    endcase

endmodule
