// =============================================================================
// tb_gain_collision.sv     DTC_GAIN write at the start of the gain trim
// =============================================================================

`timescale 1ns / 1ps

module tb_gain_collision;

  `include "bench.svh"

  localparam logic [5:0]  DTC_GAIN         = 6'h08;
  localparam logic [15:0] RESTART          = 16'h0002;
  localparam int          GAIN_TIMEOUT_BIT = 13;

  localparam int START_LIMIT = 20000;
  localparam int TRACK_LIMIT = 20000;
  localparam int WRITTEN     = 80;
  localparam int GAIN_RESET  = 256;

  // trim limit of 16,384 drive cycles and one pass of 512
  localparam int GAIN_LIMIT  = 16896;

  // The request is raised at the falling edge after this many rising edges
  // before the start edge. It then passes the synchroniser, and the write
  // strobe reaches the trim loop together with the start pulse.
  localparam int WRITE_LEAD  = 4;

  // ---------------------------------------------------------------------------
  // Edge counts from reset
  // ---------------------------------------------------------------------------

  // Both counts are taken at the rising edge that the logic samples. The
  // first edge with state at CAL_GAIN is the one at which the trim loop
  // sees its start, and the first edge with ack high the one at which it
  // sees the write strobe.
  int edges      = 0;
  int start_edge = 0;
  int ack_edge   = 0;

  always @(posedge clk_drv) begin
    if (!rst_n) begin
      edges      = 0;
      start_edge = 0;
      ack_edge   = 0;
    end else begin
      edges++;
      if (state == CAL_GAIN && start_edge == 0)
        start_edge = edges;
      if (reg_ack && reg_we && ack_edge == 0)
        ack_edge = edges;
    end
  end

  int count;

  // ---------------------------------------------------------------------------
  // Start edge of an undisturbed start-up
  // ---------------------------------------------------------------------------

  task automatic measure_start(output int start);
    reset(1'b0);
    wait_for_state(CAL_GAIN, START_LIMIT, count);
    @(negedge clk_drv);
    start = start_edge;
    $display("INFO: undisturbed start-up: trim started at edge %0d", start);
    if (state != CAL_GAIN || start == 0)
      fail("undisturbed start-up: CAL_GAIN not reached");
  endtask

  // ---------------------------------------------------------------------------
  // End of the calibration
  // ---------------------------------------------------------------------------

  // Trims that end on their own must have trimmed to the model's gain with
  // no flag, and trims that the sequencer gave up on at both boundaries
  // must show gain_timeout with cal_fail.
  task automatic check_end(input string name, input logic expect_timeout);
    int          start;
    int          spent;
    logic [15:0] status;

    for (int boundary = 1; boundary <= 2; boundary++) begin
      if (boundary == 2)
        wait_for_state(CAL_GAIN, START_LIMIT, count);
      if (state != CAL_GAIN) begin
        fail($sformatf("%s: CAL_GAIN not reached for boundary %0d", name, boundary));
        return;
      end

      start = drive_cycle;
      while (state == CAL_GAIN && drive_cycle - start < GAIN_LIMIT + 16)
        @(negedge clk_drv);
      spent = drive_cycle - start;

      $display("INFO: %s: boundary %0d in CAL_GAIN for %0d drive cycles", name, boundary, spent);
      if (state == CAL_GAIN) begin
        fail($sformatf("%s: boundary %0d still in CAL_GAIN after %0d drive cycles", name, boundary,
                       spent));
        return;
      end
      if (spent > GAIN_LIMIT + 2)
        fail($sformatf("%s: boundary %0d took %0d drive cycles, bound %0d", name, boundary, spent,
                       GAIN_LIMIT));
    end

    reg_read(STATUS, status);
    $display("INFO: %s: gain %0d, STATUS 0x%04h", name, dtc_gain, status);
    if (!status[CAL_DONE_BIT])
      fail($sformatf("%s: cal_done clear", name));
    if (status[GAIN_TIMEOUT_BIT] != expect_timeout)
      fail($sformatf("%s: gain_timeout is %0d", name, status[GAIN_TIMEOUT_BIT]));
    if (status[CAL_FAIL] != expect_timeout)
      fail($sformatf("%s: cal_fail is %0d", name, status[CAL_FAIL]));
    if (status[TIMEOUT_BIT])
      fail($sformatf("%s: pass timeout set", name));

    if (expect_timeout && int'(dtc_gain) != GAIN_RESET)
      fail($sformatf("%s: gain %0d after the time-outs, expected %0d", name, dtc_gain, GAIN_RESET));
    if (!expect_timeout && (int'(dtc_gain) < cal_gain - 1 || int'(dtc_gain) > cal_gain + 1))
      fail($sformatf("%s: gain %0d, expected %0d", name, dtc_gain, cal_gain));

    wait_for_state(TRACK, TRACK_LIMIT, count);
    if (state != TRACK)
      fail($sformatf("%s: TRACK not reached after the calibration", name));
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  initial begin
    int          start;
    logic [15:0] status;

    // The decision model does not depend on the trim outside CAL_GAIN, so
    // the start edge repeats exactly after a reset.
    measure_start(start);

    // write strobe and start pulse at the same edge
    reset(1'b0);
    while (edges < start - WRITE_LEAD - 1 && edges < START_LIMIT)
      @(negedge clk_drv);
    reg_write(DTC_GAIN, 16'(WRITTEN));
    $display("INFO: colliding write: strobe at edge %0d, start at edge %0d", ack_edge, start_edge);
    if (start_edge != start || ack_edge != start)
      fail($sformatf("write strobe at edge %0d and start at edge %0d, expected both at %0d",
                     ack_edge, start_edge, start));
    check_end("colliding write", 1'b0);

    // Trims that never report done are given up after the bound, and a
    // restart clears the flag with the others.
    reset(1'b0);
    force dut.gain_done = 1'b0;
    wait_for_state(CAL_GAIN, START_LIMIT, count);
    if (state != CAL_GAIN)
      fail("silent trim: CAL_GAIN not reached");
    else
      check_end("silent trim", 1'b1);
    release dut.gain_done;

    reg_write(CONTROL, ENABLE | RESTART);
    reg_read(STATUS, status);
    $display("INFO: after restart: STATUS 0x%04h", status);
    if (status[GAIN_TIMEOUT_BIT])
      fail("gain_timeout kept through a restart");

    finish("gain collision");
  end

endmodule
