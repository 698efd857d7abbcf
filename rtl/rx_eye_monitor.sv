`timescale 1ps/1ps

// Eye monitor loop, which keeps dly_code in the middle of the eye after training.
// The monitor's decision is compared once a word with the CK sampler's decision of the same
// bit, bit 0 of lane 0, because the die's monitor samples on CK only. The loop measures the
// right and then the left edge again and again, and places each edge to a quarter step where
// half the comparisons would disagree, between the last code inside and the first outside.
// The first pair of edges after training fixes where the trainer's centre lies within the
// monitor's eye, as a fraction of its width, and after each later edge dly_code moves one
// step toward that point whenever the two differ by half a step or more. Each decision is
// registered before its edge is placed and applied (state EDGE), and the step's products are
// registered before their compare, because the whole chain does not fit in one word clock.
module rx_eye_monitor (
  input  logic       rx_ck500,
  input  logic       rx_rst,
  input  logic       active,
  input  logic       trained,
  input  logic [6:0] eye_first,
  input  logic [6:0] eye_last,
  input  logic [8:0] train_centre,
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

  // A code is outside the eye when half or more of 64 comparisons disagree. Only words whose
  // bit 0 differs from its neighbour on the side searched are compared, because a late or
  // early monitor can disagree on no other word. Bit 0 of successive words steps 32 bits
  // through the PRBS7, which visits every one of its 64 transitions on a side once in 127
  // words. A code whose first 16 comparisons all agree, or all disagree, is decided there
  // with a count of 0 or 64, so that the search crosses the eye's inside quickly.
  localparam int COMPARISONS = 64;
  localparam int EARLY       = 16;

  // Words from a mon_code step to the first decision taken at the new code: thermometer
  // flip-flop, the front end's latency and the compare register, with margin.
  localparam int SETTLE_WORDS = 6;

  typedef enum logic [2:0] {START, MOVE, SETTLE, MEASURE, EDGE} state_t;

  // Edges and widths are kept in quarter steps, centres (the sum of two edges) in eighths.
  state_t             state;
  logic               left_side;
  logic               outward;
  logic               first_code;
  logic [2:0]         settle;
  logic [6:0]         compared;
  logic [6:0]         disagreed;
  logic [6:0]         previous_count;
  logic signed [10:0] edge_left;
  logic signed [10:0] edge_right;
  logic signed [10:0] width;
  logic signed [10:0] width_at_offset;
  logic signed [12:0] offset;
  logic               offset_known;
  logic               right_seen;
  logic               left_found;
  logic               right_found;
  logic               update;
  logic               step_due;
  logic               held_found;
  logic               held_pair;
  logic signed [8:0]  held_inside_code;
  logic [2:0]         held_quarters;

  logic              compare;
  logic [6:0]        compared_now;
  logic [6:0]        disagreed_now;
  logic              decide;
  logic [6:0]        count;
  logic              outside;
  logic              outward_now;
  logic signed [8:0] here;
  logic signed [8:0] reference;
  logic signed [8:0] start_code;
  logic              at_end;
  logic              next_is_reference;
  logic              range_end;

  assign here          = 9'(mon_code);
  assign compare       = left_side ? mon_previous_differs : mon_next_differs;
  assign compared_now  = compared + 7'd1;
  assign disagreed_now = disagreed + 7'(mon_disagree);

  always_comb begin
    decide = 1'b0;
    count  = disagreed_now;
    if (state == MEASURE && compare) begin
      if (compared_now == 7'(EARLY) && disagreed_now == 7'd0) begin
        decide = 1'b1;
      end else if (compared_now == 7'(EARLY) && disagreed_now == 7'(EARLY)) begin
        decide = 1'b1;
        count  = 7'(COMPARISONS);
      end else if (compared_now == 7'(COMPARISONS)) begin
        decide = 1'b1;
      end
    end
  end

  assign outside     = count >= 7'(COMPARISONS / 2);
  assign outward_now = first_code ? ~outside : outward;
  assign at_end      = left_side ? mon_code == 7'd0 : mon_code == 7'd127;

  // CK's code on the monitor's line, from the offset as it was taken
  logic signed [12:0] reference_eighths;

  assign reference_eighths = (13'(dly_code) <<< 3) + (offset_known ? offset : 13'sd0);
  assign reference         = 9'(reference_eighths >>> 3);
  assign next_is_reference = left_side ? here + 9'sd1 == reference : here - 9'sd1 == reference;
  assign range_end         = state == START &&
                             (left_side ? reference <= 9'sd0 : reference >= 9'sd127);

  // start at the last code inside the last edge, and never on the reference or across it
  always_comb begin
    if (left_side) begin
      start_code = 9'(edge_left >>> 2) + 9'sd1;
      if (start_code > reference - 9'sd1) start_code = reference - 9'sd1;
      if (start_code < 9'sd0) start_code = 9'sd0;
    end else begin
      start_code = 9'((edge_right + 11'sd3) >>> 2) - 9'sd1;
      if (start_code < reference + 9'sd1) start_code = reference + 9'sd1;
      if (start_code > 9'sd127) start_code = 9'sd127;
    end
  end

  // Edge found by this decision. Between the inside code's count and the outside code's, the
  // half-way point is placed to the nearest quarter step. An edge beyond code 0 or 127 can't
  // be measured, so it is taken as the other edge less the width between the edges last found
  // on both sides, and the loop keeps tracking on one edge; dly_code may then rest at the end
  // of the range. The width is the monitor's own, because the monitor sees one lane and the
  // trainer all of them. The decision and its quarter steps are registered here, and the
  // edge is placed and applied from the held values in state EDGE.
  logic               finish;
  logic               found;
  logic               pair;
  logic signed [8:0]  inside_code;
  logic [6:0]         inside_count;
  logic [6:0]         outside_count;
  logic [9:0]         below_half;
  logic [9:0]         spread;
  logic [2:0]         quarters;
  logic signed [10:0] edge_now;
  logic signed [10:0] new_left;
  logic signed [10:0] new_right;

  always_comb begin
    finish        = range_end;
    found         = 1'b0;
    pair          = 1'b0;
    inside_code   = here;
    inside_count  = count;
    outside_count = previous_count;
    if (decide) begin
      if (outward_now) begin
        if (outside) begin
          finish        = 1'b1;
          found         = 1'b1;
          pair          = 1'b1;
          inside_code   = left_side ? here + 9'sd1 : here - 9'sd1;
          inside_count  = previous_count;
          outside_count = count;
        end else if (at_end) begin
          finish = 1'b1;
        end
      end else if (!outside) begin
        finish = 1'b1;
        found  = 1'b1;
        pair   = 1'b1;
      end else if (next_is_reference) begin
        finish = 1'b1;
        found  = 1'b1;
      end
    end

    below_half = 10'(COMPARISONS / 2) - 10'(inside_count);
    spread     = 10'(outside_count) - 10'(inside_count);
    quarters   = 3'((below_half <<< 3) >= spread) + 3'((below_half <<< 3) >= 10'd3 * spread) +
                 3'((below_half <<< 3) >= 10'd5 * spread) + 3'((below_half <<< 3) >= 10'd7 * spread);
  end

  // edge from the held decision
  always_comb begin
    edge_now = 11'(held_inside_code) <<< 2;
    if (held_pair)
      edge_now = left_side ? (11'(held_inside_code) <<< 2) - 11'(held_quarters)
                           : (11'(held_inside_code) <<< 2) + 11'(held_quarters);

    if (!held_found) begin
      edge_now = left_side ? edge_right - width : edge_left + width;
      if (edge_now < -11'sd256) edge_now = -11'sd256;
      if (edge_now > 11'sd764)  edge_now = 11'sd764;
    end
    new_left  = left_side ? edge_now : edge_left;
    new_right = left_side ? edge_right : edge_now;
  end

  // Step of dly_code, three words after each edge. The trainer's centre sits at the monitor's
  // centre less the offset scaled by the width now against the width when the offset was
  // taken. The line's delay step changes with temperature while the skew between the lines
  // and the eye's width stay fixed in time, so an offset held in codes would drift by about
  // half a step over a 0 to 100 C ramp.
  logic signed [12:0] centre_ahead;
  logic signed [25:0] scaled_ahead;
  logic signed [25:0] scaled_offset;
  logic signed [25:0] scaled_half;

  assign centre_ahead  = 13'(edge_left) + 13'(edge_right) - (13'(dly_code) <<< 3);
  assign scaled_half   = 26'(width_at_offset) <<< 2;

  always_ff @(posedge rx_ck500 or posedge rx_rst)
    if (rx_rst) begin
      state            <= START;
      left_side        <= 1'b0;
      outward          <= 1'b0;
      first_code       <= 1'b0;
      settle           <= '0;
      compared         <= '0;
      disagreed        <= '0;
      previous_count   <= '0;
      edge_left        <= '0;
      edge_right       <= '0;
      width            <= '0;
      width_at_offset  <= '0;
      offset           <= '0;
      offset_known     <= 1'b0;
      right_seen       <= 1'b0;
      left_found       <= 1'b0;
      right_found      <= 1'b0;
      update           <= 1'b0;
      step_due         <= 1'b0;
      held_found       <= 1'b0;
      held_pair        <= 1'b0;
      held_inside_code <= '0;
      held_quarters    <= '0;
      scaled_ahead     <= '0;
      scaled_offset    <= '0;
      mon_target       <= '0;
      dly_up           <= 1'b0;
      dly_down         <= 1'b0;
    end else begin
      dly_up   <= 1'b0;
      dly_down <= 1'b0;
      update   <= 1'b0;
      step_due <= 1'b0;

      if (trained) begin
        edge_left    <= (11'(eye_first) <<< 2) - 11'sd2;
        edge_right   <= (11'(eye_last) <<< 2) + 11'sd2;
        width        <= (11'(eye_last) - 11'(eye_first) + 11'sd1) <<< 2;
        offset_known <= 1'b0;
        right_seen   <= 1'b0;
        left_found   <= 1'b0;
        right_found  <= 1'b0;
        left_side    <= 1'b0;
        state        <= START;
      end else if (!active) begin
        state <= START;
      end else begin
        // The products are registered a word before their compare. dly_code moves only on
        // that compare, so it is the same in both words.
        if (update && offset_known && width > 11'sd0 && width_at_offset > 11'sd0) begin
          scaled_ahead  <= 26'(centre_ahead) * 26'(width_at_offset);
          scaled_offset <= 26'(offset) * 26'(width);
          step_due      <= 1'b1;
        end

        if (step_due) begin
          if (scaled_ahead - scaled_offset >= scaled_half && dly_code < dly_limit)
            dly_up <= 1'b1;
          if (scaled_ahead - scaled_offset <= -scaled_half && dly_code != 7'd0)
            dly_down <= 1'b1;
        end

        // decision held for the edge arithmetic
        if (finish) begin
          held_found       <= found;
          held_pair        <= pair;
          held_inside_code <= inside_code;
          held_quarters    <= quarters;
          state            <= EDGE;
        end

        if (state == EDGE) begin
          if (left_side) edge_left  <= edge_now;
          else           edge_right <= edge_now;
          if (left_side) left_found  <= held_found;
          else           right_found <= held_found;
          if (held_found && (left_side ? right_found : left_found) && new_right > new_left)
            width <= new_right - new_left;
          left_side <= ~left_side;

          // The first right edge after training moves the left edge's start with it, so
          // that the first pair comes in before the eye has drifted far.
          if (!left_side && !right_seen && held_found) begin
            edge_left  <= edge_left + (edge_now - edge_right);
            right_seen <= 1'b1;
          end

          // The first pair after training gives the offset, and dly_code stays where the
          // trainer put it.
          if (!offset_known) begin
            if (left_side && new_right > new_left) begin
              offset          <= 13'(new_left) + 13'(new_right) - (13'(train_centre) <<< 1);
              width_at_offset <= new_right - new_left;
              offset_known    <= 1'b1;
            end
          end else begin
            update <= 1'b1;
          end
        end

        case (state)
          START:
            if (!finish) begin
              mon_target <= 7'(start_code);
              first_code <= 1'b1;
              state      <= MOVE;
            end

          MOVE:
            if (mon_code == mon_target) begin
              settle <= 3'(SETTLE_WORDS);
              state  <= SETTLE;
            end

          SETTLE:
            if (settle == 3'd1) begin
              compared  <= '0;
              disagreed <= '0;
              state     <= MEASURE;
            end else begin
              settle <= settle - 3'd1;
            end

          MEASURE:
            if (compare) begin
              compared  <= compared_now;
              disagreed <= disagreed_now;
              if (decide) begin
                first_code     <= 1'b0;
                outward        <= outward_now;
                previous_count <= count;
                if (!finish) begin
                  // one code further out, or one further in
                  if (outward_now ^ left_side) mon_target <= mon_code + 7'd1;
                  else                         mon_target <= mon_code - 7'd1;
                  state <= MOVE;
                end
              end
            end

          EDGE:
            state <= START;

          default: state <= START;
        endcase
      end
    end

endmodule
