// =============================================================================
// luzrc_p5_pkg.sv     fixed polynomial from B reading to A target
// =============================================================================

package luzrc_p5_pkg;

  // ---------------------------------------------------------------------------
  // Code formats
  // ---------------------------------------------------------------------------

  localparam int CODE_BITS = 14;
  localparam int FRAC_BITS = 8;
  localparam int CODE_MAX  = (1 << CODE_BITS) - 1;

  // ---------------------------------------------------------------------------
  // Fitted range of u, in codes with FRAC_BITS fraction bits
  // ---------------------------------------------------------------------------

  // p5 is evaluated in v = (u - U_MID) / 2**U_SHIFT, so the clamped range must
  // stay within one U_SHIFT step of U_MID to keep |v| <= 1.
  localparam int U_SHIFT = 7;
  localparam int U_MID   = 2025 << FRAC_BITS;
  localparam int U_MIN   = 1900 << FRAC_BITS;
  localparam int U_MAX   = 2150 << FRAC_BITS;

  // ---------------------------------------------------------------------------
  // Coefficients of p5(v), in codes with FRAC_BITS fraction bits
  // ---------------------------------------------------------------------------

  // First cut, to be replaced by the typical-corner fit: a straight line of
  // slope 0.576 code per code (514 / 892 ppm/K, the ratio of the resistor
  // temperature coefficients) through the middle of the range.
  localparam int P0 = 2025 << FRAC_BITS;
  localparam int P1 = 18874;
  localparam int P2 = 0;
  localparam int P3 = 0;
  localparam int P4 = 0;
  localparam int P5 = 0;

endpackage
