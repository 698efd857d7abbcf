`timescale 1ps/1ps
// Register block on the TX word clock
module reg_block
  import sastune_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst,
  input  logic                  reg_we,
  input  logic [2:0]            reg_addr,
  input  logic [31:0]           reg_wdata,
  output logic [31:0]           reg_rdata,
  output logic                  cal_en,
  output logic                  track_en,
  output logic                  update_en,
  output logic                  train_start,
  output logic                  prbs_en,
  output logic                  short_mode,
  output logic                  err_clear,
  input  logic                  override_clear,
  output logic                  override_en,
  output logic [DELAY_BITS-1:0] override_dly,
  output logic [DELAY_BITS-1:0] override_mon,
  input  logic [5:0]            status,
  input  logic [CODE_BITS-1:0]  drv_pu,
  input  logic [CODE_BITS-1:0]  drv_pd,
  input  logic [CODE_BITS-1:0]  rep_pu,
  input  logic [CODE_BITS-1:0]  rep_pd,
  input  logic [DELAY_BITS-1:0] dly_code,
  input  logic [DELAY_BITS-1:0] mon_code,
  input  logic [31:0]           err_count,
  input  logic [31:0]           cal_cycles,
  input  logic [DELAY_BITS-1:0] eye_first,
  input  logic [DELAY_BITS-1:0] eye_last
);
  localparam logic [2:0] CTRL = 3'h0;
  localparam logic [2:0] STATUS = 3'h1;
  localparam logic [2:0] DRV_CODE = 3'h2;
  localparam logic [2:0] REP_CODE = 3'h3;
  localparam logic [2:0] DLY_CODE = 3'h4;
  localparam logic [2:0] ERR_COUNT = 3'h5;
  localparam logic [2:0] CAL_CYCLES = 3'h6;
  localparam logic [2:0] EYE = 3'h7;

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      {short_mode, prbs_en, update_en, track_en, cal_en} <= 5'b01111;
      train_start <= 1'b0;
      err_clear <= 1'b0;
      override_en <= 1'b0;
      override_dly <= '0;
      override_mon <= '0;
    end else begin
      train_start <= reg_we && reg_addr == CTRL && reg_wdata[3];
      err_clear <= reg_we && reg_addr == ERR_COUNT;
      if (reg_we && reg_addr == CTRL) begin
        {short_mode, prbs_en} <= reg_wdata[5:4];
        {update_en, track_en, cal_en} <= reg_wdata[2:0];
      end
      if (reg_we && reg_addr == DLY_CODE) begin
        override_dly <= reg_wdata[6:0];
        override_mon <= reg_wdata[14:8];
        override_en <= reg_wdata[16];
      end
      // an override that stopped the RX clock would stop it again after the RX reset
      if (override_clear) override_en <= 1'b0;
    end
  end

  always_comb begin
    reg_rdata = '0;
    case (reg_addr)
      CTRL: reg_rdata[5:0] = {short_mode, prbs_en, 1'b0, update_en, track_en, cal_en};
      STATUS: reg_rdata[5:0] = status;
      DRV_CODE: begin
        reg_rdata[5:0] = drv_pu;
        reg_rdata[13:8] = drv_pd;
      end
      REP_CODE: begin
        reg_rdata[5:0] = rep_pu;
        reg_rdata[13:8] = rep_pd;
      end
      DLY_CODE: begin
        reg_rdata[6:0] = dly_code;
        reg_rdata[14:8] = mon_code;
        reg_rdata[16] = override_en;
      end
      ERR_COUNT: reg_rdata = err_count;
      CAL_CYCLES: reg_rdata = cal_cycles;
      EYE: begin
        reg_rdata[6:0] = eye_first;
        reg_rdata[14:8] = eye_last;
      end
      default: ;
    endcase
  end
endmodule
