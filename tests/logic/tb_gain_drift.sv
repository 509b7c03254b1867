// =============================================================================
// tb_gain_drift.sv     DTC gain moved with the B reading
// =============================================================================

`timescale 1ns / 1ps

module tb_gain_drift;

  `include "bench.svh"

  localparam logic [5:0] TARGET         = 6'h04;
  localparam logic [5:0] B_AVERAGE      = 6'h06;
  localparam logic [5:0] DTC_GAIN       = 6'h08;
  localparam logic [5:0] DTC_GAIN_LOWER = 6'h11;
  localparam logic [5:0] DTC_GAIN_UPPER = 6'h12;
  localparam logic [5:0] DTC_GAIN_SLOPE = 6'h13;
  localparam logic [5:0] DTC_GAIN_B     = 6'h14;

  localparam int START_LIMIT = 80000;
  localparam int GAIN_TOP    = 511;

  // θ_A 2000 lies 16 codes above the lower boundary (31, 0), so with
  // results near 200 and 280 the line gives about 220 there.
  localparam int BASE        = 31;
  localparam int THETA       = 2000;
  localparam int LOWER_GAIN  = 200;
  localparam int UPPER_GAIN  = 280;
  localparam int CAL_READING = 2100;

  // slopes in Q2.14 gain codes a B code
  localparam logic [15:0] RISING  = 16'h1800;
  localparam logic [15:0] FALLING = 16'he800;
  localparam logic [15:0] STEEP   = 16'h6000;

  // ---------------------------------------------------------------------------
  // Plant stand-in
  // ---------------------------------------------------------------------------

  // The comparison edge (k, 64) belongs to boundary k + 1, and each
  // boundary has its own gain.
  always @(sel_st or sel_ph or dtc_cal)
    if (dtc_cal)
      cal_gain = int'({sel_st, sel_ph}) + 1 == BASE ? LOWER_GAIN : UPPER_GAIN;

  int count;
  int lower;
  int upper;
  int reference;

  // ---------------------------------------------------------------------------
  // Expected gain
  // ---------------------------------------------------------------------------

  // The line and the drift term are added before one rounding, halves up.
  function automatic int expected(input int theta, input logic [15:0] slope, input int reading);
    real value;
    value = real'(lower) + real'(upper - lower) * real'(theta - BASE * 64) / 64.0
            + real'($signed(slope)) / 16384.0 * real'(reading - reference);
    value = $floor(value + 0.5);
    if (value < 0.0)
      return 0;
    if (value > real'(GAIN_TOP))
      return GAIN_TOP;
    return int'(value);
  endfunction

  // ---------------------------------------------------------------------------
  // B reading at a chosen code
  // ---------------------------------------------------------------------------

  // B steps one code an odd cycle while tracking and then alternates
  // between b_lock and the code above, so every long average after that
  // has b_lock as its integer part. Two averages are allowed after the
  // move.
  task automatic move_reading(input string name, input int reading);
    logic [15:0] value;
    int          distance;

    distance = reading > b_lock ? reading - b_lock : b_lock - reading;
    b_lock   = reading;
    cycles(2 * distance + 3 * 512);
    reg_read(B_AVERAGE, value);
    if (int'(value) != reading)
      fail($sformatf("%s: B_AVERAGE %0d, expected %0d", name, value, reading));
  endtask

  task automatic expect_gain(input string name, input int wanted);
    logic [15:0] value;

    cycles(2);
    reg_read(DTC_GAIN, value);
    $display("INFO: %s: theta_A %0d, B reading %0d, gain %0d, DTC_GAIN %0d, expected %0d", name,
             theta_a, phase_b_average, dtc_gain, value, wanted);
    if (int'(dtc_gain) != wanted)
      fail($sformatf("%s: gain %0d, expected %0d", name, dtc_gain, wanted));
    if (int'(value) != int'(dtc_gain))
      fail($sformatf("%s: DTC_GAIN reads %0d with %0d in use", name, value, dtc_gain));
  endtask

  task automatic write_slope(input logic [15:0] slope);
    logic [15:0] value;

    reg_write(DTC_GAIN_SLOPE, slope);
    reg_read(DTC_GAIN_SLOPE, value);
    if (value != slope)
      fail($sformatf("DTC_GAIN_SLOPE reads 0x%04h after a write of 0x%04h", value, slope));
  endtask

  task automatic expect_reference(input string name, input int wanted);
    logic [15:0] value;

    reg_read(DTC_GAIN_B, value);
    $display("INFO: %s: DTC_GAIN_B %0d", name, value);
    if (int'(value) != wanted)
      fail($sformatf("%s: DTC_GAIN_B %0d, expected %0d", name, value, wanted));
    reference = int'(value);
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  initial begin
    logic [15:0] value;

    // calibration at B code 2100 with no drift slope
    b_lock = CAL_READING;
    reset(1'b0);
    reg_write(TARGET, 16'(THETA));
    reg_write(CONTROL, ENABLE | TARGET_OVERRIDE);
    wait_for_state(TRACK, START_LIMIT, count);
    if (state != TRACK)
      fail("TRACK not reached");

    reg_read(DTC_GAIN_LOWER, value);
    lower = int'(value);
    reg_read(DTC_GAIN_UPPER, value);
    upper = int'(value);
    $display("INFO: calibrated: lower %0d, upper %0d", lower, upper);
    if (lower < LOWER_GAIN - 1 || lower > LOWER_GAIN + 1 || upper < UPPER_GAIN - 1 ||
        upper > UPPER_GAIN + 1)
      fail($sformatf("results %0d and %0d, expected %0d and %0d", lower, upper, LOWER_GAIN,
                     UPPER_GAIN));
    expect_reference("calibrated", CAL_READING);
    reg_read(DTC_GAIN_SLOPE, value);
    if (value != 16'h0000)
      fail($sformatf("DTC_GAIN_SLOPE reads 0x%04h after reset", value));

    move_reading("no slope", CAL_READING + 40);
    expect_gain("no slope, 40 codes above", expected(THETA, 16'h0000, CAL_READING));

    // Known answers on either side of the calibration reading. A slope of
    // the wrong sign swaps the two.
    write_slope(RISING);
    move_reading("rising slope", CAL_READING);
    expect_gain("rising slope, at the calibration", expected(THETA, RISING, CAL_READING));
    move_reading("rising slope", CAL_READING + 40);
    expect_gain("rising slope, 40 codes above", expected(THETA, RISING, CAL_READING + 40));
    if (int'(dtc_gain) != expected(THETA, 16'h0000, CAL_READING) + 15)
      fail($sformatf("rising slope, 40 codes above: gain %0d, not 15 codes above the line",
                     dtc_gain));
    move_reading("rising slope", CAL_READING - 40);
    expect_gain("rising slope, 40 codes below", expected(THETA, RISING, CAL_READING - 40));
    if (int'(dtc_gain) != expected(THETA, 16'h0000, CAL_READING) - 15)
      fail($sformatf("rising slope, 40 codes below: gain %0d, not 15 codes below the line",
                     dtc_gain));

    write_slope(FALLING);
    expect_gain("falling slope, 40 codes below", expected(THETA, FALLING, CAL_READING - 40));

    // Halves round up on both sides, and the line and the drift are
    // rounded together: 0.25 + 2.25 rounds to 3, not 2.
    write_slope(RISING);
    move_reading("tie above", CAL_READING + 4);
    expect_gain("tie above", expected(THETA, RISING, CAL_READING + 4));
    move_reading("tie below", CAL_READING - 4);
    expect_gain("tie below", expected(THETA, RISING, CAL_READING - 4));
    reg_write(TARGET, 16'(THETA + 1));
    wait_for_state(TRACK, START_LIMIT, count);
    move_reading("one rounding", CAL_READING + 6);
    expect_gain("one rounding", expected(THETA + 1, RISING, CAL_READING + 6));
    reg_write(TARGET, 16'(THETA));
    wait_for_state(TRACK, START_LIMIT, count);

    // clamps at both ends
    write_slope(STEEP);
    move_reading("clamp at the top", CAL_READING + 200);
    expect_gain("clamp at the top", GAIN_TOP);
    move_reading("clamp at the bottom", CAL_READING - 200);
    expect_gain("clamp at the bottom", 0);

    // A DTC_GAIN write takes the B reading with it, so the written gain is
    // in use at once and then drifts from there.
    reg_write(DTC_GAIN, 16'd300);
    lower = 300;
    upper = 300;
    expect_reference("DTC_GAIN write", CAL_READING - 200);
    expect_gain("DTC_GAIN write", 300);
    move_reading("after the DTC_GAIN write", CAL_READING - 180);
    expect_gain("after the DTC_GAIN write", 330);

    // A preset takes the preset B code, and the slope returns to zero.
    preset_gain    = 9'd333;
    preset_phase_b = 14'd2222;
    reset(1'b1);
    wait_for_state(TRACK, 8, count);
    if (state != TRACK || int'(dtc_gain) != 333)
      fail($sformatf("preset: state %0d, gain %0d after the load, expected 333", state, dtc_gain));
    expect_reference("preset", 2222);
    reg_read(DTC_GAIN_SLOPE, value);
    if (value != 16'h0000)
      fail($sformatf("preset: DTC_GAIN_SLOPE reads 0x%04h after reset", value));

    finish("gain drift");
  end

endmodule
