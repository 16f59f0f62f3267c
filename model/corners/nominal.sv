// Hoksam model corner: nominal design values
// Written by hand from the design values, not from a simulation. benches/model.py writes
// the corner files from the block benches.

package hoksam_corner;

  // Corner
  localparam string CORNER = "nominal";

  // Input
  localparam real INPUT_LOADING = 1.0;
  localparam real LAG_AUX = 0.0;
  localparam real LAG_FLASH = 0.0;

  // Flash
  localparam real THRESHOLD_OFFSET_M3 = 0.0;
  localparam real THRESHOLD_OFFSET_M1 = 0.0;
  localparam real THRESHOLD_OFFSET_P1 = 0.0;
  localparam real THRESHOLD_OFFSET_P3 = 0.0;

  // Channels
  localparam real CAPACITOR_GAIN_MAIN = 2.0;
  localparam real CAPACITOR_GAIN_AUX = 2.0;
  localparam real OFFSET_MAIN = 0.0;
  localparam real OFFSET_AUX = 0.0;
  localparam real REFERENCE_GAIN_MAIN_POS = 1.0;
  localparam real REFERENCE_GAIN_MAIN_NEG = 1.0;
  localparam real REFERENCE_GAIN_AUX_POS = 1.0;
  localparam real REFERENCE_GAIN_AUX_NEG = 1.0;

  // OTA
  localparam real LOOP_GAIN = 1.0e6;
  localparam real BETA_GBW_HZ = 30.0e6;
  localparam real PHASE_MARGIN_DEG = 80.0;
  localparam real OUTPUT_SWING = 1.0;

  // Noise, input-referred rms
  localparam real NOISE_MAIN = 0.0;
  localparam real NOISE_AUX = 0.0;

  // Trim table
  // Give the auxiliary ratio's error by code, in percent.
  function automatic real ratio_error_pct(input logic [4:0] code);
    return 0.1 * (real'(code) - 16.0);
  endfunction

endpackage
