// =============================================================================
// luzrc_dtc_cal.sv     DTC gain trim loop and gain line
// =============================================================================

module luzrc_dtc_cal (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        start,
  input  logic        run,
  input  logic        update,
  input  logic        dec,
  input  logic        abort,
  input  logic        upper_boundary,

  input  logic        finish,
  input  logic        keep_lower,
  input  logic        keep_upper,
  input  logic [7:0]  base,
  input  logic [13:0] theta,

  input  logic        load,
  input  logic [6:0]  load_gain,

  output logic [6:0]  gain,
  output logic [6:0]  gain_lower,
  output logic [6:0]  gain_upper,
  output logic        done,
  output logic        fail
);

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------

  localparam logic [6:0]  GAIN_RESET     = 7'd64;
  localparam logic [5:0]  COMPARISONS    = 6'd63;
  localparam logic [4:0]  REVERSALS      = 5'd16;
  localparam logic [4:0]  FIRST_AVERAGED = 5'd9;

  // 128 trim steps of 64 comparisons in odd cycles. A trim 4% inside its
  // range needs 59 steps to reach and 16 more for the reversals.
  localparam logic [13:0] CYCLE_LIMIT    = 14'd16383;

  // ---------------------------------------------------------------------------
  // Gain loop
  // ---------------------------------------------------------------------------

  // Each step uses the sign of the sum of 64 comparisons, because a single
  // comparison is dominated by the limit cycle of the A loop. A tie leaves
  // the trim and the reversal count alone.
  logic [6:0]  trim;
  logic [6:0]  votes;
  logic [5:0]  count;
  logic        last_down;
  logic        stepped;
  logic [4:0]  reversals;
  logic [9:0]  reversal_sum;
  logic [13:0] cycles;
  logic        active;
  logic        go_down;
  logic        go_up;
  logic        reversal;
  logic        step_end;
  logic        trimmed;
  logic [6:0]  total;
  logic [9:0]  sum_next;
  logic [6:0]  mean;

  assign total    = votes + {6'd0, dec};
  assign go_down  = total > 7'd32;
  assign go_up    = total < 7'd32;
  assign reversal = stepped && ((go_down && !last_down) || (go_up && last_down));
  assign sum_next = (reversal && reversals + 5'd1 >= FIRST_AVERAGED) ? reversal_sum + {3'd0, trim} : reversal_sum;
  assign mean     = 7'((sum_next + 10'd4) >> 3);
  assign step_end = !start && !load && !abort && active && cycles != CYCLE_LIMIT &&
                    run && update && count == COMPARISONS;
  assign trimmed  = step_end && reversal && reversals + 5'd1 == REVERSALS;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim         <= GAIN_RESET;
      votes        <= 7'd0;
      count        <= 6'd0;
      last_down    <= 1'b0;
      stepped      <= 1'b0;
      reversals    <= 5'd0;
      reversal_sum <= 10'd0;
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
        votes        <= 7'd0;
        count        <= 6'd0;
        stepped      <= 1'b0;
        reversals    <= 5'd0;
        reversal_sum <= 10'd0;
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
              trim      <= go_down ? trim - 7'd1 : trim + 7'd1;
              last_down <= go_down;
              stepped   <= 1'b1;
            end

            // trim codes at the last reversals
            if (reversal)
              reversals <= reversals + 5'd1;
            reversal_sum <= sum_next;

            // finish, or give up at either end
            if (trimmed) begin
              trim   <= mean;
              active <= 1'b0;
              done   <= 1'b1;
            end else if ((go_down && trim == 7'd1) || (go_up && trim == 7'd126)) begin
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
  logic [6:0] result_lower;
  logic [6:0] result_upper;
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

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gain_lower <= GAIN_RESET;
      gain_upper <= GAIN_RESET;
      line_base  <= 8'd0;
    end else if (load && !start) begin
      gain_lower <= load_gain;
      gain_upper <= load_gain;
    end else if (finish) begin
      line_base  <= base;
      gain_lower <= keep_lower ? result_lower : (keep_upper ? result_upper : GAIN_RESET);
      gain_upper <= keep_upper ? result_upper : (keep_lower ? result_lower : GAIN_RESET);
    end
  end

  // ---------------------------------------------------------------------------
  // Gain line in theta
  // ---------------------------------------------------------------------------

  // The line through both results is extended beyond them when θ_A leaves
  // the selector step it was calibrated in.
  logic signed [14:0] offset;
  logic signed [7:0]  slope;
  logic signed [22:0] product;
  logic signed [16:0] change;
  logic signed [17:0] sum;
  logic [6:0]         line;
  logic [6:0]         line_gain;

  assign offset  = $signed({1'b0, theta}) - $signed({1'b0, line_base, 6'd0});
  assign slope   = $signed({1'b0, gain_upper}) - $signed({1'b0, gain_lower});
  assign product = 23'(slope) * 23'(offset);
  assign change  = 17'((product + 23'sd32) >>> 6);
  assign sum     = 18'(change) + $signed({11'd0, gain_lower});
  assign line    = sum < 18'sd0 ? 7'd0 : (sum > 18'sd127 ? 7'd127 : 7'(sum));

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
