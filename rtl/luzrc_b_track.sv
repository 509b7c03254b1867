// =============================================================================
// luzrc_b_track.sv     B phase tracking and its average
// =============================================================================

module luzrc_b_track (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        update,
  input  logic        dec,
  input  logic        run,
  input  logic        long_window,
  input  logic        restart,
  input  logic        coarse,

  input  logic        load,
  input  logic [13:0] load_phase,

  output logic [13:0] phase,
  output logic [21:0] average,
  output logic        average_valid,
  output logic        average_steady
);

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------

  // Reset values sit at the middle of the fitted range, 44.5 degrees.
  localparam logic [13:0] PHASE_RESET = 14'd2025;
  localparam logic [2:0]  GEAR_START  = 3'd6;

  // ---------------------------------------------------------------------------
  // Tracking with its own gears
  // ---------------------------------------------------------------------------

  // B starts with 64-code steps and halves the step at each reversal, so it
  // reaches a crossing anywhere from 30 to 70 degrees within a few dozen
  // odd cycles. While the DCO is acquiring, four steps the same way double
  // the step again, so B keeps up with the fine code. Tracking uses one code.
  logic [2:0]  shift;
  logic [1:0]  run_length;
  logic        same_way;
  logic        window_steady;
  logic [13:0] step;
  logic [14:0] raised;
  logic [13:0] next_phase;
  logic        last_dec;
  logic        last_valid;

  assign step     = 14'd1 << shift;
  assign same_way = last_valid && dec == last_dec;
  assign raised = {1'b0, phase} + {1'b0, step};

  always_comb begin
    if (dec)
      next_phase = (phase < step) ? 14'd0 : phase - step;
    else
      next_phase = raised[14] ? 14'h3fff : raised[13:0];
  end

  // ---------------------------------------------------------------------------
  // Block average
  // ---------------------------------------------------------------------------

  // The accumulator holds the sum of 256 codes, which is the average with
  // 8 fraction bits. A 16-update block is scaled up by 16 to the same format.
  logic [21:0] sum;
  logic [7:0]  count;
  logic [7:0]  last_count;

  assign last_count = long_window ? 8'd255 : 8'd15;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase         <= PHASE_RESET;
      shift         <= GEAR_START;
      run_length    <= 2'd0;
      window_steady <= 1'b0;
      average_steady <= 1'b0;
      last_dec      <= 1'b0;
      last_valid    <= 1'b0;
      sum           <= 22'd0;
      count         <= 8'd0;
      average       <= {PHASE_RESET, 8'd0};
      average_valid <= 1'b0;
    end else begin
      average_valid <= 1'b0;

      if (load) begin
        phase      <= load_phase;
        shift      <= 3'd0;
        run_length <= 2'd0;
        last_valid <= 1'b0;
        sum        <= 22'd0;
        count      <= 8'd0;
        average    <= {load_phase, 8'd0};
      end else if (restart || coarse) begin
        sum           <= 22'd0;
        count         <= 8'd0;
        window_steady <= 1'b1;
        if (coarse) begin
          shift      <= GEAR_START;
          run_length <= 2'd0;
          last_valid <= 1'b0;
        end
      end else if (update && run) begin
        phase      <= next_phase;
        last_dec   <= dec;
        last_valid <= 1'b1;
        run_length <= same_way ? (run_length == 2'd3 ? 2'd0 : run_length + 2'd1) : 2'd0;
        if (long_window)
          shift <= 3'd0;
        else if (last_valid && !same_way && shift != 3'd0)
          shift <= shift - 3'd1;
        else if (same_way && run_length == 2'd3 && shift != GEAR_START)
          shift <= shift + 3'd1;

        // an average counts as steady when every step in it was one code
        if (count >= last_count) begin
          average        <= long_window ? sum + {8'd0, phase} : (sum + {8'd0, phase}) << 4;
          average_valid  <= 1'b1;
          average_steady <= window_steady && shift == 3'd0;
          sum            <= 22'd0;
          count          <= 8'd0;
          window_steady  <= 1'b1;
        end else begin
          sum           <= sum + {8'd0, phase};
          count         <= count + 8'd1;
          window_steady <= window_steady && shift == 3'd0;
        end
      end
    end
  end

endmodule
