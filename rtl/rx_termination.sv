`timescale 1ps/1ps

// RX termination codes. Until the slot lock is first held, codes load at once after
// cal_done, except during training. Every later change waits for the predicted idle slot
// while the lock is held and idle words are sent.
module rx_termination (
  input  logic       rx_ck500,
  input  logic       rx_ck2,
  input  logic       rx_rst,
  input  logic       word_edge,
  input  logic       cal_done,
  input  logic       short_mode,
  input  logic [5:0] code_pu,
  input  logic [5:0] code_pd,
  input  logic       code_toggle,
  input  logic       locked,
  input  logic       training,
  input  logic       update_en,
  input  logic       load_slot,
  input  logic [1:0] load_sub,
  output logic       term_en,
  output logic [5:0] term_pu,
  output logic [5:0] term_pd,
  output logic       term_ld
);

  logic       toggle_seen;
  logic       reload;
  logic       take;
  logic       pending;
  logic [5:0] pending_pu;
  logic [5:0] pending_pd;
  logic       locked_once;
  logic       at_once;
  logic       load;
  logic       load_now;
  logic [1:0] load_now_sub;
  logic [5:0] load_pu;
  logic [5:0] load_pd;
  logic [2:0] countdown;

  // The TX can reset the RX alone, and the toggle may then read as it did before the reset.
  // The codes are therefore taken again from the TX registers once cal_done is seen after
  // any reset, and a toggle that changes just after still loads the codes once more.
  assign take    = (reload & cal_done) | (code_toggle != toggle_seen);
  assign at_once = cal_done & ~locked_once & ~training;
  assign load    = pending & (at_once | (locked & update_en & load_slot));

  always_ff @(posedge rx_ck500 or posedge rx_rst)
    if (rx_rst) begin
      term_en      <= 1'b1;
      toggle_seen  <= 1'b0;
      reload       <= 1'b1;
      pending      <= 1'b0;
      pending_pu   <= 6'd32;
      pending_pd   <= 6'd32;
      locked_once  <= 1'b0;
      load_now     <= 1'b0;
      load_now_sub <= '0;
      load_pu      <= 6'd32;
      load_pd      <= 6'd32;
    end else begin
      term_en     <= ~short_mode;
      toggle_seen <= code_toggle;
      reload      <= reload & ~cal_done;
      locked_once <= locked_once | locked;

      load_now <= load;
      if (load) begin
        load_pu      <= pending_pu;
        load_pd      <= pending_pd;
        load_now_sub <= at_once ? 2'd0 : load_sub;
      end

      if (take) begin
        pending    <= 1'b1;
        pending_pu <= code_pu;
        pending_pd <= code_pd;
      end else if (load) begin
        pending <= 1'b0;
      end
    end

  // Codes change at the first ck2 edge of the load word and term_ld rises one to four
  // edges later, so the codes are settled a whole ck2 cycle before the registers load.
  always_ff @(posedge rx_ck2 or posedge rx_rst)
    if (rx_rst) begin
      term_pu   <= 6'd32;
      term_pd   <= 6'd32;
      term_ld   <= 1'b0;
      countdown <= '0;
    end else begin
      term_ld <= 1'b0;
      if (word_edge && load_now) begin
        term_pu   <= load_pu;
        term_pd   <= load_pd;
        countdown <= 3'(load_now_sub) + 3'd1;
      end else if (countdown != 3'd0) begin
        countdown <= countdown - 3'd1;
        if (countdown == 3'd1) term_ld <= 1'b1;
      end
    end

endmodule
