// =============================================================================
// bench.svh     shared logic testbench body, included in each module
// =============================================================================

// -----------------------------------------------------------------------------
// Design under test
// -----------------------------------------------------------------------------

localparam logic [5:0] CONTROL   = 6'h00;
localparam logic [5:0] STATUS    = 6'h01;
localparam logic [5:0] FINE      = 6'h03;
localparam logic [5:0] BAND_STEP = 6'h09;
localparam logic [5:0] TRIM_A0   = 6'h0a;
localparam logic [5:0] GEARS     = 6'h0e;

localparam logic [15:0] ENABLE          = 16'h0001;
localparam logic [15:0] GEAR_HOLD       = 16'h0004;
localparam logic [15:0] TARGET_OVERRIDE = 16'h0008;
localparam logic [15:0] CAL_SKIP        = 16'h0020;
localparam logic [15:0] B_HOLD          = 16'h0040;

localparam int LOCKED_BIT   = 4;
localparam int CAL_DONE_BIT = 5;
localparam int CAL_FAIL     = 6;
localparam int BAND_FAIL    = 7;
localparam int TIMEOUT_BIT  = 11;
localparam int B_RANGE_BIT  = 12;

localparam logic [3:0] IDLE      = 4'd0;
localparam logic [3:0] SEARCH    = 4'd2;
localparam logic [3:0] ACQUIRE   = 4'd3;
localparam logic [3:0] CAL_LOCK  = 4'd5;
localparam logic [3:0] CAL_GAIN  = 4'd6;
localparam logic [3:0] REACQUIRE = 4'd7;
localparam logic [3:0] TRACK     = 4'd8;

localparam int HANDSHAKE_CYCLES = 16;

logic        clk_drv = 1'b0;
logic        rst_n   = 1'b0;
logic        dec_a   = 1'b0;
logic        dec_b   = 1'b0;
logic        reg_req = 1'b0;
logic        reg_we  = 1'b0;
logic [5:0]  reg_addr  = 6'd0;
logic [15:0] reg_wdata = 16'd0;
logic        reg_ack;
logic [15:0] reg_rdata;

logic        preset_en        = 1'b0;
logic        preset_gear_hold = 1'b0;
logic [2:0]  preset_gear      = 3'd0;
logic [4:0]  preset_band      = 5'd16;
logic [9:0]  preset_fine      = 10'd512;
logic [8:0]  preset_gain      = 9'd256;
logic [13:0] preset_theta     = 14'd2025;
logic [13:0] preset_phase_b   = 14'd2025;

logic [4:0]  band;
logic [9:0]  fine;
logic [4:0]  sel_st;
logic [2:0]  sel_ph;
logic [5:0]  dtc_code;
logic        dtc_cal;
logic [8:0]  dtc_gain;
logic        locked;
logic [2:0]  gear;
logic        parity;
logic [3:0]  state;
logic [13:0] theta_a;
logic [13:0] phase_b;
logic [13:0] phase_b_average;

luzrc_logic dut (.*);

always #571 clk_drv = ~clk_drv;

int drive_cycle = 0;

always @(posedge clk_drv)
  drive_cycle++;

// -----------------------------------------------------------------------------
// Decision models
// -----------------------------------------------------------------------------

// A sees the DCO as band * A_BAND_CODES + fine against a_lock, the gain
// calibration sees the DTC gain against cal_gain, and B sees its code
// against b_lock. Decisions change at the falling edge, well away from the
// rising edge that reads them.
typedef enum logic [2:0] {MODEL, STUCK_LOW, STUCK_HIGH, RANDOM, ALTERNATE} source_t;

localparam int A_BAND_CODES = 350;

source_t source_a = MODEL;
source_t source_b = MODEL;
int      a_lock   = 16 * A_BAND_CODES + 600;
int      b_lock   = 2100;
int      cal_gain = 280;
logic [15:0] lfsr = 16'hace1;

always @(negedge clk_drv) begin
  lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};

  case (source_a)
    MODEL:      dec_a <= dtc_cal ? int'(dtc_gain) > cal_gain
                                 : int'(band) * A_BAND_CODES + int'(fine) < a_lock;
    STUCK_LOW:  dec_a <= 1'b0;
    STUCK_HIGH: dec_a <= 1'b1;
    RANDOM:     dec_a <= lfsr[0];
    default:    if (!parity) dec_a <= ~dec_a;
  endcase

  case (source_b)
    MODEL:      dec_b <= int'(phase_b) > b_lock;
    STUCK_LOW:  dec_b <= 1'b0;
    STUCK_HIGH: dec_b <= 1'b1;
    RANDOM:     dec_b <= lfsr[7];
    default:    if (parity) dec_b <= ~dec_b;
  endcase
end

// -----------------------------------------------------------------------------
// Checks
// -----------------------------------------------------------------------------

int failures = 0;

task automatic fail(input string message);
  failures++;
  $display("FAIL: %s", message);
endtask

task automatic finish(input string name);
  if (failures == 0)
    $display("PASS: %s", name);
  $finish;
endtask

task automatic cycles(input int count);
  repeat (count) @(posedge clk_drv);
endtask

// Waits at most limit drive cycles and returns the count.
task automatic wait_for_state(input logic [3:0] wanted, input int limit, output int count);
  count = 0;
  while (state != wanted && count < limit) begin
    @(negedge clk_drv);
    count++;
  end
endtask

task automatic wait_for_lock(input logic wanted, input int limit, output int count);
  count = 0;
  while (locked != wanted && count < limit) begin
    @(negedge clk_drv);
    count++;
  end
endtask

task automatic reset(input logic preset);
  rst_n     = 1'b0;
  preset_en = preset;
  cycles(2);
  @(negedge clk_drv) rst_n = 1'b1;
endtask

// -----------------------------------------------------------------------------
// Register handshake
// -----------------------------------------------------------------------------

task automatic handshake(input logic write, input logic [5:0] addr,
                         input logic [15:0] data, output logic [15:0] value);
  int waited;

  @(negedge clk_drv);
  reg_addr  = addr;
  reg_we    = write;
  reg_wdata = data;
  reg_req   = 1'b1;

  waited = 0;
  while (!reg_ack && waited < HANDSHAKE_CYCLES) begin
    @(negedge clk_drv);
    waited++;
  end
  if (!reg_ack)
    fail($sformatf("no ack for address 0x%02h", addr));
  value   = reg_rdata;
  reg_req = 1'b0;

  waited = 0;
  while (reg_ack && waited < HANDSHAKE_CYCLES) begin
    @(negedge clk_drv);
    waited++;
  end
  if (reg_ack)
    fail($sformatf("ack held for address 0x%02h", addr));
  reg_we = 1'b0;
endtask

task automatic reg_write(input logic [5:0] addr, input logic [15:0] data);
  logic [15:0] unused;
  handshake(1'b1, addr, data, unused);
endtask

task automatic reg_read(input logic [5:0] addr, output logic [15:0] value);
  handshake(1'b0, addr, 16'd0, value);
endtask
