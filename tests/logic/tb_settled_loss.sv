// =============================================================================
// tb_settled_loss.sv     loss of lock ends a lock during acquisition
// =============================================================================

`timescale 1ns / 1ps

module tb_settled_loss;

  `include "bench.svh"

  localparam int WAIT_CYCLES    = 2000;
  localparam int RUN_CYCLES     = 600;
  localparam int LOSS_THRESHOLD = 24;

  // ---------------------------------------------------------------------------
  // Lock in a pass, then A stuck
  // ---------------------------------------------------------------------------

  // B is frozen, so no average ends the pass and it runs to its limit. The
  // lock must end once the code has moved by more than the loss threshold,
  // as it would while tracking.
  task automatic stuck_after_lock(input string name, input source_t stuck,
                                  input logic [15:0] control);
    int         count;
    int         moved;
    int         late;
    int         dropped;
    logic [9:0] settled_fine;

    source_a = MODEL;
    reset(1'b0);
    reg_write(CONTROL, control);

    count = 0;
    while (!(state == ACQUIRE && dut.settled) && count < WAIT_CYCLES) begin
      @(negedge clk_drv);
      count++;
    end
    if (!(state == ACQUIRE && dut.settled)) begin
      fail($sformatf("%s: no lock in the first pass", name));
    end else begin
      settled_fine = fine;
      source_a     = stuck;

      late    = 0;
      dropped = -1;
      for (count = 0; count < RUN_CYCLES && state == ACQUIRE && !dut.seq_fine_load; count++) begin
        @(negedge clk_drv);
        moved = int'(fine) - int'(settled_fine);
        if (moved < 0)
          moved = -moved;
        if (moved > LOSS_THRESHOLD + 1 && dut.settled)
          late++;
        if (!dut.settled && dropped < 0)
          dropped = count;
      end

      $display("INFO: %s: settled at %0d, lock ended after %0d and pass after %0d drive cycles at %0d",
               name, settled_fine, dropped, count, fine);
      if (late != 0)
        fail($sformatf("%s: settled held for %0d drive cycles with the code %0d codes away",
                       name, late, moved));
      if (count == RUN_CYCLES)
        fail($sformatf("%s: the pass did not end", name));
      else if (dut.settled)
        fail($sformatf("%s: settled at the end of the pass with the code at %0d", name, fine));
    end
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  initial begin
    stuck_after_lock("A stuck high", STUCK_HIGH, CAL_SKIP | B_HOLD | ENABLE);
    stuck_after_lock("A stuck low", STUCK_LOW, CAL_SKIP | B_HOLD | ENABLE);
    finish("settled loss");
  end

endmodule
