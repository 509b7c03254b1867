// =============================================================================
// luzrc_sequencer.sv     start-up, band search, handover and calibration
// =============================================================================

module luzrc_sequencer (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        update_a,
  input  logic        dec_a,

  input  logic        enable,
  input  logic        restart,
  input  logic        trim_written,
  input  logic        band_hold,
  input  logic        cal_skip,
  input  logic [2:0]  start_gear,
  input  logic [2:0]  relock_gear,

  input  logic        load,
  input  logic [4:0]  load_band,
  input  logic        write_band,
  input  logic        write_band_step,
  input  logic [9:0]  write_data,

  input  logic [9:0]  fine,
  input  logic        settled,
  input  logic        handover_up,
  input  logic        handover_down,
  input  logic [21:0] average,
  input  logic        average_valid,
  input  logic        average_steady,
  input  logic [7:0]  theta_sel,
  input  logic        theta_upper,
  input  logic        gain_done,
  input  logic        gain_fail,
  input  logic        reading_clamped,

  output logic [3:0]  state,
  output logic [4:0]  band,
  output logic [9:0]  band_step,

  output logic        fine_run,
  output logic        fine_track,
  output logic        fine_load,
  output logic [9:0]  fine_load_value,
  output logic [2:0]  fine_load_gear,

  output logic        b_run,
  output logic        b_long,
  output logic        b_restart,
  output logic        b_coarse,
  output logic        target_update,

  output logic        cal_target,
  output logic        cal_compare,
  output logic [7:0]  cal_boundary,
  output logic [7:0]  cal_base,
  output logic        cal_upper,
  output logic        gain_start,
  output logic        gain_abort,
  output logic        gain_finish,
  output logic        gain_keep_lower,
  output logic        gain_keep_upper,

  output logic        cal_done,
  output logic        cal_fail,
  output logic        cal_single,
  output logic        band_fail,
  output logic        timeout,
  output logic        gain_timeout,
  output logic        b_range
);

  // ---------------------------------------------------------------------------
  // States and limits
  // ---------------------------------------------------------------------------

  localparam logic [3:0] IDLE         = 4'd0;
  localparam logic [3:0] SETTLE       = 4'd1;
  localparam logic [3:0] SEARCH       = 4'd2;
  localparam logic [3:0] ACQUIRE      = 4'd3;
  localparam logic [3:0] BAND_MEASURE = 4'd4;
  localparam logic [3:0] CAL_LOCK     = 4'd5;
  localparam logic [3:0] CAL_GAIN     = 4'd6;
  localparam logic [3:0] REACQUIRE    = 4'd7;
  localparam logic [3:0] TRACK        = 4'd8;

  localparam logic [8:0]  SETTLE_CYCLES = 9'd63;
  localparam logic [8:0]  PASS_CYCLES   = 9'd511;
  localparam logic [4:0]  PASS_LIMIT    = 5'd16;
  localparam logic [21:0] ONE_CODE      = 22'd256;
  localparam logic [9:0]  FINE_MID      = 10'd512;
  localparam logic [9:0]  FINE_LOW      = 10'd32;
  localparam logic [9:0]  FINE_HIGH     = 10'd991;

  // The gain trim ends itself within 16,384 drive cycles of its start, so
  // CAL_GAIN allows one pass beyond that before it gives up on done.
  localparam logic [14:0] GAIN_CYCLES   = 15'd16895;

  // ---------------------------------------------------------------------------
  // Tests on the codes
  // ---------------------------------------------------------------------------

  logic [21:0] average_change;
  logic        reading_settled;
  logic [9:0]  first_fine;
  logic [4:0]  first_band;
  logic [9:0]  fine_change;
  logic [9:0]  first_offset;
  logic [9:0]  fine_offset;
  logic        fine_in_range;
  logic        timed_out;
  logic [8:0]  cycles;
  logic [14:0] gain_cycles;
  logic [21:0] last_average;
  logic [4:0]  passes;

  assign average_change  = average > last_average ? average - last_average : last_average - average;
  assign reading_settled = passes != 5'd0 && average_change < ONE_CODE;
  assign fine_change     = fine > first_fine ? fine - first_fine : first_fine - fine;
  assign first_offset    = first_fine > FINE_MID ? first_fine - FINE_MID : FINE_MID - first_fine;
  assign fine_offset     = fine > FINE_MID ? fine - FINE_MID : FINE_MID - fine;
  assign fine_in_range   = fine >= FINE_LOW && fine <= FINE_HIGH;
  assign timed_out       = cycles == PASS_CYCLES && !fine_load;

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  logic [2:0] bit_index;
  logic [3:0] votes;
  logic [3:0] vote_count;
  logic       skip;
  logic [1:0] phase;
  logic       second_boundary;
  logic       first_found;
  logic       lock_seen;
  logic       pass_done;
  logic       pass_failed;

  // The fine loop clears settled at the edge that loads it, so a load
  // still in flight masks the old value. A pass that runs out of drive
  // cycles fails even with A locked, because a stuck or random B decision
  // never gives a steady average.
  assign lock_seen   = settled && !fine_load;
  assign pass_done   = lock_seen && average_valid && average_steady;
  assign pass_failed = timed_out && !pass_done;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      band            <= 5'd16;
      band_step       <= 10'd0;
      fine_load       <= 1'b0;
      fine_load_value <= FINE_MID;
      fine_load_gear  <= 3'd0;
      b_restart       <= 1'b0;
      b_coarse        <= 1'b0;
      cal_target      <= 1'b0;
      cal_boundary    <= 8'd0;
      cal_base        <= 8'd0;
      cal_upper       <= 1'b0;
      gain_start      <= 1'b0;
      gain_abort      <= 1'b0;
      gain_finish     <= 1'b0;
      gain_keep_lower <= 1'b0;
      gain_keep_upper <= 1'b0;
      cal_done        <= 1'b0;
      cal_fail        <= 1'b0;
      cal_single      <= 1'b0;
      band_fail       <= 1'b0;
      timeout         <= 1'b0;
      gain_timeout    <= 1'b0;
      b_range         <= 1'b0;
      cycles          <= 9'd0;
      gain_cycles     <= 15'd0;
      last_average    <= 22'd0;
      passes          <= 5'd0;
      first_fine      <= FINE_MID;
      first_band      <= 5'd16;
      bit_index       <= 3'd4;
      votes           <= 4'd0;
      vote_count      <= 4'd0;
      skip            <= 1'b0;
      phase           <= 2'd0;
      second_boundary <= 1'b0;
      first_found     <= 1'b0;
    end else begin
      fine_load   <= 1'b0;
      b_restart   <= 1'b0;
      b_coarse    <= 1'b0;
      gain_start  <= 1'b0;
      gain_abort  <= 1'b0;
      gain_finish <= 1'b0;

      // drive cycles since the last load
      if (fine_load)
        cycles <= 9'd0;
      else if (cycles != PASS_CYCLES)
        cycles <= cycles + 9'd1;

      // register writes
      if (write_band)
        band <= write_data[4:0];
      if (write_band_step)
        band_step <= write_data[9:0];

      if (load) begin
        state        <= TRACK;
        band         <= load_band;
        cal_done     <= 1'b1;
        cal_fail     <= 1'b0;
        cal_single   <= 1'b0;
        band_fail    <= 1'b0;
        timeout      <= 1'b0;
        gain_timeout <= 1'b0;
        b_range      <= 1'b0;
        cal_target   <= 1'b0;
      end else if (!enable) begin
        state      <= IDLE;
        cal_target <= 1'b0;
        gain_abort <= state == CAL_GAIN;
      end else if (restart) begin
        state        <= SETTLE;
        cycles       <= 9'd0;
        cal_done     <= 1'b0;
        cal_fail     <= 1'b0;
        cal_single   <= 1'b0;
        band_fail    <= 1'b0;
        timeout      <= 1'b0;
        gain_timeout <= 1'b0;
        b_range      <= 1'b0;
        cal_target   <= 1'b0;
        gain_abort   <= 1'b1;
      end else begin
        case (state)

          // ------------------------------------------------------------------
          IDLE: begin
            state  <= SETTLE;
            cycles <= 9'd0;
          end

          // bias settling
          SETTLE: begin
            if (cycles == SETTLE_CYCLES) begin
              b_restart <= 1'b1;
              passes    <= 5'd0;
              state     <= SEARCH;
              start_search();
            end
          end

          // ------------------------------------------------------------------
          // binary band search, one bit from 8 A decisions
          SEARCH: begin
            if (update_a) begin
              if (skip) begin
                skip <= 1'b0;
              end else if (vote_count != 4'd7) begin
                votes      <= votes + {3'd0, dec_a};
                vote_count <= vote_count + 4'd1;
              end else begin
                votes      <= 4'd0;
                vote_count <= 4'd0;
                skip       <= 1'b1;
                if (votes + {3'd0, dec_a} < 4'd4)
                  band[bit_index] <= 1'b0;
                if (bit_index == 3'd0) begin
                  state <= ACQUIRE;
                  load_fine(FINE_MID, start_gear);
                end else begin
                  band[bit_index - 3'd1] <= 1'b1;
                  bit_index <= bit_index - 3'd1;
                end
              end
            end
          end

          // ------------------------------------------------------------------
          // acquisition passes until the B reading stops moving
          ACQUIRE, REACQUIRE: begin
            if (pass_done || pass_failed) begin
              passes       <= passes + 5'd1;
              last_average <= average;
              if (pass_failed)
                timeout <= 1'b1;
              if (pass_done && reading_settled) begin
                end_passes();
              end else if (passes + 5'd1 == PASS_LIMIT) begin
                band_fail <= 1'b1;
                end_passes();
              end else if (state == ACQUIRE) begin
                state <= SEARCH;
                start_search();
              end else begin
                load_fine(fine, start_gear);
              end
            end
          end

          // ------------------------------------------------------------------
          // band step, measured by locking in a neighbouring band
          BAND_MEASURE: begin
            case (phase)
              2'd0: begin
                first_fine <= fine;
                first_band <= band;
                if ((fine >= FINE_MID && band != 5'd31) || band == 5'd0)
                  band <= band + 5'd1;
                else
                  band <= band - 5'd1;
                load_fine(fine, relock_gear);
                phase <= 2'd1;
              end
              2'd1: begin
                if (lock_seen && update_a) begin
                  band_step <= fine_change;
                  if (fine_offset < first_offset) begin
                    after_band_measure();
                  end else begin
                    band <= first_band;
                    load_fine(first_fine, relock_gear);
                    phase <= 2'd2;
                  end
                end else if (timed_out) begin
                  timeout <= 1'b1;
                  band    <= first_band;
                  load_fine(first_fine, relock_gear);
                  phase <= 2'd2;
                end
              end
              default: begin
                if (timed_out)
                  timeout <= 1'b1;
                if ((lock_seen && update_a) || timed_out)
                  after_band_measure();
              end
            endcase
          end

          // ------------------------------------------------------------------
          // A held on a selector boundary, nearer one first
          CAL_LOCK: begin
            if (lock_seen && update_a && fine_in_range) begin
              state       <= CAL_GAIN;
              gain_start  <= 1'b1;
              gain_cycles <= 15'd0;
            end else if (timed_out || (lock_seen && update_a)) begin
              if (timed_out)
                timeout <= 1'b1;
              end_boundary(1'b0);
            end
          end

          // gain trim against the calibration edge in odd cycles
          CAL_GAIN: begin
            gain_cycles <= gain_cycles + 15'd1;
            if (gain_done) begin
              end_boundary(!gain_fail);
            end else if (gain_cycles == GAIN_CYCLES) begin
              gain_timeout <= 1'b1;
              gain_abort   <= 1'b1;
              end_boundary(1'b0);
            end else if (!fine_in_range) begin
              gain_abort <= 1'b1;
            end
          end

          // ------------------------------------------------------------------
          // A trim write repeats the band check, so the flags of the
          // previous check are cleared with it. The calibration is not
          // repeated and keeps its own.
          TRACK: begin
            if (reading_clamped)
              b_range <= 1'b1;

            if (trim_written) begin
              passes    <= 5'd0;
              band_fail <= 1'b0;
              timeout   <= 1'b0;
              b_range   <= 1'b0;
              state     <= SEARCH;
              start_search();
            end else if (handover_up) begin
              band <= band + 5'd1;
            end else if (handover_down) begin
              band <= band - 5'd1;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Steps shared by several states
  // ---------------------------------------------------------------------------

  task automatic load_fine(input logic [9:0] value, input logic [2:0] gear_index);
    fine_load       <= 1'b1;
    fine_load_value <= value;
    fine_load_gear  <= gear_index;
  endtask

  task automatic start_search();
    b_coarse <= 1'b1;
    if (band_hold) begin
      state <= ACQUIRE;
      load_fine(FINE_MID, start_gear);
    end else begin
      band       <= 5'b10000;
      bit_index  <= 3'd4;
      votes      <= 4'd0;
      vote_count <= 4'd0;
      skip       <= 1'b1;
      load_fine(FINE_MID, start_gear);
    end
  endtask

  task automatic end_passes();
    if (state == ACQUIRE) begin
      state <= BAND_MEASURE;
      phase <= 2'd0;
    end else begin
      state     <= TRACK;
      b_restart <= 1'b1;
    end
  endtask

  task automatic after_band_measure();
    if (cal_skip || cal_done) begin
      start_reacquire();
    end else begin
      state           <= CAL_LOCK;
      second_boundary <= 1'b0;
      cal_target      <= 1'b1;
      cal_base        <= theta_sel;
      cal_upper       <= theta_upper;
      cal_boundary    <= theta_upper ? theta_sel + 8'd1 : theta_sel;
      load_fine(fine, start_gear);
    end
  endtask

  // The boundaries are taken from θ_A at the start of the calibration,
  // because θ_A can still move with the end of a pass in CAL_LOCK.
  task automatic end_boundary(input logic found);
    if (!second_boundary) begin
      state           <= CAL_LOCK;
      second_boundary <= 1'b1;
      first_found     <= found;
      cal_upper       <= !cal_upper;
      cal_boundary    <= cal_upper ? cal_base : cal_base + 8'd1;
      load_fine(fine, start_gear);
    end else begin
      cal_done        <= 1'b1;
      cal_fail        <= !found && !first_found;
      cal_single      <= found != first_found;
      gain_finish     <= 1'b1;
      gain_keep_lower <= cal_upper ? first_found : found;
      gain_keep_upper <= cal_upper ? found : first_found;
      start_reacquire();
    end
  endtask

  task automatic start_reacquire();
    state      <= REACQUIRE;
    passes     <= 5'd0;
    cal_target <= 1'b0;
    load_fine(fine, start_gear);
  endtask

  // ---------------------------------------------------------------------------
  // Loop controls
  // ---------------------------------------------------------------------------

  assign fine_run    = state == ACQUIRE || state == BAND_MEASURE || state == CAL_LOCK ||
                       state == CAL_GAIN || state == REACQUIRE || state == TRACK;
  assign fine_track  = state == TRACK;

  // During start-up the A target moves only between passes, so that each
  // pass is one step of the temperature loop (gain 0.58) and the band search
  // does not chase a reading that it disturbs itself.
  assign target_update = average_valid && (state == TRACK || pass_done);
  assign b_run       = state != IDLE && state != SETTLE && state != CAL_GAIN;
  assign b_long      = state == TRACK;
  assign cal_compare = state == CAL_GAIN;

endmodule
