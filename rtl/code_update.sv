`timescale 1ps/1ps
// Driver code update. The driver takes the sequencer's codes at once when the reset search
// loads them. After that, every UPDATE_WORDS words one idle word is sent, and a driver code
// moves one LSB in it only if the replica code stayed strictly above (or strictly below) it
// through the whole interval before, so that the driver never dithers around a carry.
module code_update
  import sastune_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst,
  input  logic                 update_en,
  input  logic                 load,
  input  logic [CODE_BITS-1:0] load_pu,
  input  logic [CODE_BITS-1:0] load_pd,
  input  logic                 cal_done,
  input  logic                 cal_fail,
  input  logic [CODE_BITS-1:0] rep_pu_code,
  input  logic [CODE_BITS-1:0] rep_pd_code,
  output logic [CODE_BITS-1:0] drv_pu,
  output logic [CODE_BITS-1:0] drv_pd,
  output logic                 code_load,
  output logic                 code_toggle,
  output logic                 traffic,
  output logic                 idle_word
);
  localparam int COUNT_BITS = $clog2(UPDATE_WORDS);

  logic [COUNT_BITS-1:0] word_count;
  logic pu_above, pu_below, pd_above, pd_below;
  logic last_word;
  logic step;

  assign last_word = word_count == COUNT_BITS'(UPDATE_WORDS - 1);
  assign idle_word = traffic && update_en && last_word;
  assign step = idle_word && cal_done && !cal_fail
                && (pu_above || pu_below || pd_above || pd_below);

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      word_count <= '0;
      {pu_above, pu_below, pd_above, pd_below} <= '1;
      drv_pu <= CODE_RESET;
      drv_pd <= CODE_RESET;
      code_load <= 1'b0;
      code_toggle <= 1'b0;
      traffic <= 1'b0;
    end else begin
      code_load <= 1'b0;

      // Traffic starts on the word after the load, so that the first code load lands in a
      // word of zeros, as every later one lands in an idle word.
      if (load) traffic <= 1'b1;

      if (!traffic) word_count <= '0;
      else word_count <= word_count + 1'b1;

      if (load || last_word) begin
        {pu_above, pu_below, pd_above, pd_below} <= '1;
      end else begin
        pu_above <= pu_above && rep_pu_code > drv_pu;
        pu_below <= pu_below && rep_pu_code < drv_pu;
        pd_above <= pd_above && rep_pd_code > drv_pd;
        pd_below <= pd_below && rep_pd_code < drv_pd;
      end

      if (load) begin
        drv_pu <= load_pu;
        drv_pd <= load_pd;
        code_load <= 1'b1;
        code_toggle <= !code_toggle;
      end else if (step) begin
        if (pu_above) drv_pu <= drv_pu + 1'b1;
        else if (pu_below) drv_pu <= drv_pu - 1'b1;
        if (pd_above) drv_pd <= drv_pd + 1'b1;
        else if (pd_below) drv_pd <= drv_pd - 1'b1;
        code_load <= 1'b1;
        code_toggle <= !code_toggle;
      end
    end
  end
endmodule
