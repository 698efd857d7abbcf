`timescale 1ps/1ps

// Error count of the 16 checkers, saturating, and a flag for the trainer
module rx_error_counter (
  input  logic         rx_ck500,
  input  logic         rx_rst,
  input  logic [511:0] errors,
  input  logic         clear,
  output logic [31:0]  count,
  output logic         any_error,
  output logic [9:0]   total
);

  logic [511:0]    errors_held;
  logic [15:0][5:0] lane_count;

  // adder trees, so that no sum is a chain of 32 or 16 adders
  function automatic logic [5:0] ones(input logic [31:0] bits);
    logic [15:0][1:0] two;
    logic [7:0][2:0]  four;
    logic [3:0][3:0]  eight;
    logic [1:0][4:0]  sixteen;
    for (int i = 0; i < 16; i++) two[i]     = 2'(bits[2*i]) + 2'(bits[2*i + 1]);
    for (int i = 0; i < 8; i++)  four[i]    = 3'(two[2*i]) + 3'(two[2*i + 1]);
    for (int i = 0; i < 4; i++)  eight[i]   = 4'(four[2*i]) + 4'(four[2*i + 1]);
    for (int i = 0; i < 2; i++)  sixteen[i] = 5'(eight[2*i]) + 5'(eight[2*i + 1]);
    return 6'(sixteen[0]) + 6'(sixteen[1]);
  endfunction

  function automatic logic [9:0] lane_sum(input logic [15:0][5:0] counts);
    logic [7:0][6:0] two;
    logic [3:0][7:0] four;
    logic [1:0][8:0] eight;
    for (int i = 0; i < 8; i++) two[i]   = 7'(counts[2*i]) + 7'(counts[2*i + 1]);
    for (int i = 0; i < 4; i++) four[i]  = 8'(two[2*i]) + 8'(two[2*i + 1]);
    for (int i = 0; i < 2; i++) eight[i] = 9'(four[2*i]) + 9'(four[2*i + 1]);
    return 10'(eight[0]) + 10'(eight[1]);
  endfunction

  // three stages: errors, lane counts, total
  always_ff @(posedge rx_ck500 or posedge rx_rst)
    if (rx_rst) begin
      errors_held <= '0;
      lane_count  <= '0;
      total       <= '0;
      any_error   <= 1'b0;
      count       <= '0;
    end else begin
      errors_held <= errors;
      any_error   <= |errors_held;
      for (int lane = 0; lane < 16; lane++)
        lane_count[lane] <= ones(errors_held[32*lane +: 32]);
      total <= lane_sum(lane_count);

      if (clear)
        count <= '0;
      else if (count > 32'hFFFF_FFFF - 32'(total))
        count <= 32'hFFFF_FFFF;
      else
        count <= count + 32'(total);
    end

endmodule
