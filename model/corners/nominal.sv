// Hoksam model corner: nominal design values
// Written by hand from the design values, not from a simulation. model/parameters.py writes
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
  localparam real CAPACITOR_GAIN_MAIN_NEG = 2.0;
  localparam real CAPACITOR_GAIN_MAIN_POS = 2.0;
  localparam real CAPACITOR_GAIN_AUX_NEG = 2.0;
  localparam real CAPACITOR_GAIN_AUX_POS = 2.0;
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
    case (code)
      5'd0: return -1.6;
      5'd1: return -1.5;
      5'd2: return -1.4;
      5'd3: return -1.3;
      5'd4: return -1.2;
      5'd5: return -1.1;
      5'd6: return -1.0;
      5'd7: return -0.9;
      5'd8: return -0.8;
      5'd9: return -0.7;
      5'd10: return -0.6;
      5'd11: return -0.5;
      5'd12: return -0.4;
      5'd13: return -0.3;
      5'd14: return -0.2;
      5'd15: return -0.1;
      5'd16: return 0.0;
      5'd17: return 0.1;
      5'd18: return 0.2;
      5'd19: return 0.3;
      5'd20: return 0.4;
      5'd21: return 0.5;
      5'd22: return 0.6;
      5'd23: return 0.7;
      5'd24: return 0.8;
      5'd25: return 0.9;
      5'd26: return 1.0;
      5'd27: return 1.1;
      5'd28: return 1.2;
      5'd29: return 1.3;
      5'd30: return 1.4;
      5'd31: return 1.5;
      default: return 0.0;
    endcase
  endfunction

endpackage
