`timescale 1ps/1ps

// Delay code that walks one step a word toward its target, and its thermometer lines.
// Each line has its own flip-flop, so a step switches exactly one load of the delay line.
module rx_delay_code (
  input  logic         rx_ck500,
  input  logic         rx_rst,
  input  logic [6:0]   target,
  output logic [6:0]   code,
  output logic [126:0] lines
);

  always_ff @(posedge rx_ck500 or posedge rx_rst)
    if (rx_rst) begin
      code  <= '0;
      lines <= '0;
    end else begin
      if (target > code)      code <= code + 7'd1;
      else if (target < code) code <= code - 7'd1;

      for (int k = 0; k < 127; k++)
        lines[k] <= code > 7'(k);
    end

endmodule
