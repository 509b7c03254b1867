// =============================================================================
// luzrc_fine_loop.sv     fine code, gears and lock detection
// =============================================================================

module luzrc_fine_loop (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       update,
  input  logic       dec,
  input  logic       run,
  input  logic       track,
  input  logic       gear_hold,

  input  logic       load,
  input  logic [9:0] load_fine,
  input  logic [2:0] load_gear,
  input  logic       write,
  input  logic [9:0] write_fine,

  input  logic [4:0] band,
  input  logic [9:0] band_step,
  input  logic [3:0] lock_tolerance,
  input  logic [4:0] lock_updates,
  input  logic [5:0] loss_threshold,
  input  logic [6:0] loss_updates,
  input  logic [2:0] relock_gear,

  output logic [9:0] fine,
  output logic [2:0] gear,
  output logic       settled,
  output logic       handover_up,
  output logic       handover_down
);

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------

  localparam logic [2:0]  GEAR_ONE = 3'd5;
  localparam logic [10:0] FINE_TOP = 11'd1023;
  localparam logic [10:0] EDGE     = 11'd32;

  // ---------------------------------------------------------------------------
  // Next code
  // ---------------------------------------------------------------------------

  logic [2:0]  gear_used;
  logic [10:0] step;
  logic [10:0] stepped;
  logic [10:0] moved;
  logic [10:0] next_fine;
  logic        near_bottom;
  logic        near_top;
  logic        at_end;
  logic        reversal;
  logic        last_dec;
  logic        last_valid;
  logic        write_pending;
  logic [9:0]  write_value;

  assign gear_used = gear_hold ? GEAR_ONE : gear;
  assign step      = 11'd32 >> gear_used;

  always_comb begin
    if (dec)
      stepped = ({1'b0, fine} + step > FINE_TOP) ? FINE_TOP : {1'b0, fine} + step;
    else
      stepped = ({1'b0, fine} < step) ? 11'd0 : {1'b0, fine} - step;
  end

  // Handover only after a band step has been measured, since a zero step
  // would change the band without moving the code.
  assign near_bottom = track && band_step != 10'd0 && band != 5'd0  && stepped < EDGE;
  assign near_top    = track && band_step != 10'd0 && band != 5'd31 && stepped > FINE_TOP - EDGE;

  always_comb begin
    if (near_bottom)
      moved = (stepped + {1'b0, band_step} > FINE_TOP) ? FINE_TOP : stepped + {1'b0, band_step};
    else if (near_top)
      moved = (stepped < {1'b0, band_step}) ? 11'd0 : stepped - {1'b0, band_step};
    else
      moved = stepped;
  end

  // The band moves at the same edge as the code, in the sequencer.
  assign handover_up   = update && run && !load && near_top && !write_pending;
  assign handover_down = update && run && !load && near_bottom && !write_pending;

  assign next_fine = write_pending ? {1'b0, write_value} : moved;
  assign at_end    = next_fine == 11'd0 || next_fine == FINE_TOP;
  assign reversal  = last_valid && dec != last_dec && !write_pending;

  // ---------------------------------------------------------------------------
  // Window tests
  // ---------------------------------------------------------------------------

  logic [9:0] lock_ref;
  logic [4:0] lock_count;
  logic [9:0] loss_ref;
  logic [6:0] loss_count;
  logic [9:0] lock_distance;
  logic [9:0] loss_distance;
  logic       in_gear_one;
  logic       lock_window_ok;
  logic       loss_moved;
  logic       loss_seen;

  assign lock_distance  = next_fine[9:0] > lock_ref ? next_fine[9:0] - lock_ref : lock_ref - next_fine[9:0];
  assign loss_distance  = next_fine[9:0] > loss_ref ? next_fine[9:0] - loss_ref : loss_ref - next_fine[9:0];
  assign in_gear_one    = gear_used == GEAR_ONE;
  assign lock_window_ok = in_gear_one && !at_end && lock_distance <= {6'd0, lock_tolerance};

  // A handover or a register write moves the code on purpose and restarts
  // the loss window instead of tripping it. The test runs in every state
  // that runs the loop, so the sequencer never takes a lock that a loss
  // has already ended. Gear hold masks only the movement test, and a code
  // at either end still ends the lock.
  assign loss_moved     = !gear_hold && loss_distance > {4'd0, loss_threshold};
  assign loss_seen      = settled && !near_top && !near_bottom && !write_pending &&
                          (at_end || loss_moved);

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fine          <= 10'd512;
      gear          <= 3'd0;
      last_dec      <= 1'b0;
      last_valid    <= 1'b0;
      write_pending <= 1'b0;
      write_value   <= 10'd0;
      lock_ref      <= 10'd512;
      lock_count    <= 5'd0;
      loss_ref      <= 10'd512;
      loss_count    <= 7'd0;
      settled       <= 1'b0;
    end else begin
      // A load discards a write that has not been applied yet, so a FINE
      // write made while the loop was stopped cannot replace the load. A
      // gear index above gear 1 would step by zero and is ignored.
      if (load) begin
        fine          <= load_fine;
        last_valid    <= 1'b0;
        write_pending <= 1'b0;
        if (load_gear <= GEAR_ONE)
          gear <= load_gear;
        lock_ref   <= load_fine;
        lock_count <= 5'd0;
        loss_ref   <= load_fine;
        loss_count <= 7'd0;
        settled    <= 1'b0;
      end else if (update && run) begin
        fine          <= next_fine[9:0];
        last_dec      <= dec;
        last_valid    <= 1'b1;
        write_pending <= 1'b0;

        // gear shift
        if (loss_seen) begin
          if (!gear_hold)
            gear <= relock_gear;
        end else if (reversal && gear < GEAR_ONE)
          gear <= gear + 3'd1;

        // lock window
        if (loss_seen) begin
          settled    <= 1'b0;
          lock_ref   <= next_fine[9:0];
          lock_count <= 5'd0;
        end else if (!lock_window_ok || near_top || near_bottom || write_pending) begin
          lock_ref   <= next_fine[9:0];
          lock_count <= 5'd0;
        end else if (lock_count + 5'd1 >= lock_updates) begin
          settled <= 1'b1;
        end else begin
          lock_count <= lock_count + 5'd1;
        end

        // loss window
        if (loss_seen || !settled || near_top || near_bottom || write_pending ||
            loss_count + 7'd1 >= loss_updates) begin
          loss_ref   <= next_fine[9:0];
          loss_count <= 7'd0;
        end else begin
          loss_count <= loss_count + 7'd1;
        end
      end

      // A write that arrives with an update waits for the next one instead
      // of being cleared by it.
      if (write && !load) begin
        write_pending <= 1'b1;
        write_value   <= write_fine;
      end
    end
  end

endmodule
