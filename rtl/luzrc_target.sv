// =============================================================================
// luzrc_target.sv     A target from the B reading, one multiply a cycle
// =============================================================================

module luzrc_target
  import luzrc_p5_pkg::*;
(
  input  logic               clk,
  input  logic               rst_n,

  input  logic               start,
  input  logic        [21:0] average,
  input  logic signed [15:0] a0,
  input  logic signed [15:0] a1,
  input  logic signed [15:0] c0,
  input  logic signed [15:0] c1,

  output logic        [13:0] theta,
  output logic               clamped,
  output logic               busy
);

  // ---------------------------------------------------------------------------
  // Formats
  // ---------------------------------------------------------------------------

  // average   unsigned Q14.8 codes
  // a0, c0    signed Q13.2 codes
  // a1, c1    signed Q2.14
  // u, y      signed codes with 8 fraction bits
  // v         signed Q2.15, (u - U_MID) / 2**U_SHIFT
  localparam int V_SHIFT = 15 - FRAC_BITS - U_SHIFT;
  localparam int ROUND   = 1 << (FRAC_BITS - 1);

  typedef enum logic [2:0] {
    IDLE,
    MAP,
    HORNER,
    SCALE
  } step_t;

  step_t              step;
  logic        [2:0]  term;
  logic signed [25:0] y;
  logic signed [17:0] v;

  // ---------------------------------------------------------------------------
  // Shared multiplier
  // ---------------------------------------------------------------------------

  logic signed [25:0] operand_a;
  logic signed [17:0] operand_b;
  logic signed [43:0] product;

  always_comb begin
    case (step)
      MAP:     begin operand_a = $signed({4'd0, average}); operand_b = 18'(a1); end
      HORNER:  begin operand_a = y;                        operand_b = v;       end
      default: begin operand_a = y;                        operand_b = 18'(c1); end
    endcase
  end

  assign product = operand_a * operand_b;

  // ---------------------------------------------------------------------------
  // Map, clamp and scale
  // ---------------------------------------------------------------------------

  logic signed [27:0] u;
  logic signed [27:0] u_clamped;
  logic signed [27:0] offset;
  logic signed [25:0] term_coefficient;
  logic signed [27:0] theta_fraction;
  logic signed [27:0] theta_rounded;

  assign u         = 28'(a0) * 28'sd64 + 28'(product >>> 14);
  assign u_clamped = u < 28'(U_MIN) ? 28'(U_MIN) : (u > 28'(U_MAX) ? 28'(U_MAX) : u);
  assign offset    = u_clamped - 28'(U_MID);

  always_comb begin
    case (term)
      3'd0:    term_coefficient = 26'(P0);
      3'd1:    term_coefficient = 26'(P1);
      3'd2:    term_coefficient = 26'(P2);
      3'd3:    term_coefficient = 26'(P3);
      3'd4:    term_coefficient = 26'(P4);
      default: term_coefficient = 26'(P5);
    endcase
  end

  assign theta_fraction = 28'(c0) * 28'sd64 + 28'(product >>> 14);
  assign theta_rounded  = (theta_fraction + 28'(ROUND)) >>> FRAC_BITS;

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step    <= IDLE;
      term    <= 3'd5;
      y       <= 26'sd0;
      v       <= 18'sd0;
      theta   <= 14'(P0 >> FRAC_BITS);
      clamped <= 1'b0;
    end else begin
      case (step)
        IDLE: begin
          if (start)
            step <= MAP;
        end

        MAP: begin
          v       <= V_SHIFT >= 0 ? 18'(offset <<< V_SHIFT) : 18'(offset >>> (-V_SHIFT));
          y       <= 26'(P5);
          term    <= 3'd4;
          clamped <= u != u_clamped;
          step    <= HORNER;
        end

        HORNER: begin
          y <= 26'(product >>> 15) + term_coefficient;
          if (term == 3'd0)
            step <= SCALE;
          else
            term <= term - 3'd1;
        end

        default: begin
          if (theta_rounded < 28'sd0)
            theta <= 14'd0;
          else if (theta_rounded > 28'(CODE_MAX))
            theta <= 14'(CODE_MAX);
          else
            theta <= theta_rounded[13:0];
          step <= IDLE;
        end
      endcase
    end
  end

  assign busy = step != IDLE;

endmodule
