`timescale 1ps/1ps
// Register block on the TX word clock
//
//   0x0 CTRL        0 cal_en, 1 track_en, 2 update_en, 3 train_start (pulse), 4 prbs_en, 5 short_mode
//   0x1 STATUS      0 cal_done, 1 cal_fail, 2 train_done, 3 train_fail, 4 slot_lock, 5 lock_lost,
//                   6 rx_reset (sticky, write one to clear), 7 train_busy
//   0x2 DRV_CODE    [5:0] pu_code, [13:8] pd_code
//   0x3 REP_CODE    [5:0] rep_pu, [13:8] rep_pd
//   0x4 DLY_CODE    [6:0] dly_code, [14:8] mon_code, 16 override, [30:24] walk_limit (read only)
//   0x5 ERR_COUNT   errors since the last write, saturating
//   0x6 CAL_CYCLES  word clocks from reset release to cal_done
//   0x7 EYE         [6:0] first, [14:8] last passing setting of the trained eye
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
  output logic                  reset_flag_clear,
  input  logic                  override_clear,
  output logic                  override_en,
  output logic [DELAY_BITS-1:0] override_dly,
  output logic [DELAY_BITS-1:0] override_mon,
  input  logic [7:0]            status,
  input  logic [CODE_BITS-1:0]  drv_pu,
  input  logic [CODE_BITS-1:0]  drv_pd,
  input  logic [CODE_BITS-1:0]  rep_pu,
  input  logic [CODE_BITS-1:0]  rep_pd,
  input  logic [DELAY_BITS-1:0] dly_code,
  input  logic [DELAY_BITS-1:0] mon_code,
  input  logic [DELAY_BITS-1:0] walk_limit,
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
      reset_flag_clear <= 1'b0;
      override_en <= 1'b0;
      override_dly <= '0;
      override_mon <= '0;
    end else begin
      train_start <= reg_we && reg_addr == CTRL && reg_wdata[3];
      err_clear <= reg_we && reg_addr == ERR_COUNT;
      // rx_reset is write-one-to-clear, and the other STATUS fields ignore writes
      reset_flag_clear <= reg_we && reg_addr == STATUS && reg_wdata[6];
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
      STATUS: reg_rdata[7:0] = status;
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
        reg_rdata[30:24] = walk_limit;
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
