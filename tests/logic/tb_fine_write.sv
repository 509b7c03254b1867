// =============================================================================
// tb_fine_write.sv     a sequencer load discards a pending FINE write
// =============================================================================

`timescale 1ns / 1ps

module tb_fine_write;

  `include "bench.svh"

  localparam int          FINE_MID    = 512;
  localparam int          FIRST_STEP  = 32;
  localparam int          WRITTEN     = 100;
  localparam int          WAIT_CYCLES = 2000;
  localparam int          LOCK_CYCLES = 20000;

  int count;

  task automatic reach(input logic [3:0] wanted);
    wait_for_state(wanted, WAIT_CYCLES, count);
    if (state != wanted)
      fail($sformatf("state %0d not reached", wanted));
  endtask

  // ---------------------------------------------------------------------------
  // Load and first step of the acquisition
  // ---------------------------------------------------------------------------

  task automatic check_acquisition(input string name);
    logic [9:0] loaded;

    reach(ACQUIRE);

    // the fine loop takes the load at the edge after the state changes
    @(negedge clk_drv);
    loaded = fine;
    count  = 0;
    while (fine == loaded && count < WAIT_CYCLES) begin
      @(negedge clk_drv);
      count++;
    end

    $display("INFO: %s: load %0d, first update to %0d", name, loaded, fine);
    if (loaded != FINE_MID[9:0])
      fail($sformatf("%s: fine loaded to %0d, expected %0d", name, loaded, FINE_MID));
    if (fine > FINE_MID + FIRST_STEP || fine < FINE_MID - FIRST_STEP)
      fail($sformatf("%s: first update moved fine to %0d", name, fine));
  endtask

  // ---------------------------------------------------------------------------
  // Write while tracking
  // ---------------------------------------------------------------------------

  task automatic write_tracking(input logic start_parity);
    logic [9:0] tracked;

    cycles(8);
    @(negedge clk_drv);
    if (parity != start_parity)
      @(negedge clk_drv);
    tracked = fine;
    reg_write(FINE, 16'(tracked + 10'd20));
    $display("INFO: written while tracking, parity %0d: %0d to %0d", start_parity, tracked, fine);
    if (fine < tracked + 10'd17 || fine > tracked + 10'd21)
      fail($sformatf("write of %0d while tracking gave %0d", tracked + 10'd20, fine));
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  initial begin
    // written while stopped
    reset(1'b0);
    reg_write(CONTROL, CAL_SKIP);
    cycles(4);
    if (state != IDLE)
      fail("not stopped");
    reg_write(FINE, 16'(WRITTEN));
    reg_write(CONTROL, CAL_SKIP | ENABLE);
    check_acquisition("written while stopped");

    // written during the band search, where the fine loop does not run
    reset(1'b0);
    reg_write(CONTROL, CAL_SKIP | ENABLE);
    reach(SEARCH);
    reg_write(FINE, 16'(WRITTEN));
    if (state != SEARCH)
      fail("write did not land in the band search");
    check_acquisition("written during search");

    // a write while tracking is still applied at the next A update, with
    // the write landing on either parity
    count = 0;
    while (!locked && count < LOCK_CYCLES) begin
      @(negedge clk_drv);
      count++;
    end
    if (!locked)
      fail("no lock to write into");
    reg_write(CONTROL, CAL_SKIP | GEAR_HOLD | ENABLE);
    write_tracking(1'b0);
    write_tracking(1'b1);

    finish("fine write");
  end

endmodule
