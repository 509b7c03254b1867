// =============================================================================
// tb_gain_two_boundaries.sv     DTC gain line through two boundary results
// =============================================================================

`timescale 1ns / 1ps

module tb_gain_two_boundaries;

  `include "bench.svh"

  localparam logic [5:0]  TARGET         = 6'h04;
  localparam logic [5:0]  DTC_GAIN       = 6'h08;
  localparam logic [5:0]  DTC_GAIN_LOWER = 6'h11;
  localparam logic [5:0]  DTC_GAIN_UPPER = 6'h12;
  localparam logic [15:0] RESTART        = 16'h0002;
  localparam int          CAL_SINGLE_BIT = 14;

  localparam int START_LIMIT = 80000;
  localparam int GAIN_RESET  = 256;
  localparam int GAIN_TOP    = 511;

  // θ_A 2000 lies 16 codes above the lower boundary and 2040 lies 8 codes
  // below the upper one, so the two start on opposite boundaries.
  localparam int BASE        = 31;
  localparam int LOWER       = BASE;
  localparam int UPPER       = BASE + 1;
  localparam int NEAR_LOWER  = 2000;
  localparam int NEAR_UPPER  = 2040;

  localparam int LOWER_GAIN  = 200;
  localparam int UPPER_GAIN  = 280;
  localparam int BELOW_RANGE = -10;
  localparam int ABOVE_RANGE = 600;
  localparam int WRITTEN     = 400;
  localparam int PRESET      = 333;

  // ---------------------------------------------------------------------------
  // Plant stand-in
  // ---------------------------------------------------------------------------

  // The comparison edge (k, 64) belongs to boundary k + 1, and each boundary
  // has its own gain. A model gain outside 1 to 510 drives the trim into an
  // end. With no_lock_upper set, A decides low while it is held on the upper
  // boundary, so the fine code runs out and that boundary never locks.
  // first_compared is the first boundary whose trim ran.
  int   lower_gain    = LOWER_GAIN;
  int   upper_gain    = UPPER_GAIN;
  logic no_lock_upper = 1'b0;
  int   first_compared;

  always @(sel_st or sel_ph or dtc_cal)
    if (dtc_cal) begin
      cal_gain = int'({sel_st, sel_ph}) + 1 == LOWER ? lower_gain : upper_gain;
      if (first_compared == 0)
        first_compared = int'({sel_st, sel_ph}) + 1;
    end

  always @(state or dut.cal_boundary or no_lock_upper)
    if (no_lock_upper && state == CAL_LOCK && int'(dut.cal_boundary) == UPPER)
      source_a = STUCK_LOW;
    else
      source_a = MODEL;

  int count;

  // ---------------------------------------------------------------------------
  // Expected line
  // ---------------------------------------------------------------------------

  function automatic int line_at(input int lower, input int upper, input int theta);
    real value;
    value = $floor(real'(lower) + real'(upper - lower) * real'(theta - BASE * 64) / 64.0 + 0.5);
    if (value < 0.0)
      return 0;
    if (value > real'(GAIN_TOP))
      return GAIN_TOP;
    return int'(value);
  endfunction

  // ---------------------------------------------------------------------------
  // Calibration from reset or restart
  // ---------------------------------------------------------------------------

  // θ_A comes from TARGET from the start, so both boundaries are known. A
  // restart keeps the trim results of the previous calibration, which a
  // failed boundary must not bring back.
  task automatic calibrate(input string name, input logic from_reset, input int theta,
                           input int at_lower, input int at_upper, input logic upper_locks,
                           output int lower, output int upper, output logic [15:0] status);
    logic [15:0] value;

    lower_gain     = at_lower;
    upper_gain     = at_upper;
    no_lock_upper  = !upper_locks;
    first_compared = 0;
    if (from_reset) begin
      reset(1'b0);
      reg_write(TARGET, 16'(theta));
      reg_write(CONTROL, ENABLE | TARGET_OVERRIDE);
    end else begin
      reg_write(TARGET, 16'(theta));
      reg_write(CONTROL, ENABLE | TARGET_OVERRIDE | RESTART);
    end

    wait_for_state(TRACK, START_LIMIT, count);
    no_lock_upper = 1'b0;
    if (state != TRACK)
      fail($sformatf("%s: TRACK not reached", name));

    reg_read(STATUS, status);
    reg_read(DTC_GAIN_LOWER, value);
    lower = int'(value);
    reg_read(DTC_GAIN_UPPER, value);
    upper = int'(value);
    $display("INFO: %s: theta_A %0d, first boundary %0d, lower %0d, upper %0d, gain %0d, STATUS 0x%04h",
             name, theta_a, first_compared, lower, upper, dtc_gain, status);

    if (!status[CAL_DONE_BIT])
      fail($sformatf("%s: cal_done clear", name));
    if (int'(dtc_gain) != line_at(lower, upper, theta))
      fail($sformatf("%s: gain %0d while tracking, expected %0d", name, dtc_gain,
                     line_at(lower, upper, theta)));
  endtask

  task automatic expect_flags(input string name, input logic [15:0] status, input logic failed,
                              input logic single);
    if (status[CAL_FAIL] != failed)
      fail($sformatf("%s: cal_fail is %0d", name, status[CAL_FAIL]));
    if (status[CAL_SINGLE_BIT] != single)
      fail($sformatf("%s: cal_single is %0d", name, status[CAL_SINGLE_BIT]));
  endtask

  task automatic expect_near(input string name, input string what, input int value, input int wanted);
    if (value < wanted - 1 || value > wanted + 1)
      fail($sformatf("%s: %s %0d, expected %0d", name, what, value, wanted));
  endtask

  // ---------------------------------------------------------------------------
  // Gain at a written θ_A
  // ---------------------------------------------------------------------------

  task automatic expect_gain(input string name, input int theta, input int wanted);
    logic [15:0] value;

    reg_write(TARGET, 16'(theta));
    cycles(2);
    reg_read(DTC_GAIN, value);
    $display("INFO: %s: theta_A %0d, gain %0d, DTC_GAIN %0d", name, theta, dtc_gain, value);
    if (int'(dtc_gain) != wanted)
      fail($sformatf("%s: gain %0d at theta_A %0d, expected %0d", name, dtc_gain, theta, wanted));
    if (int'(value) != int'(dtc_gain))
      fail($sformatf("%s: DTC_GAIN reads %0d with %0d in use", name, value, dtc_gain));
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  initial begin
    int          lower;
    int          upper;
    logic [15:0] status;
    logic [15:0] value;

    // Both boundaries, lower one first. The line is checked on both
    // boundaries, between them, and beyond them up to either clamp.
    calibrate("lower first", 1'b1, NEAR_LOWER, LOWER_GAIN, UPPER_GAIN, 1'b1, lower, upper, status);
    expect_flags("lower first", status, 1'b0, 1'b0);
    if (first_compared != LOWER)
      fail($sformatf("lower first: boundary %0d compared first", first_compared));
    expect_near("lower first", "lower result", lower, LOWER_GAIN);
    expect_near("lower first", "upper result", upper, UPPER_GAIN);

    expect_gain("lower boundary", LOWER * 64, lower);
    expect_gain("upper boundary", UPPER * 64, upper);
    expect_gain("midpoint", LOWER * 64 + 32, line_at(lower, upper, LOWER * 64 + 32));
    expect_gain("quarter step", LOWER * 64 + 16, line_at(lower, upper, LOWER * 64 + 16));
    expect_gain("tie rounded up", LOWER * 64 + 2, line_at(lower, upper, LOWER * 64 + 2));
    expect_gain("fraction rounded up", LOWER * 64 + 43, line_at(lower, upper, LOWER * 64 + 43));
    expect_gain("fraction below the lower boundary", LOWER * 64 - 9, line_at(lower, upper, LOWER * 64 - 9));
    expect_gain("one step above", (UPPER + 1) * 64, line_at(lower, upper, (UPPER + 1) * 64));
    expect_gain("one step below", (LOWER - 1) * 64, line_at(lower, upper, (LOWER - 1) * 64));
    expect_gain("clamp at the top", LOWER * 64 + 320, GAIN_TOP);
    expect_gain("clamp at the bottom", LOWER * 64 - 256, 0);

    // A DTC_GAIN write loads both results, so the line is flat.
    reg_write(DTC_GAIN, 16'(WRITTEN));
    reg_read(DTC_GAIN_LOWER, value);
    if (int'(value) != WRITTEN)
      fail($sformatf("DTC_GAIN write: lower result %0d, expected %0d", value, WRITTEN));
    reg_read(DTC_GAIN_UPPER, value);
    if (int'(value) != WRITTEN)
      fail($sformatf("DTC_GAIN write: upper result %0d, expected %0d", value, WRITTEN));
    expect_gain("DTC_GAIN write, far from the boundaries", LOWER * 64 + 320, WRITTEN);

    // Both boundaries, upper one first
    calibrate("upper first", 1'b1, NEAR_UPPER, LOWER_GAIN, UPPER_GAIN, 1'b1, lower, upper, status);
    expect_flags("upper first", status, 1'b0, 1'b0);
    if (first_compared != UPPER)
      fail($sformatf("upper first: boundary %0d compared first", first_compared));
    expect_near("upper first", "lower result", lower, LOWER_GAIN);
    expect_near("upper first", "upper result", upper, UPPER_GAIN);

    // Both failed after a good calibration, so the line is flat at the
    // reset value.
    calibrate("both trims at an end", 1'b0, NEAR_LOWER, BELOW_RANGE, ABOVE_RANGE, 1'b1, lower, upper,
              status);
    expect_flags("both trims at an end", status, 1'b1, 1'b0);
    if (lower != GAIN_RESET || upper != GAIN_RESET)
      fail($sformatf("both trims at an end: results %0d and %0d, expected %0d", lower, upper,
                     GAIN_RESET));
    expect_gain("both trims at an end", LOWER * 64 + 320, GAIN_RESET);

    // One boundary failed, whose result is replaced by the other's
    calibrate("upper trim at its end", 1'b0, NEAR_LOWER, LOWER_GAIN, ABOVE_RANGE, 1'b1, lower, upper,
              status);
    expect_flags("upper trim at its end", status, 1'b0, 1'b1);
    expect_near("upper trim at its end", "lower result", lower, LOWER_GAIN);
    expect_near("upper trim at its end", "upper result", upper, LOWER_GAIN);
    expect_gain("upper trim at its end", LOWER * 64 + 320, lower);

    calibrate("lower trim at its end", 1'b0, NEAR_UPPER, BELOW_RANGE, UPPER_GAIN, 1'b1, lower, upper,
              status);
    expect_flags("lower trim at its end", status, 1'b0, 1'b1);
    expect_near("lower trim at its end", "lower result", lower, UPPER_GAIN);
    expect_near("lower trim at its end", "upper result", upper, UPPER_GAIN);
    expect_gain("lower trim at its end", LOWER * 64 - 256, upper);

    calibrate("no lock on the upper boundary", 1'b1, NEAR_UPPER, LOWER_GAIN, UPPER_GAIN, 1'b0, lower,
              upper, status);
    expect_flags("no lock on the upper boundary", status, 1'b0, 1'b1);
    if (!status[TIMEOUT_BIT])
      fail("no lock on the upper boundary: timeout clear");
    expect_near("no lock on the upper boundary", "lower result", lower, LOWER_GAIN);
    expect_near("no lock on the upper boundary", "upper result", upper, LOWER_GAIN);

    // A preset loads both results, and the gain in use from the load edge
    // on is the preset gain.
    preset_gain  = 9'(PRESET);
    preset_theta = 14'(LOWER * 64 + 320);
    reset(1'b1);
    wait_for_state(TRACK, 8, count);
    $display("INFO: preset: state %0d, gain %0d at the first falling edge after the load", state, dtc_gain);
    if (state != TRACK || dtc_gain != preset_gain)
      fail($sformatf("preset: state %0d, gain %0d after the load, expected %0d", state, dtc_gain,
                     preset_gain));
    reg_read(DTC_GAIN_LOWER, value);
    if (value != 16'(preset_gain))
      fail($sformatf("preset: lower result %0d, expected %0d", value, preset_gain));
    reg_read(DTC_GAIN_UPPER, value);
    if (value != 16'(preset_gain))
      fail($sformatf("preset: upper result %0d, expected %0d", value, preset_gain));

    finish("gain two boundaries");
  end

endmodule
