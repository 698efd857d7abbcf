`timescale 1ps/1ps
// Reset test for Icarus: counts the output bits of sastune_logic that are x or z a few word
// clocks after both resets are released, and every register read at that point
module reset_tb;
  import sastune_pkg::*;

  localparam int RESET_CLOCKS = 4;
  localparam int SETTLE_CLOCKS = 8;

  logic tx_ck500 = 1'b0, tx_ck2 = 1'b0, rx_ck500 = 1'b0, rx_ck2 = 1'b0;
  logic tx_rst = 1'b1, rx_rst = 1'b1;
  logic reg_we = 1'b0;
  logic [2:0] reg_addr = '0;
  logic [31:0] reg_wdata = '0;
  logic [31:0] reg_rdata;
  logic [LANES*WORD_BITS-1:0] tx_payload = '0;
  logic [LANES*BYTE_BITS-1:0] tx_d;
  logic [CODE_BITS-1:0] pu_code, pd_code, rep_pu, rep_pd, term_pu, term_pd;
  logic code_ld, rep_dir, term_en, term_ld;
  logic cmp_hi = 1'b0, cmp_lo = 1'b1;
  logic [LANES*BYTE_BITS-1:0] rx_q = '0;
  logic mon_q = 1'b0;
  logic [LANES*WORD_BITS-1:0] rx_payload;
  logic [DELAY_LINES-1:0] dly, mon_dly;
  logic cal_done, cal_fail, train_done, train_fail, slot_lock, lock_lost;

  sastune_logic dut (.*);

  // Every ck500 edge falls on a ck2 rising edge, set in the same time step. The RX clocks run
  // 180 ps behind the TX ones.
  int half_cycles = 0;
  initial forever begin
    #250;
    half_cycles++;
    tx_ck2 = half_cycles[0];
    tx_ck500 = half_cycles % 8 >= 1 && half_cycles % 8 <= 4;
  end
  always @(tx_ck2) rx_ck2 <= #180 tx_ck2;
  always @(tx_ck500) rx_ck500 <= #180 tx_ck500;

  function automatic int unknown_bits(input logic [1023:0] value, input int width);
    int count = 0;
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  initial begin
    int unknowns;

    repeat (RESET_CLOCKS) @(posedge tx_ck500);
    #300;
    tx_rst = 1'b0;
    rx_rst = 1'b0;
    repeat (SETTLE_CLOCKS) @(posedge tx_ck500);
    #300;

    unknowns = unknown_bits(1024'(tx_d), $bits(tx_d)) + unknown_bits(1024'(pu_code), $bits(pu_code))
      + unknown_bits(1024'(pd_code), $bits(pd_code)) + unknown_bits(1024'(code_ld), 1)
      + unknown_bits(1024'(rep_pu), $bits(rep_pu)) + unknown_bits(1024'(rep_pd), $bits(rep_pd))
      + unknown_bits(1024'(rep_dir), 1) + unknown_bits(1024'(rx_payload), $bits(rx_payload))
      + unknown_bits(1024'(term_en), 1) + unknown_bits(1024'(term_pu), $bits(term_pu))
      + unknown_bits(1024'(term_pd), $bits(term_pd)) + unknown_bits(1024'(term_ld), 1)
      + unknown_bits(1024'(dly), $bits(dly)) + unknown_bits(1024'(mon_dly), $bits(mon_dly))
      + unknown_bits(1024'({cal_done, cal_fail, train_done, train_fail, slot_lock, lock_lost}), 6);

    // reg_rdata follows reg_addr without a clock
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #1;
      unknowns += unknown_bits(1024'(reg_rdata), $bits(reg_rdata));
    end

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end
endmodule
