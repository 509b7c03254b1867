// =============================================================================
// luzrc_dtc_cal.sv     DTC gain trim loop
// =============================================================================

module luzrc_dtc_cal (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       start,
  input  logic       run,
  input  logic       update,
  input  logic       dec,
  input  logic       abort,

  input  logic       load,
  input  logic [6:0] load_gain,

  output logic [6:0] gain,
  output logic       done,
  output logic       fail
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
  logic [6:0]  total;
  logic [9:0]  sum_next;
  logic [6:0]  mean;

  assign total    = votes + {6'd0, dec};
  assign go_down  = total > 7'd32;
  assign go_up    = total < 7'd32;
  assign reversal = stepped && ((go_down && !last_down) || (go_up && last_down));
  assign sum_next = (reversal && reversals + 5'd1 >= FIRST_AVERAGED) ? reversal_sum + {3'd0, gain} : reversal_sum;
  assign mean     = 7'((sum_next + 10'd4) >> 3);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gain         <= GAIN_RESET;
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
        gain         <= GAIN_RESET;
        votes        <= 7'd0;
        count        <= 6'd0;
        stepped      <= 1'b0;
        reversals    <= 5'd0;
        reversal_sum <= 10'd0;
        cycles       <= 14'd0;
        active       <= 1'b1;
        fail         <= 1'b0;
      end else if (load) begin
        gain <= load_gain;
      end else if (abort) begin
        gain   <= GAIN_RESET;
        active <= 1'b0;
        fail   <= active;
        done   <= active;
      end else if (active && cycles == CYCLE_LIMIT) begin
        gain   <= GAIN_RESET;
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
              gain      <= go_down ? gain - 7'd1 : gain + 7'd1;
              last_down <= go_down;
              stepped   <= 1'b1;
            end

            // trim codes at the last reversals
            if (reversal)
              reversals <= reversals + 5'd1;
            reversal_sum <= sum_next;

            // finish, or give up at either end
            if (reversal && reversals + 5'd1 == REVERSALS) begin
              gain   <= mean;
              active <= 1'b0;
              done   <= 1'b1;
            end else if ((go_down && gain == 7'd1) || (go_up && gain == 7'd126)) begin
              gain   <= GAIN_RESET;
              active <= 1'b0;
              fail   <= 1'b1;
              done   <= 1'b1;
            end
          end
        end
      end
    end
  end

endmodule
