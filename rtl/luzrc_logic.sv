// =============================================================================
// luzrc_logic.sv     luzrc loop logic on the drive clock
// =============================================================================

module luzrc_logic (
  input  logic        clk_drv,
  input  logic        rst_n,
  input  logic        dec_a,
  input  logic        dec_b,

  input  logic        reg_req,
  input  logic        reg_we,
  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic        reg_ack,
  output logic [15:0] reg_rdata,

  input  logic        preset_en,
  input  logic        preset_gear_hold,
  input  logic [2:0]  preset_gear,
  input  logic [4:0]  preset_band,
  input  logic [9:0]  preset_fine,
  input  logic [8:0]  preset_gain,
  input  logic [13:0] preset_theta,
  input  logic [13:0] preset_phase_b,

  output logic [4:0]  band,
  output logic [9:0]  fine,
  output logic [4:0]  sel_st,
  output logic [2:0]  sel_ph,
  output logic [5:0]  dtc_code,
  output logic        dtc_cal,
  output logic [8:0]  dtc_gain,
  output logic        locked,

  output logic [2:0]  gear,
  output logic        parity,
  output logic [3:0]  state,
  output logic [13:0] theta_a,
  output logic [13:0] phase_b,
  output logic [13:0] phase_b_average
);

  // ---------------------------------------------------------------------------
  // Reset and preset
  // ---------------------------------------------------------------------------

  logic rst_sync_n;
  logic started;
  logic preset_load;

  luzrc_reset_sync reset_sync (
    .clk        (clk_drv),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  always_ff @(posedge clk_drv or negedge rst_sync_n) begin
    if (!rst_sync_n)
      started <= 1'b0;
    else
      started <= 1'b1;
  end

  assign preset_load = preset_en && !started;

  // ---------------------------------------------------------------------------
  // Time sharing
  // ---------------------------------------------------------------------------

  // The decisions are read without a synchroniser. They were latched at the
  // target edge, between 30 and 70 degrees, and the edge that reads them is
  // at 180 degrees.
  logic update_a;
  logic update_b;

  assign update_a = started && !parity;
  assign update_b = started && parity;

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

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

  logic        cal_done;
  logic        cal_fail;
  logic        cal_single;
  logic        band_fail;
  logic        timeout;
  logic        gain_timeout;
  logic        b_range;
  logic [9:0]  band_step;
  logic [21:0] average_b;
  logic [8:0]  gain_lower;
  logic [8:0]  gain_upper;
  logic [13:0] gain_reading;
  logic [15:0] drift_slope;

  luzrc_regs regs (
    .clk             (clk_drv),
    .rst_n           (rst_sync_n),
    .reg_req         (reg_req),
    .reg_we          (reg_we),
    .reg_addr        (reg_addr),
    .reg_wdata       (reg_wdata),
    .reg_ack         (reg_ack),
    .reg_rdata       (reg_rdata),
    .load            (preset_load),
    .load_gear_hold  (preset_gear_hold),
    .load_target     (preset_theta),
    .state           (state),
    .locked          (locked),
    .cal_done        (cal_done),
    .cal_fail        (cal_fail),
    .cal_single      (cal_single),
    .band_fail       (band_fail),
    .timeout         (timeout),
    .gain_timeout    (gain_timeout),
    .b_range         (b_range),
    .gear            (gear),
    .band            (band),
    .fine            (fine),
    .theta           (theta_a),
    .phase_b         (phase_b),
    .average_b       (average_b),
    .dtc_gain        (dtc_gain),
    .gain_lower      (gain_lower),
    .gain_upper      (gain_upper),
    .gain_reading    (gain_reading),
    .band_step       (band_step),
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
  // Sequencer
  // ---------------------------------------------------------------------------

  logic        fine_run;
  logic        fine_track;
  logic        seq_fine_load;
  logic [9:0]  seq_fine_value;
  logic [2:0]  seq_fine_gear;
  logic        b_run;
  logic        b_long;
  logic        b_restart;
  logic        b_coarse;
  logic        target_update;
  logic        cal_target;
  logic        cal_compare;
  logic [7:0]  cal_boundary;
  logic [7:0]  cal_base;
  logic        cal_upper;
  logic        gain_start;
  logic        gain_abort;
  logic        gain_finish;
  logic        gain_keep_lower;
  logic        gain_keep_upper;
  logic        gain_done;
  logic        gain_fail;
  logic        settled;
  logic        handover_up;
  logic        handover_down;
  logic        average_valid;
  logic        average_steady;
  logic        reading_clamped;

  luzrc_sequencer sequencer (
    .clk             (clk_drv),
    .rst_n           (rst_sync_n),
    .update_a        (update_a),
    .dec_a           (dec_a),
    .enable          (enable),
    .restart         (restart),
    .trim_written    (trim_written),
    .band_hold       (band_hold),
    .cal_skip        (cal_skip),
    .start_gear      (start_gear),
    .relock_gear     (relock_gear),
    .load            (preset_load),
    .load_band       (preset_band),
    .write_band      (write_band),
    .write_band_step (write_band_step),
    .write_data      (write_data),
    .fine            (fine),
    .settled         (settled),
    .handover_up     (handover_up),
    .handover_down   (handover_down),
    .average         (average_b),
    .average_valid   (average_valid),
    .average_steady  (average_steady),
    .theta_sel       (theta_a[13:6]),
    .theta_upper     (theta_a[5]),
    .gain_done       (gain_done),
    .gain_fail       (gain_fail),
    .reading_clamped (reading_clamped),
    .state           (state),
    .band            (band),
    .band_step       (band_step),
    .fine_run        (fine_run),
    .fine_track      (fine_track),
    .fine_load       (seq_fine_load),
    .fine_load_value (seq_fine_value),
    .fine_load_gear  (seq_fine_gear),
    .b_run           (b_run),
    .b_long          (b_long),
    .b_restart       (b_restart),
    .b_coarse        (b_coarse),
    .target_update   (target_update),
    .cal_target      (cal_target),
    .cal_compare     (cal_compare),
    .cal_boundary    (cal_boundary),
    .cal_base        (cal_base),
    .cal_upper       (cal_upper),
    .gain_start      (gain_start),
    .gain_abort      (gain_abort),
    .gain_finish     (gain_finish),
    .gain_keep_lower (gain_keep_lower),
    .gain_keep_upper (gain_keep_upper),
    .cal_done        (cal_done),
    .cal_fail        (cal_fail),
    .cal_single      (cal_single),
    .band_fail       (band_fail),
    .timeout         (timeout),
    .gain_timeout    (gain_timeout),
    .b_range         (b_range)
  );

  // ---------------------------------------------------------------------------
  // Fine loop
  // ---------------------------------------------------------------------------

  luzrc_fine_loop fine_loop (
    .clk            (clk_drv),
    .rst_n          (rst_sync_n),
    .update         (update_a),
    .dec            (dec_a),
    .run            (fine_run),
    .track          (fine_track),
    .gear_hold      (gear_hold),
    .load           (preset_load || seq_fine_load),
    .load_fine      (preset_load ? preset_fine : seq_fine_value),
    .load_gear      (preset_load ? preset_gear : seq_fine_gear),
    .write          (write_fine),
    .write_fine     (write_data[9:0]),
    .band           (band),
    .band_step      (band_step),
    .lock_tolerance (lock_tolerance),
    .lock_updates   (lock_updates),
    .loss_threshold (loss_threshold),
    .loss_updates   (loss_updates),
    .relock_gear    (relock_gear),
    .fine           (fine),
    .gear           (gear),
    .settled        (settled),
    .handover_up    (handover_up),
    .handover_down  (handover_down)
  );

  // With B's reading outside p5's fitted range the A target sits at its
  // clamp instead of following temperature, so locked is withheld while the
  // target comes from the polynomial.
  assign locked = settled && fine_track && !(reading_clamped && !target_override);

  // ---------------------------------------------------------------------------
  // B tracking and A target
  // ---------------------------------------------------------------------------

  luzrc_b_track b_track (
    .clk           (clk_drv),
    .rst_n         (rst_sync_n),
    .update        (update_b),
    .dec           (dec_b),
    .run           (b_run && !b_hold),
    .long_window   (b_long),
    .restart       (b_restart),
    .coarse        (b_coarse),
    .load          (preset_load),
    .load_phase    (preset_phase_b),
    .phase         (phase_b),
    .average       (average_b),
    .average_valid (average_valid),
    .average_steady (average_steady)
  );

  logic [13:0] theta_fit;
  logic        target_busy;
  logic        target_pending;

  luzrc_target target_path (
    .clk     (clk_drv),
    .rst_n   (rst_sync_n),
    .start   (target_pending && !target_busy),
    .average (average_b),
    .a0      (a0),
    .a1      (a1),
    .c0      (c0),
    .c1      (c1),
    .theta   (theta_fit),
    .clamped (reading_clamped),
    .busy    (target_busy)
  );

  always_ff @(posedge clk_drv or negedge rst_sync_n) begin
    if (!rst_sync_n)
      target_pending <= 1'b0;
    else if (target_update || trim_written)
      target_pending <= 1'b1;
    else if (!target_busy)
      target_pending <= 1'b0;
  end

  assign theta_a         = target_override ? target : theta_fit;
  assign phase_b_average = average_b[21:8];

  // ---------------------------------------------------------------------------
  // DTC gain
  // ---------------------------------------------------------------------------

  // A DTC_GAIN write or a preset loads both boundary results, so the gain
  // in use is the loaded value at every θ_A until the B reading moves.
  luzrc_dtc_cal dtc_cal_loop (
    .clk            (clk_drv),
    .rst_n          (rst_sync_n),
    .start          (gain_start),
    .run            (cal_compare),
    .update         (update_b),
    .dec            (dec_a),
    .abort          (gain_abort),
    .upper_boundary (cal_upper),
    .finish         (gain_finish),
    .keep_lower     (gain_keep_lower),
    .keep_upper     (gain_keep_upper),
    .base           (cal_base),
    .theta          (theta_a),
    .reading        (phase_b_average),
    .drift_slope    (drift_slope),
    .load           (preset_load || write_gain),
    .load_gain      (preset_load ? preset_gain : write_data[8:0]),
    .load_reading   (preset_load ? preset_phase_b : phase_b_average),
    .gain           (dtc_gain),
    .gain_lower     (gain_lower),
    .gain_upper     (gain_upper),
    .cal_reading    (gain_reading),
    .done           (gain_done),
    .fail           (gain_fail)
  );

  // ---------------------------------------------------------------------------
  // Target edge codes
  // ---------------------------------------------------------------------------

  // Codes set at the edge that ends a cycle hold through the next one. Even
  // cycles carry A's target and odd cycles B's, or the calibration edges
  // (k + 1, 0) and (k, 64) while the gain is trimmed.
  logic [13:0] code;

  always_ff @(posedge clk_drv or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      parity  <= 1'b0;
      code    <= 14'd2025;
      dtc_cal <= 1'b0;
    end else if (preset_load) begin
      parity  <= 1'b0;
      code    <= preset_theta;
      dtc_cal <= 1'b0;
    end else if (!parity) begin
      parity  <= 1'b1;
      code    <= cal_compare ? {cal_boundary - 8'd1, 6'd63} : phase_b;
      dtc_cal <= cal_compare;
    end else begin
      parity  <= 1'b0;
      code    <= cal_target ? {cal_boundary, 6'd0} : theta_a;
      dtc_cal <= 1'b0;
    end
  end

  assign sel_st   = code[13:9];
  assign sel_ph   = code[8:6];
  assign dtc_code = code[5:0];

endmodule
