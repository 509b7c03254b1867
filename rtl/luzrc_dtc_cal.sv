// =============================================================================
// luzrc_dtc_cal.sv     DTC gain trim loop and gain line
// =============================================================================

module luzrc_dtc_cal (
  input  logic               clk,
  input  logic               rst_n,

  input  logic               start,
  input  logic               run,
  input  logic               update,
  input  logic               dec,
  input  logic               abort,
  input  logic               upper_boundary,

  input  logic               finish,
  input  logic               keep_lower,
  input  logic               keep_upper,
  input  logic        [7:0]  base,
  input  logic        [13:0] theta,
  input  logic        [13:0] reading,
  input  logic signed [15:0] drift_slope,

  input  logic               load,
  input  logic        [8:0]  load_gain,
  input  logic        [13:0] load_reading,

  output logic        [8:0]  gain,
  output logic        [8:0]  gain_lower,
  output logic        [8:0]  gain_upper,
  output logic        [13:0] cal_reading,
  output logic               done,
  output logic               fail
);

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------

  localparam logic [8:0]  GAIN_RESET     = 9'd256;
  localparam logic [8:0]  GAIN_LOW       = 9'd1;
  localparam logic [8:0]  GAIN_HIGH      = 9'd510;
  localparam logic [13:0] READING_RESET  = 14'd2025;
  localparam logic [2:0]  SHIFT_START    = 3'd5;
  localparam logic [5:0]  COMPARISONS    = 6'd63;
  localparam logic [4:0]  REVERSALS      = 5'd16;
  localparam logic [4:0]  FIRST_AVERAGED = 5'd9;

  // 128 trim steps of 64 comparisons in odd cycles. A trim 4% inside its
  // range needs about 32 steps, half of them of one code.
  localparam logic [13:0] CYCLE_LIMIT    = 14'd16383;

  // ---------------------------------------------------------------------------
  // Gain loop
  // ---------------------------------------------------------------------------

  // Each step uses the sign of the sum of 64 comparisons, because a single
  // comparison is dominated by the limit cycle of the A loop. A tie leaves
  // the trim, the step size and the reversal count alone.
  //
  // The trim starts with steps of 32 codes and halves the step at each
  // reversal, so that it crosses the 512-code range in a few steps. Only
  // reversals made with one-code steps are counted and averaged. A coarse
  // step that would reach code 0 or 511 stops one code short of it, and a
  // further step toward that end fails the trim.
  logic [8:0]  trim;
  logic [2:0]  shift;
  logic [6:0]  votes;
  logic [5:0]  count;
  logic        last_down;
  logic        stepped;
  logic [4:0]  reversals;
  logic [11:0] reversal_sum;
  logic [13:0] cycles;
  logic        active;
  logic        go_down;
  logic        go_up;
  logic        reversal;
  logic        counted;
  logic        step_end;
  logic        trimmed;
  logic        at_end;
  logic [6:0]  total;
  logic [8:0]  move;
  logic [9:0]  raised;
  logic [8:0]  lowered;
  logic [11:0] sum_next;
  logic [8:0]  mean;

  assign total    = votes + {6'd0, dec};
  assign go_down  = total > 7'd32;
  assign go_up    = total < 7'd32;
  assign reversal = stepped && ((go_down && !last_down) || (go_up && last_down));
  assign counted  = reversal && shift == 3'd0;
  assign move     = (reversal && shift != 3'd0) ? 9'd1 << (shift - 3'd1) : 9'd1 << shift;
  assign raised   = {1'b0, trim} + {1'b0, move};
  assign lowered  = trim > move ? trim - move : GAIN_LOW;
  assign at_end   = (go_down && trim <= GAIN_LOW) || (go_up && trim >= GAIN_HIGH);
  assign sum_next = (counted && reversals + 5'd1 >= FIRST_AVERAGED) ? reversal_sum + {3'd0, trim}
                                                                    : reversal_sum;
  assign mean     = 9'((sum_next + 12'd4) >> 3);
  assign step_end = !start && !load && !abort && active && cycles != CYCLE_LIMIT &&
                    run && update && count == COMPARISONS;
  assign trimmed  = step_end && counted && reversals + 5'd1 == REVERSALS;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim         <= GAIN_RESET;
      shift        <= SHIFT_START;
      votes        <= 7'd0;
      count        <= 6'd0;
      last_down    <= 1'b0;
      stepped      <= 1'b0;
      reversals    <= 5'd0;
      reversal_sum <= 12'd0;
      cycles       <= 14'd0;
      active       <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
    end else begin
      done <= 1'b0;

      // The start wins over a DTC_GAIN write at the same edge, because the
      // sequencer waits in CAL_GAIN for the result of a trim that started.
      if (start) begin
        trim         <= GAIN_RESET;
        shift        <= SHIFT_START;
        votes        <= 7'd0;
        count        <= 6'd0;
        stepped      <= 1'b0;
        reversals    <= 5'd0;
        reversal_sum <= 12'd0;
        cycles       <= 14'd0;
        active       <= 1'b1;
        fail         <= 1'b0;
      end else if (load) begin
        trim <= load_gain;
      end else if (abort) begin
        trim   <= GAIN_RESET;
        active <= 1'b0;
        fail   <= active;
        done   <= active;
      end else if (active && cycles == CYCLE_LIMIT) begin
        trim   <= GAIN_RESET;
        active <= 1'b0;
        fail   <= 1'b1;
        done   <= 1'b1;
      end else if (active) begin
        cycles <= cycles + 14'd1;

        if (run && update) begin
          if (count != COMPARISONS) begin
            votes <= total;
            count <= count + 6'd1;
          end else begin
            votes <= 7'd0;
            count <= 6'd0;

            if (go_down || go_up) begin
              trim      <= go_down ? lowered : (raised > {1'b0, GAIN_HIGH} ? GAIN_HIGH : raised[8:0]);
              last_down <= go_down;
              stepped   <= 1'b1;
            end

            // halve the step, then count the one-code reversals
            if (reversal && shift != 3'd0)
              shift <= shift - 3'd1;
            if (counted)
              reversals <= reversals + 5'd1;
            reversal_sum <= sum_next;

            // finish, or give up at either end
            if (trimmed) begin
              trim   <= mean;
              active <= 1'b0;
              done   <= 1'b1;
            end else if (at_end) begin
              trim   <= GAIN_RESET;
              active <= 1'b0;
              fail   <= 1'b1;
              done   <= 1'b1;
            end
          end
        end
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Results at the two boundaries
  // ---------------------------------------------------------------------------

  // Each trim result is held until both boundaries have been tried, so the
  // gain in use changes once per calibration. A boundary that failed takes
  // the other's result, and with both failed the line is flat at the reset
  // value.
  logic [8:0] result_lower;
  logic [8:0] result_upper;
  logic [7:0] line_base;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      result_lower <= GAIN_RESET;
      result_upper <= GAIN_RESET;
    end else if (trimmed) begin
      if (upper_boundary)
        result_upper <= mean;
      else
        result_lower <= mean;
    end
  end

  // The B reading is taken with the results, so that the drift term starts
  // from zero at the temperature of the calibration or of the load.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gain_lower  <= GAIN_RESET;
      gain_upper  <= GAIN_RESET;
      line_base   <= 8'd0;
      cal_reading <= READING_RESET;
    end else if (load && !start) begin
      gain_lower  <= load_gain;
      gain_upper  <= load_gain;
      cal_reading <= load_reading;
    end else if (finish) begin
      line_base   <= base;
      cal_reading <= reading;
      gain_lower  <= keep_lower ? result_lower : (keep_upper ? result_upper : GAIN_RESET);
      gain_upper  <= keep_upper ? result_upper : (keep_lower ? result_lower : GAIN_RESET);
    end
  end

  // ---------------------------------------------------------------------------
  // Gain line in theta and drift in the B reading
  // ---------------------------------------------------------------------------

  // The line through both results is extended beyond them when θ_A leaves
  // the selector step it was calibrated in. The drift term adds
  // drift_slope (Q2.14 gain codes a B code) times the B reading's move
  // since the calibration. Both terms are summed with 14 fraction bits and
  // rounded once, halves up.
  logic signed [14:0] offset;
  logic signed [9:0]  slope;
  logic signed [24:0] product;
  logic signed [14:0] moved;
  logic signed [30:0] drift;
  logic signed [34:0] exact;
  logic signed [20:0] rounded;
  logic [8:0]         line;
  logic [8:0]         line_gain;

  assign offset  = $signed({1'b0, theta}) - $signed({1'b0, line_base, 6'd0});
  assign slope   = $signed({1'b0, gain_upper}) - $signed({1'b0, gain_lower});
  assign product = 25'(slope) * 25'(offset);
  assign moved   = $signed({1'b0, reading}) - $signed({1'b0, cal_reading});
  assign drift   = 31'(drift_slope) * 31'(moved);
  assign exact   = $signed({12'd0, gain_lower, 14'd0}) + (35'(product) <<< 8) + 35'(drift);
  assign rounded = 21'((exact + 35'sd8192) >>> 14);
  assign line    = rounded < 21'sd0 ? 9'd0 : (rounded > 21'sd511 ? 9'd511 : 9'(rounded));

  // A load takes effect on the same edge, because the co-simulation starts
  // the analog blocks on the preset gain at that edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      line_gain <= GAIN_RESET;
    else if (load && !start)
      line_gain <= load_gain;
    else
      line_gain <= line;
  end

  assign gain = active ? trim : line_gain;

endmodule
