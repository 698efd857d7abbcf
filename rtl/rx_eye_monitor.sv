`timescale 1ps/1ps

// Eye monitor loop, which keeps dly_code in the middle of the eye after training.
// The monitor's decision is compared once a word with the CK sampler's decision of the same
// bit, bit 0 of lane 0, because the die's monitor samples on CK only. The loop measures the right and then the left
// edge again and again, each time starting one code inside the edge found last. The first
// pair of edges after training gives the offset between the monitor's centre and the
// trainer's, and after each later edge dly_code moves one step toward the monitor's centre
// less that offset whenever the two differ by half a step or more.
module rx_eye_monitor (
  input  logic       rx_ck500,
  input  logic       rx_rst,
  input  logic       active,
  input  logic       trained,
  input  logic [6:0] eye_first,
  input  logic [6:0] eye_last,
  input  logic [6:0] dly_code,
  input  logic [6:0] dly_limit,
  input  logic [6:0] mon_code,
  input  logic       mon_disagree,
  input  logic       mon_next_differs,
  input  logic       mon_previous_differs,
  output logic [6:0] mon_target,
  output logic       dly_up,
  output logic       dly_down
);

  // A code is outside the eye on the first disagreement, and inside after 64 comparisons
  // that agree. Only words whose bit 0 differs from its neighbour on the side searched are
  // compared, because a late or early monitor can disagree on no other word. Bit 0 of
  // successive words steps 32 bits through the PRBS7, which visits every one of its 64
  // transitions on a side once in 127 words, so 64 comparisons see the worst pattern as the
  // trainer does.
  localparam int COMPARISONS = 64;

  // Words from a mon_code step to the first decision taken at the new code: thermometer
  // flip-flop, the front end's latency and the compare register, with margin.
  localparam int SETTLE_WORDS = 6;

  typedef enum logic [1:0] {START, MOVE, SETTLE, MEASURE} state_t;

  state_t             state;
  logic               left_side;
  logic               outward;
  logic               first_measure;
  logic [2:0]         settle;
  logic [6:0]         compared;
  logic signed [8:0]  edge_left;
  logic signed [8:0]  edge_right;
  logic signed [8:0]  trained_twice;
  logic signed [10:0] offset_twice;
  logic               offset_known;
  logic signed [8:0]  width;
  logic               left_found;
  logic               right_found;

  logic              compare;
  logic              outside;
  logic              decide;
  logic              outward_now;
  logic signed [8:0] here;
  logic signed [8:0] reference;
  logic signed [8:0] start_code;
  logic              at_end;
  logic              next_is_reference;
  logic              range_end;

  // CK's position on the monitor's codes: dly_code plus the offset, rounded down
  logic signed [10:0] reference_twice;

  assign reference_twice = (11'(dly_code) <<< 1) + (offset_known ? offset_twice : 11'sd0);
  assign reference       = 9'(reference_twice >>> 1);

  assign here        = 9'(mon_code);
  assign compare     = left_side ? mon_previous_differs : mon_next_differs;
  assign outside     = compare & mon_disagree;
  assign decide      = state == MEASURE &&
                       (outside || (compare && compared == 7'(COMPARISONS - 1)));
  assign outward_now = first_measure ? ~outside : outward;
  assign at_end      = left_side ? mon_code == 7'd0 : mon_code == 7'd127;
  assign next_is_reference = left_side ? here + 9'sd1 == reference : here - 9'sd1 == reference;
  assign range_end   = state == START && (left_side ? reference <= 9'sd0 : reference >= 9'sd127);

  // start one code inside the last edge, and never on the reference or across it
  always_comb begin
    if (left_side) begin
      start_code = edge_left + 9'sd1;
      if (start_code > reference - 9'sd1) start_code = reference - 9'sd1;
      if (start_code < 9'sd0) start_code = 9'sd0;
    end else begin
      start_code = edge_right - 9'sd1;
      if (start_code < reference + 9'sd1) start_code = reference + 9'sd1;
      if (start_code > 9'sd127) start_code = 9'sd127;
    end
  end

  // Edge found by this decision, and the centre of the edges in half steps. An edge beyond
  // code 0 or 127 can't be measured, so it is taken as the other edge less the width between
  // the edges last found on both sides, and the loop keeps tracking on one edge; dly_code
  // may then rest at the end of the range. The width is the monitor's own, because the
  // monitor sees one lane and the trainer all of them.
  logic               finish;
  logic               found;
  logic signed [8:0]  edge_now;
  logic signed [8:0]  new_left;
  logic signed [8:0]  new_right;
  logic signed [10:0] twice_centre;
  logic signed [10:0] twice_target;
  logic signed [10:0] twice_data;

  always_comb begin
    finish   = range_end;
    found    = 1'b0;
    edge_now = here;
    if (decide) begin
      if (outward_now) begin
        if (outside) begin
          finish = 1'b1;
          found  = 1'b1;
        end else if (at_end) begin
          finish = 1'b1;
        end
      end else if (!outside || next_is_reference) begin
        finish   = 1'b1;
        found    = 1'b1;
        edge_now = outside ? here : (left_side ? here - 9'sd1 : here + 9'sd1);
      end
    end
    if (finish && !found) begin
      edge_now = left_side ? edge_right - width : edge_left + width;
      if (edge_now < -9'sd64)  edge_now = -9'sd64;
      if (edge_now > 9'sd191)  edge_now = 9'sd191;
    end
    new_left     = left_side ? edge_now : edge_left;
    new_right    = left_side ? edge_right : edge_now;
    twice_centre = 11'(new_left) + 11'(new_right);
    twice_target = twice_centre - offset_twice;
    twice_data   = 11'(dly_code) <<< 1;
  end

  always_ff @(posedge rx_ck500 or posedge rx_rst)
    if (rx_rst) begin
      state         <= START;
      left_side     <= 1'b0;
      outward       <= 1'b0;
      first_measure <= 1'b0;
      settle        <= '0;
      compared      <= '0;
      edge_left     <= '0;
      edge_right    <= '0;
      trained_twice <= '0;
      offset_twice  <= '0;
      offset_known  <= 1'b0;
      width         <= '0;
      left_found    <= 1'b0;
      right_found   <= 1'b0;
      mon_target    <= '0;
      dly_up        <= 1'b0;
      dly_down      <= 1'b0;
    end else begin
      dly_up   <= 1'b0;
      dly_down <= 1'b0;

      if (trained) begin
        edge_left     <= 9'(eye_first) - 9'sd1;
        edge_right    <= 9'(eye_last) + 9'sd1;
        trained_twice <= 9'(eye_first) + 9'(eye_last);
        offset_known  <= 1'b0;
        width         <= 9'(eye_last) - 9'(eye_first) + 9'sd2;
        left_found    <= 1'b0;
        right_found   <= 1'b0;
        left_side     <= 1'b0;
        state         <= START;
      end else if (!active) begin
        state <= START;
      end else begin
        if (finish) begin
          if (left_side) edge_left  <= edge_now;
          else           edge_right <= edge_now;
          if (left_side) left_found  <= found;
          else           right_found <= found;
          if (found && (left_side ? right_found : left_found)) width <= new_right - new_left;
          left_side <= ~left_side;

          // The first right and left edges after training give the offset, and dly_code
          // stays where the trainer put it.
          if (!offset_known) begin
            if (left_side) begin
              offset_twice <= twice_centre - 11'(trained_twice);
              offset_known <= 1'b1;
            end
          end else begin
            if (twice_target > twice_data && dly_code < dly_limit) dly_up   <= 1'b1;
            if (twice_target < twice_data && dly_code != 7'd0)     dly_down <= 1'b1;
          end
        end

        case (state)
          START:
            if (!range_end) begin
              mon_target    <= 7'(start_code);
              first_measure <= 1'b1;
              state         <= MOVE;
            end

          MOVE:
            if (mon_code == mon_target) begin
              settle <= 3'(SETTLE_WORDS);
              state  <= SETTLE;
            end

          SETTLE:
            if (settle == 3'd1) begin
              compared <= '0;
              state    <= MEASURE;
            end else begin
              settle <= settle - 3'd1;
            end

          MEASURE:
            if (compare) begin
              compared <= compared + 7'd1;
              if (decide) begin
                first_measure <= 1'b0;
                outward       <= outward_now;
                if (finish) begin
                  state <= START;
                end else begin
                  // one code further out, or one further in
                  if (outward_now ^ left_side) mon_target <= mon_code + 7'd1;
                  else                         mon_target <= mon_code - 7'd1;
                  state <= MOVE;
                end
              end
            end

          default: state <= START;
        endcase
      end
    end

endmodule
