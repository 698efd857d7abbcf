`timescale 1ps/1ps

// 8:32 stage of the 16 lanes and capture of the eye monitor's decision.
// Each word is the four bytes that rx_q delivers after four consecutive rx_ck2 edges, the
// first of them at an rx_ck500 edge, so byte 0 is the byte that arrives with mon_q, and the
// monitor decides bit 0 of that byte on CK.
module rx_deserializer (
  input  logic         rx_ck500,
  input  logic         rx_ck2,
  input  logic         rx_rst,
  input  logic [127:0] rx_q,
  input  logic         mon_q,
  output logic [511:0] word,
  output logic         word_edge,
  output logic         mon_disagree,
  output logic         mon_next_differs,
  output logic         mon_previous_differs
);

  logic [383:0] held;
  logic         word_toggle;
  logic         word_toggle_seen;
  logic         mon_held;

  // first ck2 edge after each ck500 edge
  always_ff @(posedge rx_ck500 or posedge rx_rst)
    if (rx_rst) word_toggle <= 1'b0;
    else        word_toggle <= ~word_toggle;

  assign word_edge = word_toggle ^ word_toggle_seen;

  // three bytes a lane at 2 GHz, newest on top
  always_ff @(posedge rx_ck2 or posedge rx_rst)
    if (rx_rst) begin
      word_toggle_seen <= 1'b0;
      mon_held         <= 1'b0;
      held             <= '0;
    end else begin
      word_toggle_seen <= word_toggle;
      if (word_edge) mon_held <= mon_q;
      for (int lane = 0; lane < 16; lane++)
        held[24*lane +: 24] <= {rx_q[8*lane +: 8], held[24*lane + 8 +: 16]};
    end

  // The fourth byte is taken from rx_q directly at the ck500 edge, which is also the ck2
  // edge that follows it, so that a word never waits a further word clock.
  always_ff @(posedge rx_ck500 or posedge rx_rst)
    if (rx_rst) begin
      word                 <= '0;
      mon_disagree         <= 1'b0;
      mon_next_differs     <= 1'b0;
      mon_previous_differs <= 1'b0;
    end else begin
      for (int lane = 0; lane < 16; lane++)
        word[32*lane +: 32] <= {rx_q[8*lane +: 8], held[24*lane +: 24]};
      mon_disagree         <= mon_held ^ held[0];
      mon_next_differs     <= held[0] ^ held[1];
      mon_previous_differs <= held[0] ^ word[31];
    end

endmodule
