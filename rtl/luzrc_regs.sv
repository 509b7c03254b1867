// =============================================================================
// luzrc_regs.sv     register block with four-phase handshake
// =============================================================================

module luzrc_regs (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        reg_req,
  input  logic        reg_we,
  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic        reg_ack,
  output logic [15:0] reg_rdata,

  input  logic        load,
  input  logic        load_gear_hold,
  input  logic [13:0] load_target,

  input  logic [3:0]  state,
  input  logic        locked,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic        cal_single,
  input  logic        band_fail,
  input  logic        timeout,
  input  logic        gain_timeout,
  input  logic        b_range,
  input  logic [2:0]  gear,
  input  logic [4:0]  band,
  input  logic [9:0]  fine,
  input  logic [13:0] theta,
  input  logic [13:0] phase_b,
  input  logic [21:0] average_b,
  input  logic [8:0]  dtc_gain,
  input  logic [8:0]  gain_lower,
  input  logic [8:0]  gain_upper,
  input  logic [13:0] gain_reading,
  input  logic [9:0]  band_step,

  output logic        enable,
  output logic        restart,
  output logic        gear_hold,
  output logic        target_override,
  output logic        band_hold,
  output logic        cal_skip,
  output logic        b_hold,
  output logic [13:0] target,
  output logic [15:0] a0,
  output logic [15:0] a1,
  output logic [15:0] c0,
  output logic [15:0] c1,
  output logic [15:0] drift_slope,
  output logic [2:0]  start_gear,
  output logic [2:0]  relock_gear,
  output logic [3:0]  lock_tolerance,
  output logic [4:0]  lock_updates,
  output logic [5:0]  loss_threshold,
  output logic [6:0]  loss_updates,

  output logic        write_band,
  output logic        write_fine,
  output logic        write_gain,
  output logic        write_band_step,
  output logic        trim_written,
  output logic [9:0]  write_data
);

  // ---------------------------------------------------------------------------
  // Address map
  // ---------------------------------------------------------------------------

  localparam logic [5:0] CONTROL        = 6'h00;
  localparam logic [5:0] STATUS         = 6'h01;
  localparam logic [5:0] BAND           = 6'h02;
  localparam logic [5:0] FINE           = 6'h03;
  localparam logic [5:0] TARGET         = 6'h04;
  localparam logic [5:0] B_PHASE        = 6'h05;
  localparam logic [5:0] B_AVERAGE      = 6'h06;
  localparam logic [5:0] B_FRACT        = 6'h07;
  localparam logic [5:0] DTC_GAIN       = 6'h08;
  localparam logic [5:0] BAND_STEP      = 6'h09;
  localparam logic [5:0] TRIM_A0        = 6'h0a;
  localparam logic [5:0] TRIM_A1        = 6'h0b;
  localparam logic [5:0] TRIM_C0        = 6'h0c;
  localparam logic [5:0] TRIM_C1        = 6'h0d;
  localparam logic [5:0] GEARS          = 6'h0e;
  localparam logic [5:0] LOCK           = 6'h0f;
  localparam logic [5:0] LOSS           = 6'h10;
  localparam logic [5:0] DTC_GAIN_LOWER = 6'h11;
  localparam logic [5:0] DTC_GAIN_UPPER = 6'h12;
  localparam logic [5:0] DTC_GAIN_SLOPE = 6'h13;
  localparam logic [5:0] DTC_GAIN_B     = 6'h14;

  localparam logic [2:0] GEAR_ONE       = 3'd5;

  // ---------------------------------------------------------------------------
  // Handshake
  // ---------------------------------------------------------------------------

  // Address, direction and data are sampled only after req has passed the
  // synchroniser, and the master holds them until ack rises.
  logic request;
  logic access;

  luzrc_sync request_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (reg_req),
    .q     (request)
  );

  assign access = request && !reg_ack;

  // ---------------------------------------------------------------------------
  // Read data
  // ---------------------------------------------------------------------------

  logic [15:0] read_value;

  always_comb begin
    case (reg_addr)
      CONTROL:        read_value = {9'd0, b_hold, cal_skip, band_hold, target_override, gear_hold, 1'b0,
                                    enable};
      STATUS:         read_value = {1'b0, cal_single, gain_timeout, b_range, timeout, gear, band_fail,
                                    cal_fail, cal_done, locked, state};
      BAND:           read_value = {11'd0, band};
      FINE:           read_value = {6'd0, fine};
      TARGET:         read_value = {2'd0, theta};
      B_PHASE:        read_value = {2'd0, phase_b};
      B_AVERAGE:      read_value = {2'd0, average_b[21:8]};
      B_FRACT:        read_value = {8'd0, average_b[7:0]};
      DTC_GAIN:       read_value = {7'd0, dtc_gain};
      BAND_STEP:      read_value = {6'd0, band_step};
      TRIM_A0:        read_value = a0;
      TRIM_A1:        read_value = a1;
      TRIM_C0:        read_value = c0;
      TRIM_C1:        read_value = c1;
      GEARS:          read_value = {9'd0, relock_gear, 1'b0, start_gear};
      LOCK:           read_value = {7'd0, lock_updates, lock_tolerance};
      LOSS:           read_value = {1'b0, loss_updates, 2'd0, loss_threshold};
      DTC_GAIN_LOWER: read_value = {7'd0, gain_lower};
      DTC_GAIN_UPPER: read_value = {7'd0, gain_upper};
      DTC_GAIN_SLOPE: read_value = drift_slope;
      DTC_GAIN_B:     read_value = {2'd0, gain_reading};
      default:        read_value = 16'd0;
    endcase
  end

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  logic write;

  assign write = access && reg_we;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_ack         <= 1'b0;
      reg_rdata       <= 16'd0;
      enable          <= 1'b1;
      restart         <= 1'b0;
      gear_hold       <= 1'b0;
      target_override <= 1'b0;
      band_hold       <= 1'b0;
      cal_skip        <= 1'b0;
      b_hold          <= 1'b0;
      target          <= 14'd2025;
      a0              <= 16'h0000;
      a1              <= 16'h4000;
      c0              <= 16'h0000;
      c1              <= 16'h4000;
      drift_slope     <= 16'h0000;
      start_gear      <= 3'd0;
      relock_gear     <= 3'd2;
      lock_tolerance  <= 4'd6;
      lock_updates    <= 5'd16;
      loss_threshold  <= 6'd24;
      loss_updates    <= 7'd64;
      write_band      <= 1'b0;
      write_fine      <= 1'b0;
      write_gain      <= 1'b0;
      write_band_step <= 1'b0;
      trim_written    <= 1'b0;
      write_data      <= 10'd0;
    end else begin
      restart         <= 1'b0;
      write_band      <= 1'b0;
      write_fine      <= 1'b0;
      write_gain      <= 1'b0;
      write_band_step <= 1'b0;
      trim_written    <= 1'b0;

      if (access)
        reg_ack <= 1'b1;
      else if (!request)
        reg_ack <= 1'b0;

      if (access && !reg_we)
        reg_rdata <= read_value;

      if (load) begin
        gear_hold       <= load_gear_hold;
        target_override <= 1'b1;
        target          <= load_target;
      end

      if (write) begin
        write_data <= reg_wdata[9:0];
        case (reg_addr)
          CONTROL: begin
            enable          <= reg_wdata[0];
            restart         <= reg_wdata[1];
            gear_hold       <= reg_wdata[2];
            target_override <= reg_wdata[3];
            band_hold       <= reg_wdata[4];
            cal_skip        <= reg_wdata[5];
            b_hold          <= reg_wdata[6];
          end
          BAND:      write_band      <= 1'b1;
          FINE:      write_fine      <= 1'b1;
          DTC_GAIN:  write_gain      <= 1'b1;
          BAND_STEP: write_band_step <= 1'b1;
          TARGET: begin
            target       <= reg_wdata[13:0];
            trim_written <= 1'b1;
          end
          TRIM_A0: begin a0 <= reg_wdata; trim_written <= 1'b1; end
          TRIM_A1: begin a1 <= reg_wdata; trim_written <= 1'b1; end
          TRIM_C0: begin c0 <= reg_wdata; trim_written <= 1'b1; end
          TRIM_C1: begin c1 <= reg_wdata; trim_written <= 1'b1; end
          DTC_GAIN_SLOPE: drift_slope <= reg_wdata;
          // an index above gear 1 would give a zero step, so such a write
          // is refused whole
          GEARS: begin
            if (reg_wdata[2:0] <= GEAR_ONE && reg_wdata[6:4] <= GEAR_ONE) begin
              start_gear  <= reg_wdata[2:0];
              relock_gear <= reg_wdata[6:4];
            end
          end
          LOCK: begin
            lock_tolerance <= reg_wdata[3:0];
            lock_updates   <= reg_wdata[8:4];
          end
          LOSS: begin
            loss_threshold <= reg_wdata[5:0];
            loss_updates   <= reg_wdata[14:8];
          end
          default: ;
        endcase
      end
    end
  end

endmodule
