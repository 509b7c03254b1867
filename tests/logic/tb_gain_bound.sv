// =============================================================================
// tb_gain_bound.sv     DTC gain trim bounded in drive cycles
// =============================================================================

`timescale 1ns / 1ps

module tb_gain_bound;

  `include "bench.svh"

  localparam int START_LIMIT = 20000;
  localparam int GAIN_BOUND  = 16384;
  localparam int GAIN_LIMIT  = 40000;
  localparam int WANDER_LOW  = 160;
  localparam int WANDER_HIGH = 360;

  // 4% inside either end of the 512-code trim
  localparam int NEAR_BOTTOM = 20;
  localparam int NEAR_TOP    = 491;

  // Noisy comparisons see the model gain spread uniformly over 8 codes
  // around the centre, so coarse steps near the answer reverse at random.
  localparam int NOISY_LOW   = 100;
  localparam int NOISY_HIGH  = 400;

  int   count;
  logic wander = 1'b0;
  logic noisy  = 1'b0;
  int   centre;

  // The wandering trim turns only when it reaches the far target, so once
  // its steps are down to one code it makes a reversal every 200 steps and
  // never reaches an end.
  always @(negedge clk_drv) begin
    if (wander && int'(dtc_gain) >= WANDER_HIGH)
      cal_gain = WANDER_LOW;
    else if (wander && int'(dtc_gain) <= WANDER_LOW)
      cal_gain = WANDER_HIGH;
    else if (noisy)
      cal_gain = centre + int'(lfsr[9:7]) - 4;
  end

  // ---------------------------------------------------------------------------
  // One calibration from reset
  // ---------------------------------------------------------------------------

  // Both boundaries see the same model gain, so the line is flat.
  task automatic calibrate(input string name, input int gain, input logic wandering,
                           input logic with_noise, input logic expect_fail);
    int          start;
    int          spent;
    logic [15:0] status;

    cal_gain = gain;
    centre   = gain;
    wander   = wandering;
    noisy    = with_noise;
    reset(1'b0);

    for (int boundary = 1; boundary <= 2; boundary++) begin
      wait_for_state(CAL_GAIN, START_LIMIT, count);
      if (state != CAL_GAIN) begin
        fail($sformatf("%s: CAL_GAIN not reached for boundary %0d", name, boundary));
        return;
      end

      start = drive_cycle;
      while (state == CAL_GAIN && drive_cycle - start < GAIN_LIMIT)
        @(negedge clk_drv);
      spent = drive_cycle - start;

      $display("INFO: %s: boundary %0d in CAL_GAIN for %0d drive cycles", name, boundary, spent);
      if (state == CAL_GAIN) begin
        fail($sformatf("%s: boundary %0d still trimming after %0d drive cycles", name, boundary, spent));
        return;
      end
      if (spent > GAIN_BOUND + 4)
        fail($sformatf("%s: boundary %0d took %0d drive cycles, bound %0d", name, boundary, spent,
                       GAIN_BOUND));
    end

    reg_read(STATUS, status);
    $display("INFO: %s: gain %0d, STATUS 0x%04h", name, dtc_gain, status);
    if (!status[CAL_DONE_BIT])
      fail($sformatf("%s: cal_done clear", name));
    if (status[CAL_FAIL] != expect_fail)
      fail($sformatf("%s: cal_fail is %0d", name, status[CAL_FAIL]));
    if (!expect_fail && (int'(dtc_gain) < gain - 1 || int'(dtc_gain) > gain + 1))
      fail($sformatf("%s: gain %0d, expected %0d", name, dtc_gain, gain));
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  // Trims 4% inside either end of the range must still finish.
  initial begin
    calibrate("wandering trim", WANDER_HIGH, 1'b1, 1'b0, 1'b1);
    calibrate("trim near the bottom", NEAR_BOTTOM, 1'b0, 1'b0, 1'b0);
    calibrate("trim near the top", NEAR_TOP, 1'b0, 1'b0, 1'b0);
    calibrate("noisy trim, low", NOISY_LOW, 1'b0, 1'b1, 1'b0);
    calibrate("noisy trim, high", NOISY_HIGH, 1'b0, 1'b1, 1'b0);
    finish("gain bound");
  end

endmodule
