// =============================================================================
// tb_b_range.sv     stuck B while tracking is flagged and unlocks
// =============================================================================

`timescale 1ns / 1ps

module tb_b_range;

  `include "bench.svh"

  localparam int START_LIMIT   = 20000;
  localparam int HEALTHY_RUN   = 3000;
  localparam int STUCK_LIMIT   = 4000;
  localparam int RECOVER_LIMIT = 6000;

  int          count;
  logic [15:0] status;

  // ---------------------------------------------------------------------------
  // Steps
  // ---------------------------------------------------------------------------

  task automatic start_tracking(input string name, input logic [15:0] control);
    source_a = MODEL;
    source_b = MODEL;
    reset(1'b0);
    reg_write(CONTROL, control);
    wait_for_lock(1'b1, START_LIMIT, count);
    if (!locked)
      fail($sformatf("%s: no lock after start-up", name));

    // a healthy B keeps lock and sets no flag
    count = 0;
    repeat (HEALTHY_RUN) begin
      @(negedge clk_drv);
      if (!locked)
        count++;
    end
    reg_read(STATUS, status);
    $display("INFO: %s: healthy, theta_A %0d, phase_b %0d, unlocked for %0d drive cycles, STATUS 0x%04h",
             name, theta_a, phase_b, count, status);
    if (count != 0)
      fail($sformatf("%s: healthy B unlocked for %0d drive cycles", name, count));
    if (status[B_RANGE_BIT])
      fail($sformatf("%s: healthy B set b_range", name));
  endtask

  // Waits for b_range and then checks the lock flag.
  task automatic stick(input string name, input source_t stuck, input logic expect_locked);
    int start;

    source_b = stuck;
    start    = drive_cycle;
    status   = 16'd0;
    while (!status[B_RANGE_BIT] && drive_cycle - start < STUCK_LIMIT)
      reg_read(STATUS, status);
    count = drive_cycle - start;

    $display("INFO: %s: STATUS 0x%04h within %0d drive cycles, theta_A %0d, phase_b %0d, locked %0d",
             name, status, count, theta_a, phase_b, locked);
    if (!status[B_RANGE_BIT])
      fail($sformatf("%s: no b_range within %0d drive cycles", name, STUCK_LIMIT));
    if (locked != expect_locked)
      fail($sformatf("%s: locked is %0d with B out of range", name, locked));
  endtask

  // B recovers, lock returns and the flag stays set.
  task automatic recover(input string name);
    source_b = MODEL;
    wait_for_lock(1'b1, RECOVER_LIMIT, count);
    reg_read(STATUS, status);
    $display("INFO: %s: B recovered, locked after %0d drive cycles, STATUS 0x%04h",
             name, count, status);
    if (!locked)
      fail($sformatf("%s: no lock after B recovered", name));
    if (!status[B_RANGE_BIT])
      fail($sformatf("%s: b_range cleared without a restart", name));
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  initial begin
    start_tracking("B stuck high", CAL_SKIP | ENABLE);
    stick("B stuck high", STUCK_HIGH, 1'b0);
    recover("B stuck high");

    start_tracking("B stuck low", CAL_SKIP | ENABLE);
    stick("B stuck low", STUCK_LOW, 1'b0);
    recover("B stuck low");

    // With the target from TARGET the B reading does not steer A.
    start_tracking("B stuck low, target override", CAL_SKIP | TARGET_OVERRIDE | ENABLE);
    stick("B stuck low, target override", STUCK_LOW, 1'b1);

    finish("B range");
  end

endmodule
