// =============================================================================
// tb_pass_timeout.sv     start-up ends with stuck or random decisions
// =============================================================================

`timescale 1ns / 1ps

module tb_pass_timeout;

  `include "bench.svh"

  // A start-up of 32 passes at the pass limit with their band searches,
  // the band measurement and both boundary locks fits well within this.
  localparam int START_LIMIT = 120000;

  // one long B average after TRACK is entered, and the target after it
  localparam int TRACK_CYCLES = 600;

  // ---------------------------------------------------------------------------
  // One start-up from reset
  // ---------------------------------------------------------------------------

  // Each expectation is 1 (flag set), 0 (flag clear) or -1 (either).
  task automatic start_up(input string name, input source_t a, input source_t b,
                          input int band_failed, input int timed_out, input int cal_failed,
                          input int b_out);
    int          count;
    logic [15:0] status;

    source_a = a;
    source_b = b;
    reset(1'b0);

    count = 0;
    while (state != TRACK && count < START_LIMIT) begin
      @(posedge clk_drv);
      count++;
    end

    if (state != TRACK) begin
      fail($sformatf("%s: still in state %0d after %0d drive cycles", name, state, count));
    end else begin
      cycles(TRACK_CYCLES);
      reg_read(STATUS, status);
      $display("INFO: %s: TRACK after %0d drive cycles, STATUS 0x%04h", name, count, status);
      check_flag(name, "band_fail", status[BAND_FAIL],   band_failed);
      check_flag(name, "timeout",   status[TIMEOUT_BIT], timed_out);
      check_flag(name, "cal_fail",  status[CAL_FAIL],    cal_failed);
      check_flag(name, "b_range",   status[B_RANGE_BIT], b_out);
    end
  endtask

  task automatic check_flag(input string name, input string flag, input logic value,
                            input int expected);
    if (expected >= 0 && int'(value) != expected)
      fail($sformatf("%s: %s is %0d, expected %0d", name, flag, value, expected));
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  // A random B decision can pass the steady test by chance, so only the end
  // of its start-up is required. A stuck B reaches a rail of the fitted
  // range by the first long average.
  initial begin
    start_up("healthy",            MODEL,      MODEL,      0,  0,  0,  0);
    start_up("B stuck high",       MODEL,      STUCK_HIGH, 1,  1,  -1, 1);
    start_up("B stuck low",        MODEL,      STUCK_LOW,  1,  1,  -1, 1);
    start_up("B random",           MODEL,      RANDOM,     -1, -1, -1, -1);
    start_up("A and B stuck high", STUCK_HIGH, STUCK_HIGH, 1,  1,  1,  1);
    start_up("A random, B stuck",  RANDOM,     STUCK_LOW,  1,  1,  -1, 1);
    finish("pass timeout");
  end

endmodule
