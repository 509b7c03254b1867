// =============================================================================
// tb_trim_restart.sv     a trim write clears the band check flags
// =============================================================================

`timescale 1ns / 1ps

module tb_trim_restart;

  `include "bench.svh"

  localparam int START_LIMIT = 120000;
  localparam int CHECK_LIMIT = 20000;

  int          count;
  logic [15:0] status;

  task automatic expect_flags(input string name, input logic band_failed, input logic timed_out,
                              input logic b_out);
    reg_read(STATUS, status);
    $display("INFO: %s: state %0d, STATUS 0x%04h", name, state, status);
    if (status[BAND_FAIL] != band_failed)
      fail($sformatf("%s: band_fail is %0d", name, status[BAND_FAIL]));
    if (status[TIMEOUT_BIT] != timed_out)
      fail($sformatf("%s: timeout is %0d", name, status[TIMEOUT_BIT]));
    if (status[B_RANGE_BIT] != b_out)
      fail($sformatf("%s: b_range is %0d", name, status[B_RANGE_BIT]));
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  // B stuck through the start-up fails the band check, and B at its rail
  // puts the reading outside the fitted range. With B healthy again, a trim
  // write of the value already held repeats the check, which must start
  // and end with clean flags.
  initial begin
    source_b = STUCK_HIGH;
    reset(1'b0);
    reg_write(CONTROL, CAL_SKIP | ENABLE);
    wait_for_state(TRACK, START_LIMIT, count);
    if (state != TRACK)
      fail("B stuck high: start-up did not reach TRACK");
    cycles(600);
    expect_flags("B stuck high, tracking", 1'b1, 1'b1, 1'b1);

    source_b = MODEL;
    reg_write(TRIM_A0, 16'h0000);
    if (state == TRACK)
      fail("trim write did not restart the band check");
    expect_flags("after the trim write", 1'b0, 1'b0, 1'b0);

    wait_for_state(TRACK, CHECK_LIMIT, count);
    if (state != TRACK)
      fail("repeated band check did not reach TRACK");
    wait_for_lock(1'b1, CHECK_LIMIT, count);
    if (!locked)
      fail("no lock after the repeated band check");
    expect_flags("repeated band check, tracking", 1'b0, 1'b0, 1'b0);

    finish("trim restart");
  end

endmodule
