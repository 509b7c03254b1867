// =============================================================================
// luzrc_cosim.sv     luzrc_logic wrapped for ngspice d_cosim
// =============================================================================
//
// Simulation only. The d_cosim shim of ngspice sets and reads a port bit as
// (1 << bit) in an int, so no port may be wider than 31 bits, and Verilator
// lists ports by width class first. Every port here is 17 to 31 bits wide, so
// they keep the order below, which is also the order of the d_in and d_out
// lists on the d_cosim instance, each port MSB first.
//
//   d_in   bits    signal
//   0      1       clk_drv
//   1      1       boot                    logic clock pulses before clk_drv runs
//   2      1       rst_n
//   3      1       dec_a
//   4      1       dec_b
//   5      1       reg_req
//   6      1       reg_we
//   7      6       reg_addr[5:0]
//   13     16      reg_wdata[15:0]
//   29     1       preset_en
//   30     1       preset_gear_hold
//   31     3       preset_gear[2:0]        gear index, 0 for 32 steps to 5 for 1
//   34     5       preset_band[4:0]
//   39     10      preset_fine[9:0]
//   49     9       preset_gain[8:0]
//   58     14      preset_theta[13:0]
//   72     14      preset_phase_b[13:0]
//
//   d_out  bits    signal
//   0      5       band[4:0]
//   5      10      fine[9:0]
//   15     5       sel_st[4:0]
//   20     3       sel_ph[2:0]
//   23     6       dtc_code[5:0]
//   29     1       dtc_cal
//   30     9       dtc_gain[8:0]
//   39     1       locked
//   40     1       reg_ack
//   41     16      reg_rdata[15:0]
//   57     3       gear[2:0]
//   60     1       parity                  1 while B's code is applied
//   61     4       state[3:0]
//   65     14      theta_a[13:0]
//   79     14      phase_b[13:0]
//   93     14      phase_b_average[13:0]
//
// The logic is clocked by clk_drv XOR boot, so each boot pulse gives one
// rising edge whatever level clk_drv holds. The model starts with every flop
// at zero, so rst_n must be low over the first boot pulse; two more pulses
// after rst_n rises pass the reset synchroniser, and the first rising edge of
// clk_drv then loads the preset as the logic's starting state, with no drive
// cycle spent on reset. Until that load the codes to the analog blocks show
// the preset values, so a transistor bench starts on its preset codes at once.

module luzrc_cosim (
  input  logic [28:0] control_in,
  input  logic [28:0] preset_in,
  input  logic [27:0] preset_codes_in,
  output logic [28:0] codes_out,
  output logic [27:0] status_out,
  output logic [21:0] loop_out,
  output logic [27:0] phase_out
);

  // ---------------------------------------------------------------------------
  // Input fields
  // ---------------------------------------------------------------------------

  logic        clk_drv;
  logic        boot;
  logic        clock;
  logic        rst_n;
  logic        dec_a;
  logic        dec_b;
  logic        reg_req;
  logic        reg_we;
  logic [5:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        preset_en;
  logic        preset_gear_hold;
  logic [2:0]  preset_gear;
  logic [4:0]  preset_band;
  logic [9:0]  preset_fine;
  logic [8:0]  preset_gain;
  logic [13:0] preset_theta;
  logic [13:0] preset_phase_b;

  assign {clk_drv, boot, rst_n, dec_a, dec_b, reg_req, reg_we, reg_addr, reg_wdata} = control_in;
  assign clock = clk_drv ^ boot;
  assign {preset_en, preset_gear_hold, preset_gear, preset_band, preset_fine, preset_gain} = preset_in;
  assign {preset_theta, preset_phase_b} = preset_codes_in;

  // ---------------------------------------------------------------------------
  // Logic
  // ---------------------------------------------------------------------------

  logic [4:0]  band;
  logic [9:0]  fine;
  logic [4:0]  sel_st;
  logic [2:0]  sel_ph;
  logic [5:0]  dtc_code;
  logic        dtc_cal;
  logic [8:0]  dtc_gain;
  logic        locked;
  logic        reg_ack;
  logic [15:0] reg_rdata;
  logic [2:0]  gear;
  logic        parity;
  logic [3:0]  state;
  logic [13:0] theta_a;
  logic [13:0] phase_b;
  logic [13:0] phase_b_average;

  luzrc_logic logic_core (
    .clk_drv          (clock),
    .rst_n            (rst_n),
    .dec_a            (dec_a),
    .dec_b            (dec_b),
    .reg_req          (reg_req),
    .reg_we           (reg_we),
    .reg_addr         (reg_addr),
    .reg_wdata        (reg_wdata),
    .reg_ack          (reg_ack),
    .reg_rdata        (reg_rdata),
    .preset_en        (preset_en),
    .preset_gear_hold (preset_gear_hold),
    .preset_gear      (preset_gear),
    .preset_band      (preset_band),
    .preset_fine      (preset_fine),
    .preset_gain      (preset_gain),
    .preset_theta     (preset_theta),
    .preset_phase_b   (preset_phase_b),
    .band             (band),
    .fine             (fine),
    .sel_st           (sel_st),
    .sel_ph           (sel_ph),
    .dtc_code         (dtc_code),
    .dtc_cal          (dtc_cal),
    .dtc_gain         (dtc_gain),
    .locked           (locked),
    .gear             (gear),
    .parity           (parity),
    .state            (state),
    .theta_a          (theta_a),
    .phase_b          (phase_b),
    .phase_b_average  (phase_b_average)
  );

  // ---------------------------------------------------------------------------
  // Preset codes before the load
  // ---------------------------------------------------------------------------

  logic left_idle;
  logic show_preset;

  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n)
      left_idle <= 1'b0;
    else if (state != 4'd0)
      left_idle <= 1'b1;
  end

  assign show_preset = preset_en && !left_idle && state == 4'd0;

  // ---------------------------------------------------------------------------
  // Output fields
  // ---------------------------------------------------------------------------

  assign codes_out  = show_preset ? {preset_band, preset_fine, preset_theta}
                                  : {band, fine, sel_st, sel_ph, dtc_code};
  assign status_out = {dtc_cal, show_preset ? preset_gain : dtc_gain, locked, reg_ack, reg_rdata};
  assign loop_out   = {gear, parity, state, theta_a};
  assign phase_out  = {phase_b, phase_b_average};

endmodule
