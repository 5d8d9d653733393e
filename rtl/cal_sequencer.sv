// Runs one calibration turn: echo strength, echo shape, strength again, then slicer offsets.
module cal_sequencer
  import lane_pkg::*;
(
  input  logic        clk,
  input  logic        reset,
  input  logic        start,
  input  logic        partner,        // this turn belongs to the other end: park mid throughout
  input  logic        end_turn,
  input  logic        relearn,        // the elastic buffer restarted
  input  logic [4:0]  trim_held,
  input  logic [2:0]  shp_held,
  input  logic [3:0]  drv_z,          // sets the replica's scale with trim, for shp[2]
  // measurements
  output logic        measure,
  output logic        measure_shape,
  input  logic        measure_busy,
  input  logic        measure_timeout,
  input  logic [9:0]  sum_e,
  input  logic [9:0]  sum_o,
  input  logic [79:0] sums,
  input  logic        e_leads,
  output logic        learn,
  input  logic        learn_busy,
  input  logic        learn_ok,
  // drive
  output logic        in_turn,
  output logic        driving,
  output logic [1:0]  pattern,
  output logic        rep_en,
  output logic        trim_write,
  output logic [4:0]  trim,
  output logic        shp_write,
  output logic [2:0]  shp,
  output logic        os_write,
  output logic [4:0]  os_e,
  output logic [4:0]  os_o,
  // status
  output logic        busy,
  output logic        done,
  output logic        echo_timeout,
  output logic        offset_timeout,
  output logic [15:0] last_strength,  // c1 - c0 at the last trim code, 1/16 code
  output logic [15:0] last_shape,     // total variation at the branch index kept, 1/16 code
  output logic [15:0] last_residual   // residual swing at a branch end, 1/16 code
);

  localparam logic [9:0] FULL = 10'd512;
  localparam logic [5:0] TRIM_STEPS = 6'd32;     // iteration limit of a strength run
  // Echo budget at a branch end, 24 dB: the residual's swing may reach (trim + 23) / 4.5 times
  // the change of c1 - c0 over one trim code. That change is the echo times the replica's
  // share step, which falls from 1.2 % to 0.47 % a code across the trim in the block runs at
  // every corner, so the logic needs no figure for the echo's size.
  localparam int BUDGET_OFFSET = 23;

  typedef enum logic [3:0] {
    OFF, PARTNER, ONES, ZEROS, STRENGTH, LEARN, SHAPE, SHAPE_STEP, PEAK, ECHO_FLAG, OFFSET,
    FINISHED
  } state_t;
  typedef enum logic [1:0] {FIRST_STRENGTH, SECOND_STRENGTH, OFFSETS} stage_t;

  state_t state;
  stage_t stage;
  logic entered, relearn_due, shape_at_end;
  logic [9:0] ones_e, ones_o, zeros_e, zeros_o;
  logic [5:0] steps;
  logic signed [10:0] difference, prior_difference;
  logic [4:0] prior_trim;
  logic [13:0] strength_steps;        // |change of c1 - c0| over each trim code crossed, summed
  logic [2:0] crossings;

  // STRENGTH
  // A run ends only on a sign change between neighbouring codes, so that every run gives the
  // echo budget the change of c1 - c0 over one code. A reading of exactly zero is no change: it
  // counts as positive, and as negative at code 31, so the run takes one code more and keeps
  // the zero's code by the smaller magnitude.
  logic both_low, both_high, negative, prior_negative, crossed, at_end, keep_prior;
  logic [4:0] kept_trim;
  logic [10:0] magnitude, prior_magnitude;

  assign difference = $signed({1'b0, ones_e}) - $signed({1'b0, zeros_e});
  assign both_low = (ones_e == 0) && (zeros_e == 0);
  assign both_high = (ones_e == FULL) && (zeros_e == FULL);
  assign negative = difference[10] || (difference == 0 && trim == 5'd31);
  assign crossed = (steps != 0) && (negative != prior_negative);
  assign at_end = negative ? (trim == 5'd0) : (trim == 5'd31);
  assign magnitude = difference[10] ? -difference : difference;
  assign prior_magnitude = prior_difference[10] ? -prior_difference : prior_difference;
  assign keep_prior = crossed && prior_magnitude < magnitude;
  assign kept_trim = keep_prior ? prior_trim : trim;

  logic signed [11:0] step_change;
  logic [11:0] step_size;
  assign step_change = 12'(difference) - 12'(prior_difference);
  assign step_size = step_change[11] ? 12'(-step_change) : 12'(step_change);

  function automatic logic signed [12:0] class_sum(input logic [79:0] all, input int c);
    return $signed({3'b000, all[10 * c +: 10]});
  endfunction

  // RESIDUAL AROUND THE CROSSING
  // rising less falling threshold at each slicer's positions around the crossing and after it
  logic signed [10:0] swing [4];
  logic [9:0] residual_now, residual;
  logic over_budget;

  // classes 0, 1, 4, 5 are falling; two codes up is the same position after rising edges
  assign swing[0] = 11'(class_sum(sums, 2) - class_sum(sums, 0));
  assign swing[1] = 11'(class_sum(sums, 3) - class_sum(sums, 1));
  assign swing[2] = 11'(class_sum(sums, 6) - class_sum(sums, 4));
  assign swing[3] = 11'(class_sum(sums, 7) - class_sum(sums, 5));

  always_comb begin
    residual_now = '0;
    for (int k = 0; k < 4; k++)
      if (10'(swing[k] < 0 ? -swing[k] : swing[k]) > residual_now)
        residual_now = 10'(swing[k] < 0 ? -swing[k] : swing[k]);
  end
  logic [20:0] residual_scaled, budget_scaled;
  assign residual_scaled = 21'(residual) * 21'(crossings) * 21'd9;
  assign budget_scaled = 21'({strength_steps, 1'b0}) * 21'(trim + 6'(BUDGET_OFFSET));
  assign over_budget = crossings == 0 || residual_scaled > budget_scaled;

  // SHAPE
  // The four swings in time order, the position before the crossing first, with zero on either
  // side for the static levels that strength has matched. Their total variation is the residual's
  // worst-case span over data at this phase, so the index with the least is kept.
  logic signed [10:0] in_order [4];
  logic [12:0] variation_now, variation, best_variation;
  logic [1:0] best_branch, kept_branch;
  logic [1:0] probe;

  function automatic logic [12:0] distance(input logic signed [10:0] a, input logic signed [10:0] b);
    return (a > b) ? 13'(12'(a) - 12'(b)) : 13'(12'(b) - 12'(a));
  endfunction

  always_comb begin
    if (e_leads) begin
      in_order[0] = swing[3];
      in_order[1] = swing[1];
      in_order[2] = swing[2];
      in_order[3] = swing[0];
    end else begin
      in_order[0] = swing[1];
      in_order[1] = swing[3];
      in_order[2] = swing[0];
      in_order[3] = swing[2];
    end
    variation_now = distance(in_order[0], 11'sd0) + distance(in_order[1], in_order[0])
                  + distance(in_order[2], in_order[1]) + distance(in_order[3], in_order[2])
                  + distance(11'sd0, in_order[3]);
  end

  // The residual and the variation are registered to keep their arithmetic off the state's
  // path at the slow corner. Both are exact when read, because the sweep's last count comes at
  // least one edge before its busy falls and the sums then stand still until the next start.
  always_ff @(posedge clk or posedge reset)
    if (reset) {residual, variation} <= '0;
    else {residual, variation} <= {residual_now, variation_now};
  assign kept_branch = (variation < best_variation) ? shp[1:0] : best_branch;

  // OFFSETS
  logic [10:0] middle_e, middle_o;
  logic offset_saturated;
  assign middle_e = (11'(ones_e) + 11'(zeros_e)) >> 5;
  assign middle_o = (11'(ones_o) + 11'(zeros_o)) >> 5;
  assign offset_saturated = ones_e == 0 || ones_e == FULL || zeros_e == 0 || zeros_e == FULL
                         || ones_o == 0 || ones_o == FULL || zeros_o == 0 || zeros_o == FULL;

  // DRIVE
  assign in_turn = state != OFF;
  assign driving = !(state == OFF || state == PARTNER || state == FINISHED);
  assign busy = driving;
  assign rep_en = !(state == LEARN);
  always_comb
    case (state)
      ONES: pattern = SEND_ONES;
      LEARN, SHAPE, SHAPE_STEP, PEAK: pattern = SEND_CAL;
      default: pattern = SEND_ZEROS;
    endcase

  // SEQUENCE
  // request for one sweep
  task automatic request_measure(input logic shape);
    entered <= 1'b1;
    measure <= 1'b1;
    measure_shape <= shape;
  endtask

  // node level from the trim a strength run ends on
  task automatic set_node_level(input logic [4:0] held);
    shp[2] <= large_node(held, drv_z);
    shp_write <= 1'b1;
  endtask

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      state <= OFF;
      stage <= FIRST_STRENGTH;
      entered <= 1'b0;
      relearn_due <= 1'b0;
      measure <= 1'b0;
      measure_shape <= 1'b0;
      learn <= 1'b0;
      {ones_e, ones_o, zeros_e, zeros_o} <= '0;
      steps <= '0;
      prior_difference <= '0;
      prior_negative <= 1'b0;
      prior_trim <= '0;
      probe <= '0;
      best_variation <= '1;
      best_branch <= '0;
      strength_steps <= '0;
      crossings <= '0;
      shape_at_end <= 1'b0;
      trim <= 5'd16;
      shp <= 3'd2;
      os_e <= 5'd16;
      os_o <= 5'd16;
      trim_write <= 1'b0;
      shp_write <= 1'b0;
      os_write <= 1'b0;
      done <= 1'b0;
      echo_timeout <= 1'b0;
      offset_timeout <= 1'b0;
      last_strength <= '0;
      last_shape <= '0;
      last_residual <= '0;
    end else begin
      measure <= 1'b0;
      learn <= 1'b0;
      trim_write <= 1'b0;
      shp_write <= 1'b0;
      os_write <= 1'b0;
      if (relearn) relearn_due <= 1'b1;

      if (end_turn) begin
        state <= OFF;
      end else if (start) begin
        done <= 1'b0;
        echo_timeout <= 1'b0;
        offset_timeout <= 1'b0;
        relearn_due <= 1'b0;
        entered <= 1'b0;
        steps <= '0;
        strength_steps <= '0;
        crossings <= '0;
        shape_at_end <= 1'b0;
        trim <= trim_held;
        shp <= shp_held;
        stage <= FIRST_STRENGTH;
        if (partner) state <= PARTNER;
        else state <= ONES;
      end else begin
        case (state)
          OFF, PARTNER, FINISHED: ;

          ONES, ZEROS: begin
            if (!entered) begin
              request_measure(1'b0);
            end else if (!measure && !measure_busy) begin
              entered <= 1'b0;
              if (measure_timeout && stage != OFFSETS) begin
                state <= ECHO_FLAG;
              end else if (measure_timeout) begin
                offset_timeout <= 1'b1;
                done <= 1'b1;
                state <= FINISHED;
              end else if (state == ONES) begin
                {ones_e, ones_o} <= {sum_e, sum_o};
                state <= ZEROS;
              end else begin
                {zeros_e, zeros_o} <= {sum_e, sum_o};
                if (stage == OFFSETS) state <= OFFSET;
                else state <= STRENGTH;
              end
            end
          end

          // Every end of a strength run sets the node level, a flagged end too, so that shp[2]
          // always suits the trim held.
          STRENGTH: begin
            last_strength <= 16'(difference);
            if (both_low || both_high) begin
              set_node_level(trim);
              state <= ECHO_FLAG;
            end else if (crossed) begin
              if (keep_prior) begin
                trim <= prior_trim;
                trim_write <= 1'b1;
              end
              set_node_level(kept_trim);
              // both runs' steps are kept, since one step reads within about 20 %
              strength_steps <= strength_steps + 14'(step_size);
              crossings <= crossings + 3'd1;
              steps <= '0;
              if (stage == FIRST_STRENGTH) begin
                relearn_due <= 1'b0;
                state <= LEARN;
              end else if (shape_at_end) begin
                state <= PEAK;
              end else begin
                stage <= OFFSETS;
                state <= ONES;
              end
            end else if (at_end || steps == TRIM_STEPS) begin
              set_node_level(trim);
              state <= ECHO_FLAG;
            end else begin
              prior_difference <= difference;
              prior_negative <= negative;
              prior_trim <= trim;
              trim <= negative ? trim - 5'd1 : trim + 5'd1;
              trim_write <= 1'b1;
              steps <= steps + 6'd1;
              state <= ONES;
            end
          end

          LEARN: begin
            if (!entered) begin
              entered <= 1'b1;
              learn <= 1'b1;
            end else if (!learn && !learn_busy) begin
              entered <= 1'b0;
              relearn_due <= 1'b0;
              probe <= '0;
              best_variation <= '1;
              shp[1:0] <= 2'd0;
              shp_write <= 1'b1;
              if (learn_ok) state <= SHAPE;
              else state <= ECHO_FLAG;
            end
          end

          SHAPE: begin
            if (!entered) begin
              request_measure(1'b1);
            end else if (!measure && !measure_busy) begin
              entered <= 1'b0;
              if (measure_timeout) begin
                state <= ECHO_FLAG;
              end else if (relearn_due) begin
                state <= LEARN;
              end else begin
                state <= SHAPE_STEP;
              end
            end
          end

          // every branch index once, from 0 up; the node level stays as the strength run set it
          SHAPE_STEP: begin
            if (variation < best_variation) begin
              best_variation <= variation;
              best_branch <= shp[1:0];
            end
            if (probe == 2'd3) begin
              last_shape <= 16'((variation < best_variation) ? variation : best_variation);
              shp[1:0] <= kept_branch;
              shp_write <= 1'b1;
              shape_at_end <= kept_branch == 2'd0 || kept_branch == 2'd3;
              steps <= '0;
              stage <= SECOND_STRENGTH;
              state <= ONES;
            end else begin
              probe <= probe + 2'd1;
              shp[1:0] <= shp[1:0] + 2'd1;
              shp_write <= 1'b1;
              state <= SHAPE;
            end
          end

          // A branch end leaves the echo's shape to the replica's range, so the residual itself is
          // judged once strength has run again. Both strength runs have then ended on a crossing,
          // so the budget has their two steps; the crossings == 0 term in over_budget only guards.
          PEAK: begin
            if (!entered) begin
              request_measure(1'b1);
            end else if (!measure && !measure_busy) begin
              entered <= 1'b0;
              last_residual <= 16'(residual);
              if (measure_timeout || over_budget) begin
                state <= ECHO_FLAG;
              end else if (relearn_due) begin
                state <= LEARN;
              end else begin
                steps <= '0;
                stage <= OFFSETS;
                state <= ONES;
              end
            end
          end

          // The flag stays up for the host while the slicers are still trimmed at the
          // codes held, because an echo flag says nothing about their offsets.
          ECHO_FLAG: begin
            echo_timeout <= 1'b1;
            steps <= '0;
            stage <= OFFSETS;
            state <= ONES;
          end

          // a saturated threshold leaves the held codes in place
          OFFSET: begin
            if (offset_saturated) begin
              offset_timeout <= 1'b1;
            end else begin
              os_e <= (middle_e > 11'd31) ? 5'd31 : middle_e[4:0];
              os_o <= (middle_o > 11'd31) ? 5'd31 : middle_o[4:0];
              os_write <= 1'b1;
            end
            done <= 1'b1;
            state <= FINISHED;
          end

          default: state <= OFF;
        endcase
      end
    end

endmodule
