// =============================================================================
// tb_gear_index.sv     gear indices above gear 1 are refused
// =============================================================================

`timescale 1ns / 1ps

module tb_gear_index;

  `include "bench.svh"

  localparam logic [15:0] GEARS_RESET = 16'h0020;
  localparam int          GEAR_ONE    = 5;
  localparam int          RUN_CYCLES  = 400;

  // ---------------------------------------------------------------------------
  // GEARS writes
  // ---------------------------------------------------------------------------

  task automatic write_gears(input logic [15:0] data, input logic [15:0] expected);
    logic [15:0] value;

    reg_write(GEARS, data);
    reg_read(GEARS, value);
    if (value != expected)
      fail($sformatf("GEARS write 0x%04h reads 0x%04h, expected 0x%04h", data, value, expected));
  endtask

  // ---------------------------------------------------------------------------
  // Preset gear, then decisions that reverse at every A update
  // ---------------------------------------------------------------------------

  // The gear index may only rise, by one at a reversal, up to gear 1, and the
  // fine code must move at every A update.
  task automatic run_from_preset(input logic [2:0] index);
    int         count;
    logic [2:0] last_gear;
    logic [9:0] last_fine;
    int         still;

    preset_gear      = index;
    preset_gear_hold = 1'b0;
    source_a         = ALTERNATE;
    reset(1'b1);
    cycles(4);

    last_gear = gear;
    still     = 0;
    for (count = 0; count < RUN_CYCLES; count++) begin
      @(posedge clk_drv);
      last_fine = fine;
      @(negedge clk_drv);
      if (gear > GEAR_ONE)
        fail($sformatf("preset gear %0d: gear index %0d", index, gear));
      if (gear < last_gear)
        fail($sformatf("preset gear %0d: gear went from %0d to %0d", index, last_gear, gear));
      if (parity && fine == last_fine)
        still++;
      last_gear = gear;
    end

    if (still != 0)
      fail($sformatf("preset gear %0d: fine code held at %0d of %0d A updates",
                     index, still, RUN_CYCLES / 2));
    if (gear != GEAR_ONE[2:0])
      fail($sformatf("preset gear %0d: ended in gear index %0d", index, gear));
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  initial begin
    reset(1'b0);
    write_gears(16'h0006, GEARS_RESET);
    write_gears(16'h0007, GEARS_RESET);
    write_gears(16'h0060, GEARS_RESET);
    write_gears(16'h0070, GEARS_RESET);
    write_gears(16'h0051, 16'h0051);
    write_gears(16'h0016, 16'h0051);
    write_gears(16'h0065, 16'h0051);
    write_gears(16'h0005, 16'h0005);

    run_from_preset(3'd6);
    run_from_preset(3'd7);
    run_from_preset(3'd0);
    finish("gear index");
  end

endmodule
