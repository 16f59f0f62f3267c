// Hoksam model corner: ff_hot
// Written by model/parameters.py from block decks at ff_hot on signoff's netlist. Do not edit by hand.

package hoksam_corner;

  localparam string CORNER = "ff_hot";

  localparam real INPUT_LOADING = 0.991751;
  localparam real LAG_AUX = -7.375110000000001e-12;
  localparam real LAG_FLASH = -8.25385e-11;
  localparam real THRESHOLD_OFFSET_M3 = 0.000626953;
  localparam real THRESHOLD_OFFSET_M1 = 0.000181641;
  localparam real THRESHOLD_OFFSET_P1 = -0.000181641;
  localparam real THRESHOLD_OFFSET_P3 = -0.0005566410000000001;
  localparam real CAPACITOR_GAIN_MAIN = 1.9991778180460684;
  localparam real CAPACITOR_GAIN_AUX = 2.000427872957332;
  localparam real CAPACITOR_GAIN_MAIN_NEG = 1.9994678307854814;
  localparam real CAPACITOR_GAIN_MAIN_POS = 1.999517832981932;
  localparam real CAPACITOR_GAIN_AUX_NEG = 1.999807845721345;
  localparam real CAPACITOR_GAIN_AUX_POS = 1.999967852749987;
  localparam real OFFSET_MAIN = 0.00048695;
  localparam real OFFSET_AUX = 0.00034788;
  localparam real REFERENCE_GAIN_MAIN_POS = 0.997074;
  localparam real REFERENCE_GAIN_MAIN_NEG = 0.996385;
  localparam real REFERENCE_GAIN_AUX_POS = 0.996747;
  localparam real REFERENCE_GAIN_AUX_NEG = 0.996636;
  localparam real LOOP_GAIN = 22764.0;
  localparam real BETA_GBW_HZ = 43249100.0;
  localparam real PHASE_MARGIN_DEG = 80.0383;
  localparam real OUTPUT_SWING = 1.0;
  localparam real NOISE_MAIN = 0.000193022;
  localparam real NOISE_AUX = 0.0005786029999999999;

  // Trim table
  // Give the auxiliary ratio's error by code, in percent.
  function automatic real ratio_error_pct(input logic [4:0] code);
    case (code)
      5'd0: return -1.56966;
      5'd1: return -1.46975;
      5'd2: return -1.37015;
      5'd3: return -1.27083;
      5'd4: return -1.17178;
      5'd5: return -1.07299;
      5'd6: return -0.97444;
      5'd7: return -0.876117;
      5'd8: return -0.778006;
      5'd9: return -0.680092;
      5'd10: return -0.58236;
      5'd11: return -0.484795;
      5'd12: return -0.387384;
      5'd13: return -0.290111;
      5'd14: return -0.192963;
      5'd15: return -0.0959256;
      5'd16: return 0.00101632;
      5'd17: return 0.0978763;
      5'd18: return 0.194668;
      5'd19: return 0.291406;
      5'd20: return 0.388104;
      5'd21: return 0.484776;
      5'd22: return 0.581434;
      5'd23: return 0.678094;
      5'd24: return 0.774768;
      5'd25: return 0.87147;
      5'd26: return 0.968214;
      5'd27: return 1.06501;
      5'd28: return 1.16188;
      5'd29: return 1.25882;
      5'd30: return 1.35587;
      5'd31: return 1.45301;
      default: return 0.0;
    endcase
  endfunction

endpackage
