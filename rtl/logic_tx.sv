`timescale 1ps/1ps
// TX half: replica calibration and tracking, driver code update with the idle word, the
// PRBS7 word source and the 32:8 stage
module logic_tx
  import sastune_pkg::*;
(
  input  logic                        ck500,
  input  logic                        ck2,
  input  logic                        rst500,
  input  logic                        rst2,
  input  logic                        cal_en,
  input  logic                        track_en,
  input  logic                        update_en,
  input  logic                        prbs_en,
  input  logic [LANES*WORD_BITS-1:0]  payload,
  input  logic                        cmp_hi,
  input  logic                        cmp_lo,
  output logic [LANES*BYTE_BITS-1:0]  tx_d,
  output logic [CODE_BITS-1:0]        pu_code,
  output logic [CODE_BITS-1:0]        pd_code,
  output logic                        code_ld,
  output logic                        rep_dir,
  output logic [CODE_BITS-1:0]        rep_pu,
  output logic [CODE_BITS-1:0]        rep_pd,
  output logic [CODE_BITS-1:0]        drv_pu,
  output logic [CODE_BITS-1:0]        drv_pd,
  output logic                        code_toggle,
  output logic                        cal_done,
  output logic                        cal_fail,
  output logic [31:0]                 cal_cycles
);
  logic [CODE_BITS-1:0] rep_pu_code, rep_pd_code;
  logic [CODE_BITS-1:0] load_pu, load_pd;
  logic load;
  logic code_load;
  logic traffic;
  logic idle_word;
  logic tick;
  logic [LANES*WORD_BITS-1:0] word;

  cal_sequencer sequencer (
    .clk(ck500),
    .rst(rst500),
    .cal_en(cal_en),
    .track_en(track_en),
    .cmp_hi(cmp_hi),
    .cmp_lo(cmp_lo),
    .rep_dir(rep_dir),
    .rep_pu(rep_pu),
    .rep_pd(rep_pd),
    .rep_pu_code(rep_pu_code),
    .rep_pd_code(rep_pd_code),
    .searching(),
    .load(load),
    .load_pu(load_pu),
    .load_pd(load_pd),
    .cal_done(cal_done),
    .cal_fail(cal_fail),
    .cal_cycles(cal_cycles)
  );

  code_update update (
    .clk(ck500),
    .rst(rst500),
    .update_en(update_en),
    .load(load),
    .load_pu(load_pu),
    .load_pd(load_pd),
    .cal_done(cal_done),
    .cal_fail(cal_fail),
    .rep_pu_code(rep_pu_code),
    .rep_pd_code(rep_pd_code),
    .drv_pu(drv_pu),
    .drv_pd(drv_pd),
    .code_load(code_load),
    .code_toggle(code_toggle),
    .traffic(traffic),
    .idle_word(idle_word)
  );

  tx_words words (
    .clk(ck500),
    .rst(rst500),
    .traffic(traffic),
    .idle_word(idle_word),
    .prbs_en(prbs_en),
    .payload(payload),
    .word(word)
  );

  // word clock phase for the 2 GHz side
  always_ff @(posedge ck500 or posedge rst500) begin
    if (rst500) tick <= 1'b0;
    else tick <= !tick;
  end

  tx_serializer serializer (
    .ck2(ck2),
    .rst(rst2),
    .tick(tick),
    .word(word),
    .code_load(code_load),
    .drv_pu(drv_pu),
    .drv_pd(drv_pd),
    .tx_d(tx_d),
    .pu_code(pu_code),
    .pd_code(pd_code),
    .code_ld(code_ld)
  );
endmodule
