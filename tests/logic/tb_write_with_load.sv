// =============================================================================
// tb_write_with_load.sv     register write kept over a preset load
// =============================================================================

`timescale 1ns / 1ps

module tb_write_with_load;

  `include "bench.svh"

  localparam logic [5:0]  TARGET     = 6'h04;
  localparam logic [5:0]  SLOPE      = 6'h13;
  localparam logic [13:0] PRESET     = 14'd3000;
  localparam logic [13:0] WRITTEN    = 14'd1234;
  localparam logic [15:0] NEGATIVE   = 16'hfc40;

  // In the logic the preset load falls on the first edge after reset, before
  // any request has passed the synchroniser, so the register block is run on
  // its own with a load placed on the edges around a write.
  logic        regs_rst_n = 1'b0;
  logic        regs_ack;
  logic [15:0] regs_rdata;
  logic        load           = 1'b0;
  logic        load_gear_hold = 1'b1;

  logic        enable;
  logic        restart;
  logic        gear_hold;
  logic        target_override;
  logic        band_hold;
  logic        cal_skip;
  logic        b_hold;
  logic [13:0] target;
  logic [15:0] a0;
  logic [15:0] a1;
  logic [15:0] c0;
  logic [15:0] c1;
  logic [15:0] drift_slope;
  logic [2:0]  start_gear;
  logic [2:0]  relock_gear;
  logic [3:0]  lock_tolerance;
  logic [4:0]  lock_updates;
  logic [5:0]  loss_threshold;
  logic [6:0]  loss_updates;
  logic        write_band;
  logic        write_fine;
  logic        write_gain;
  logic        write_band_step;
  logic        trim_written;
  logic [9:0]  write_data;

  luzrc_regs regs (
    .clk             (clk_drv),
    .rst_n           (regs_rst_n),
    .reg_req         (reg_req),
    .reg_we          (reg_we),
    .reg_addr        (reg_addr),
    .reg_wdata       (reg_wdata),
    .reg_ack         (regs_ack),
    .reg_rdata       (regs_rdata),
    .load            (load),
    .load_gear_hold  (load_gear_hold),
    .load_target     (PRESET),
    .state           (4'd0),
    .locked          (1'b0),
    .cal_done        (1'b0),
    .cal_fail        (1'b0),
    .cal_single      (1'b0),
    .band_fail       (1'b0),
    .timeout         (1'b0),
    .gain_timeout    (1'b0),
    .b_range         (1'b0),
    .gear            (3'd0),
    .band            (5'd16),
    .fine            (10'd512),
    .theta           (14'd2025),
    .phase_b         (14'd2025),
    .average_b       (22'd0),
    .dtc_gain        (9'd256),
    .gain_lower      (9'd256),
    .gain_upper      (9'd256),
    .gain_reading    (14'd2025),
    .band_step       (10'd0),
    .enable          (enable),
    .restart         (restart),
    .gear_hold       (gear_hold),
    .target_override (target_override),
    .band_hold       (band_hold),
    .cal_skip        (cal_skip),
    .b_hold          (b_hold),
    .target          (target),
    .a0              (a0),
    .a1              (a1),
    .c0              (c0),
    .c1              (c1),
    .drift_slope     (drift_slope),
    .start_gear      (start_gear),
    .relock_gear     (relock_gear),
    .lock_tolerance  (lock_tolerance),
    .lock_updates    (lock_updates),
    .loss_threshold  (loss_threshold),
    .loss_updates    (loss_updates),
    .write_band      (write_band),
    .write_fine      (write_fine),
    .write_gain      (write_gain),
    .write_band_step (write_band_step),
    .trim_written    (trim_written),
    .write_data      (write_data)
  );

  // ---------------------------------------------------------------------------
  // Write with a load on a chosen edge
  // ---------------------------------------------------------------------------

  // The request is raised at a falling edge, and the write is made at the
  // third rising edge after it, where ack rises. The load is held over the
  // rising edge offset from that one, and ack must rise exactly over the
  // load edge when the offset is zero.
  task automatic write_with_load(input string name, input logic [5:0] addr,
                                 input logic [15:0] data, input int offset);
    logic ack_before;
    logic ack_after;
    int   waited;

    regs_rst_n = 1'b0;
    cycles(2);
    @(negedge clk_drv) regs_rst_n = 1'b1;
    cycles(2);

    @(negedge clk_drv);
    reg_addr  = addr;
    reg_we    = 1'b1;
    reg_wdata = data;
    reg_req   = 1'b1;

    for (int i = 1; i <= 4; i++) begin
      @(negedge clk_drv);
      load = i == 2 + offset;
      if (i == 2 + offset)
        ack_before = regs_ack;
      if (i == 3 + offset)
        ack_after = regs_ack;
    end
    load = 1'b0;

    if (offset == 0 && (ack_before || !ack_after))
      fail($sformatf("%s: write not made at the load edge", name));
    if (!regs_ack)
      fail($sformatf("%s: no ack", name));

    reg_req = 1'b0;
    waited  = 0;
    while (regs_ack && waited < HANDSHAKE_CYCLES) begin
      @(negedge clk_drv);
      waited++;
    end
    reg_we = 1'b0;
    if (regs_ack)
      fail($sformatf("%s: ack held", name));
  endtask

  task automatic check(input string name, input string field, input int value,
                       input int expected);
    $display("INFO: %s: %s %0d", name, field, value);
    if (value != expected)
      fail($sformatf("%s: %s is %0d, expected %0d", name, field, value, expected));
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  // A write on the load edge or after it is kept, and one before it is
  // replaced by the load.
  initial begin
    write_with_load("TARGET with the load", TARGET, 16'(WRITTEN), 0);
    check("TARGET with the load", "target", int'(target), int'(WRITTEN));
    check("TARGET with the load", "target_override", int'(target_override), 1);

    write_with_load("TARGET before the load", TARGET, 16'(WRITTEN), 1);
    check("TARGET before the load", "target", int'(target), int'(PRESET));

    write_with_load("TARGET after the load", TARGET, 16'(WRITTEN), -1);
    check("TARGET after the load", "target", int'(target), int'(WRITTEN));

    write_with_load("CONTROL with the load", CONTROL, CAL_SKIP | ENABLE, 0);
    check("CONTROL with the load", "gear_hold", int'(gear_hold), 0);
    check("CONTROL with the load", "target_override", int'(target_override), 0);
    check("CONTROL with the load", "cal_skip", int'(cal_skip), 1);
    check("CONTROL with the load", "enable", int'(enable), 1);

    write_with_load("CONTROL before the load", CONTROL, CAL_SKIP | ENABLE, 1);
    check("CONTROL before the load", "gear_hold", int'(gear_hold), 1);
    check("CONTROL before the load", "target_override", int'(target_override), 1);

    // The load leaves the drift slope alone.
    write_with_load("DTC_GAIN_SLOPE with the load", SLOPE, NEGATIVE, 0);
    check("DTC_GAIN_SLOPE with the load", "drift_slope", int'(drift_slope), int'(NEGATIVE));

    finish("write with load");
  end

endmodule
