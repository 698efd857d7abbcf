`timescale 1ps/1ps

// Slot lock of the receiver, one for all 16 lanes.
// The first idle slot seen on PRBS outside training starts the lock, and from then on the
// slot is predicted every 1024 word clocks by counting, whatever the payload. A zero run
// over 44 bits, or a slot run outside the predicted window, drops the lock and flags it.
// The lock also schedules the termination load for the middle of each idle word at the pad.
module rx_slot_lock #(
  parameter int FRONT_LATENCY = sastune_pkg::FRONT_LATENCY
) (
  input  logic        rx_ck500,
  input  logic        rx_rst,
  input  logic        training,
  input  logic        lost_clear,
  input  logic [31:0] slot_start,
  input  logic        misplaced,
  input  logic        long_run,
  output logic        locked,
  output logic        lock_lost,
  output logic [31:0] window,
  output logic        load_slot,
  output logic [1:0]  load_sub
);

  // Window of the masks around the first run's start S, in bits: a later run starts up to
  // 6 bits before the idle word and ends up to 6 after, and 6 bits of slip are allowed.
  localparam int WINDOW_BEFORE = 12;
  localparam int WINDOW_AFTER  = 56;

  // The checked bit j of word cycle k is stream bit 32*k - 76 + j, delivered on rx_q after
  // rx_ck2 edge floor(bit / 8). The load is aimed at S + 22: the idle word starts 0 to 6
  // bits after S, and the load goes out at the start of the aimed bit's byte, so it lands
  // 9 to 22 bits into the idle word.
  localparam int CHECK_OFFSET = 76;
  localparam int SLOT_MIDDLE  = 22;

  logic [9:0]  phase;
  logic [4:0]  start_bit;
  logic [9:0]  load_phase;
  logic [1:0]  load_phase_sub;
  logic [4:0]  first_start;
  logic        acquire;
  logic        drop;

  always_comb begin
    first_start = '0;
    for (int j = 31; j >= 0; j--)
      if (slot_start[j]) first_start = 5'(j);
  end

  // Mask window of the checked bits in a word of the given phase. The window leaves a
  // register, because it fans out to the masks of all 16 lanes.
  function automatic logic [31:0] window_at(input logic [9:0] at_phase, input logic [4:0] start);
    int base;
    int offset;
    logic [31:0] covered;
    case (at_phase)
      10'd1023: base = -32;
      10'd0:    base = 0;
      10'd1:    base = 32;
      10'd2:    base = 64;
      default:  base = 1000;
    endcase
    for (int j = 0; j < 32; j++) begin
      offset    = base + j - int'(start);
      covered[j] = (offset >= -WINDOW_BEFORE) && (offset <= WINDOW_AFTER);
    end
    return covered;
  endfunction

  // The checkers' flags arrive registered in each lane, one word after the run's word, so
  // the lock starts with the phase of the word after that.
  assign acquire = ~training & ~locked & (|slot_start) & ~long_run;
  assign drop    = locked & (misplaced | long_run);

  logic [9:0] phase_next;
  logic [4:0] start_next;

  assign phase_next = (!training && !drop && acquire) ? 10'd2 : phase + 10'd1;
  assign start_next = (!training && !drop && acquire) ? first_start : start_bit;

  // Load edge e = 4*(k0 + 1024) + middle - FRONT_LATENCY, with the middle's delivery edge
  // taken relative to 4*k0. The termination sets its codes at the first ck2 edge after the
  // ck500 edge of the load word and raises term_ld 1 + load_sub ck2 edges later.
  always_comb begin
    int delivery;
    int edge_offset;
    delivery       = (int'(first_start) + SLOT_MIDDLE - CHECK_OFFSET) >>> 3;
    edge_offset    = delivery - FRONT_LATENCY - 2;
    load_phase     = 10'(edge_offset >>> 2);
    load_phase_sub = 2'(edge_offset);
  end

  logic [9:0] load_at;
  logic [1:0] load_at_sub;

  always_ff @(posedge rx_ck500 or posedge rx_rst)
    if (rx_rst) begin
      locked      <= 1'b0;
      lock_lost   <= 1'b0;
      phase       <= '0;
      start_bit   <= '0;
      load_at     <= '0;
      load_at_sub <= '0;
      load_slot   <= 1'b0;
      load_sub    <= '0;
      window      <= '0;
    end else begin
      phase     <= phase_next;
      start_bit <= start_next;
      window    <= window_at(phase_next, start_next);

      if (training) begin
        locked <= 1'b0;
      end else if (drop) begin
        locked    <= 1'b0;
        lock_lost <= 1'b1;
      end else if (acquire) begin
        locked      <= 1'b1;
        load_at     <= load_phase;
        load_at_sub <= load_phase_sub;
      end

      if (lost_clear) lock_lost <= 1'b0;

      // two words ahead of the load word, since the termination registers it once more
      load_slot <= locked & ~drop & ~training & (phase + 10'd2 == load_at);
      load_sub  <= load_at_sub;
    end

endmodule
