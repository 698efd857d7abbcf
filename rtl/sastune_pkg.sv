`timescale 1ps/1ps
// Constants shared by the logic, the lane model and the testbenches
package sastune_pkg;
  localparam int LANES = 16;
  localparam int WORD_BITS = 32;
  localparam int BYTE_BITS = 8;
  localparam int CODE_BITS = 6;
  localparam int DELAY_BITS = 7;
  localparam int DELAY_LINES = 127;

  // ck2 cycles from the edge that launches a byte on tx_d to its first bit at the pad
  localparam int SER_LATENCY = 2;

  // rx_ck2 cycles from a byte's sampling to the edge after which the byte is on rx_q: the
  // demux and output flops of sastune_rx. The lane model counts them from the last rx_ck2
  // edge at or before the byte's first sample with the delay at setting 0, so the rest of
  // the delay range and the eight samples have to fit inside.
  localparam int FRONT_LATENCY = 3;

  // ck2 cycles from the ck500 edge that registers a word to the launch of its first byte
  localparam int WORD_LATENCY = 2;

  localparam logic [CODE_BITS-1:0] CODE_RESET = 6'd32;
  localparam logic [CODE_BITS-1:0] CODE_MIN = 6'd1;
  localparam logic [CODE_BITS-1:0] CODE_MAX = 6'd62;

  // word clocks a replica trial is held: 2 to settle, 2 synchroniser flops, 1 to decide
  localparam int TRIAL_CLOCKS = 5;
  localparam int AGREE_COUNT = 4;
  localparam int WATCHDOG_CLOCKS = 64;
  localparam int UPDATE_WORDS = 1024;
endpackage
