// =============================================================================
// tb_loss_at_end.sv     gear hold still loses lock at either end
// =============================================================================

`timescale 1ns / 1ps

module tb_loss_at_end;

  `include "bench.svh"

  localparam int START_LIMIT = 20000;
  localparam int PIN_LIMIT   = 1500;
  localparam int MOVE_CYCLES = 200;
  localparam int GEAR_ONE    = 5;
  localparam int FINE_TOP    = 1023;

  int count;

  // ---------------------------------------------------------------------------
  // A stuck until the code sits at one end
  // ---------------------------------------------------------------------------

  task automatic pin(input string name, input source_t stuck, input int end_code);
    source_a = stuck;
    count = 0;
    while (fine != end_code[9:0] && count < PIN_LIMIT) begin
      @(negedge clk_drv);
      count++;
    end
    cycles(4);

    $display("INFO: %s: fine %0d after %0d drive cycles, locked %0d, gear %0d",
             name, fine, count, locked, gear);
    if (fine != end_code[9:0])
      fail($sformatf("%s: fine code at %0d, not at the end", name, fine));
    if (locked)
      fail($sformatf("%s: locked with the code at %0d", name, fine));
    if (gear != GEAR_ONE[2:0])
      fail($sformatf("%s: gear index %0d under gear hold", name, gear));
  endtask

  task automatic resume(input string name);
    source_a = MODEL;
    wait_for_lock(1'b1, PIN_LIMIT, count);
    $display("INFO: %s: released, locked again after %0d drive cycles at %0d", name, count, fine);
    if (!locked)
      fail($sformatf("%s: no lock after release", name));
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  initial begin
    reset(1'b0);
    reg_write(CONTROL, CAL_SKIP | ENABLE);
    wait_for_lock(1'b1, START_LIMIT, count);
    if (!locked)
      fail("no lock after start-up");

    // A zero band step turns handover off, so the code can reach an end.
    reg_write(BAND_STEP, 16'd0);
    reg_write(CONTROL, CAL_SKIP | GEAR_HOLD | ENABLE);

    // gear hold still masks the movement test
    a_lock = a_lock + 40;
    count  = 0;
    repeat (MOVE_CYCLES) begin
      @(negedge clk_drv);
      if (!locked)
        count++;
    end
    $display("INFO: moved by 40 codes under gear hold to %0d, unlocked for %0d drive cycles",
             fine, count);
    if (count != 0)
      fail("a move of 40 codes under gear hold cleared locked");

    pin("A stuck high", STUCK_HIGH, FINE_TOP);
    resume("A stuck high");
    pin("A stuck low", STUCK_LOW, 0);
    resume("A stuck low");

    finish("loss at either end");
  end

endmodule
