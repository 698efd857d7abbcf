`timescale 1ps/1ps
// Copy of the logic's package constant that the model reads, for a tree without the logic
package sastune_pkg;
  localparam int SER_LATENCY = 2;
endpackage
