`timescale 1ps/1ps
// Multi-bit value carried across clock domains by a closed-loop toggle handshake.
// The source takes a snapshot, flips its request, and holds the snapshot until the
// acknowledge returns from the destination, which copies the snapshot when it sees the
// request change. A new snapshot is taken on every round trip, so the destination
// follows the source within about six cycles of the slower clock, and dst_new marks each
// copy. Either side can be reset alone, and the loop starts again by itself.
module cdc_bus #(
  parameter int WIDTH = 8,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  logic             src_clk,
  input  logic             src_rst,
  input  logic [WIDTH-1:0] src_data,
  input  logic             dst_clk,
  input  logic             dst_rst,
  output logic [WIDTH-1:0] dst_data,
  output logic             dst_new
);
  logic [WIDTH-1:0] held;
  logic request;
  logic request_sync;
  logic request_seen;
  logic acknowledge_sync;

  // source: new snapshot once the last one was acknowledged
  sync2 ack_sync (.clk(src_clk), .rst(src_rst), .d(request_seen), .q(acknowledge_sync));

  always_ff @(posedge src_clk or posedge src_rst) begin
    if (src_rst) begin
      held <= RESET_VALUE;
      request <= 1'b0;
    end else if (acknowledge_sync == request) begin
      held <= src_data;
      request <= ~request;
    end
  end

  // destination
  sync2 req_sync (.clk(dst_clk), .rst(dst_rst), .d(request), .q(request_sync));

  always_ff @(posedge dst_clk or posedge dst_rst) begin
    if (dst_rst) begin
      request_seen <= 1'b0;
      dst_data <= RESET_VALUE;
      dst_new <= 1'b0;
    end else begin
      dst_new <= request_sync != request_seen;
      if (request_sync != request_seen) begin
        request_seen <= request_sync;
        dst_data <= held;
      end
    end
  end
endmodule
