`timescale 1ps/1ps

// Self-synchronising PRBS7 checker of one lane, 44 bits behind the stream.
// Every bit is predicted as b[n-6] xor b[n-7] of the received bits, and any zero run longer
// than 6 counts as errors. A run of 32 to 44 zeros is an idle slot: it is masked whole with
// the 7 bits after it at any slot before lock, and only inside the predicted window after.
module rx_prbs_checker (
  input  logic [127:0] history,
  input  logic [31:0]  window,
  input  logic         locked,
  input  logic         enable,
  output logic [31:0]  errors,
  output logic [31:0]  slot_start,
  output logic         misplaced,
  output logic         long_run
);

  // Bit h of history is stream bit 32*k - 128 + h in word cycle k. The checked bits are
  // 52 to 83, which leaves the 44 bits after each one needed to tell a slot from a longer
  // run, and the 44 + 7 bits before the first one.
  localparam int FIRST = 52;

  logic [127:0] zero;
  logic [127:0] zeros2, zeros4, zeros8, zeros16, zeros32;
  logic [127:0] from7, from32, from45;
  logic [127:0] in7, in32, in45;
  logic [127:0] slot, after_slot, predicted_wrong, mask;

  // windows of zeros, bit j set when bits j and up are all zero
  assign zero    = ~history;
  assign zeros2  = zero    & (zero    >> 1);
  assign zeros4  = zeros2  & (zeros2  >> 2);
  assign zeros8  = zeros4  & (zeros4  >> 4);
  assign zeros16 = zeros8  & (zeros8  >> 8);
  assign zeros32 = zeros16 & (zeros16 >> 16);
  assign from7   = zeros4  & (zeros4  >> 3);
  assign from32  = zeros32;
  assign from45  = zeros32 & (zeros16 >> 29);

  // bits inside a run of at least 7, 32 and 45 zeros
  assign in7  = cover7(from7);
  assign in32 = cover32(from32);
  assign in45 = cover45(from45);

  // slot runs and the 7 bits after each
  assign slot       = in32 & ~in45;
  assign after_slot = ~slot & ((slot << 1) | (slot << 2) | (slot << 3) | (slot << 4) |
                               (slot << 5) | (slot << 6) | (slot << 7));

  assign predicted_wrong = history ^ (history << 6) ^ (history << 7);

  always_comb begin
    mask = '0;
    mask[FIRST +: 32] = locked ? window : '1;
    mask = mask & (slot | after_slot);
  end

  assign errors     = enable ? (~mask[FIRST +: 32] & (predicted_wrong[FIRST +: 32] | in7[FIRST +: 32]))
                             : '0;
  assign slot_start = slot[FIRST +: 32] & ~slot[FIRST - 1 +: 32];
  assign misplaced  = locked & |(slot[FIRST +: 32] & ~window);
  assign long_run   = |in45[FIRST +: 32];

  // bit n set when a window start lies in n-6 .. n
  function automatic logic [127:0] cover7(input logic [127:0] start);
    logic [127:0] two, four;
    two  = start | (start << 1);
    four = two | (two << 2);
    return four | (two << 4) | (start << 6);
  endfunction

  // n-31 .. n
  function automatic logic [127:0] cover32(input logic [127:0] start);
    logic [127:0] span;
    span = start | (start << 1);
    span = span  | (span  << 2);
    span = span  | (span  << 4);
    span = span  | (span  << 8);
    return span | (span << 16);
  endfunction

  // n-44 .. n
  function automatic logic [127:0] cover45(input logic [127:0] start);
    logic [127:0] two, four, eight, sixteen, thirtytwo;
    two       = start | (start << 1);
    four      = two | (two << 2);
    eight     = four | (four << 4);
    sixteen   = eight | (eight << 8);
    thirtytwo = sixteen | (sixteen << 16);
    return thirtytwo | (eight << 32) | (four << 40) | (start << 44);
  endfunction

endmodule
