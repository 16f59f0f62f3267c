// Hoksam model corner: tt
// Written by model/parameters.py from block decks at tt on signoff's netlist. Do not edit by hand.

package hoksam_corner;

  localparam string CORNER = "tt";

  localparam real INPUT_LOADING = 0.992719;
  localparam real LAG_AUX = 6.752469999999999e-12;
  localparam real LAG_FLASH = -4.88397e-11;
  localparam real THRESHOLD_OFFSET_M3 = 0.000509766;
  localparam real THRESHOLD_OFFSET_M1 = 0.000169922;
  localparam real THRESHOLD_OFFSET_P1 = -0.000169922;
  localparam real THRESHOLD_OFFSET_P3 = -0.000509766;
  localparam real CAPACITOR_GAIN_MAIN = 2.0018815387333673;
  localparam real CAPACITOR_GAIN_AUX = 2.0025015670849995;
  localparam real CAPACITOR_GAIN_MAIN_NEG = 2.0008314907185056;
  localparam real CAPACITOR_GAIN_MAIN_POS = 2.000641482030102;
  localparam real CAPACITOR_GAIN_AUX_NEG = 2.0009214948340652;
  localparam real CAPACITOR_GAIN_AUX_POS = 2.0011115035224685;
  localparam real OFFSET_MAIN = 0.00023347000000000003;
  localparam real OFFSET_AUX = 0.00015773000000000002;
  localparam real REFERENCE_GAIN_MAIN_POS = 0.997021;
  localparam real REFERENCE_GAIN_MAIN_NEG = 0.996598;
  localparam real REFERENCE_GAIN_AUX_POS = 0.996833;
  localparam real REFERENCE_GAIN_AUX_NEG = 0.996706;
  localparam real LOOP_GAIN = 21868.3;
  localparam real BETA_GBW_HZ = 33658600.0;
  localparam real PHASE_MARGIN_DEG = 82.2597;
  localparam real OUTPUT_SWING = 1.0;
  localparam real NOISE_MAIN = 0.000168211;
  localparam real NOISE_AUX = 0.000504269;

  // Trim table
  // Give the auxiliary ratio's error by code, in percent.
  function automatic real ratio_error_pct(input logic [4:0] code);
    case (code)
      5'd0: return -1.62071;
      5'd1: return -1.51745;
      5'd2: return -1.41453;
      5'd3: return -1.3119;
      5'd4: return -1.20957;
      5'd5: return -1.10751;
      5'd6: return -1.0057;
      5'd7: return -0.904135;
      5'd8: return -0.802793;
      5'd9: return -0.70166;
      5'd10: return -0.600718;
      5'd11: return -0.499954;
      5'd12: return -0.399351;
      5'd13: return -0.298894;
      5'd14: return -0.198569;
      5'd15: return -0.0983586;
      5'd16: return 0.00175051;
      5'd17: return 0.101773;
      5'd18: return 0.201725;
      5'd19: return 0.301619;
      5'd20: return 0.401471;
      5'd21: return 0.501295;
      5'd22: return 0.601105;
      5'd23: return 0.700916;
      5'd24: return 0.800742;
      5'd25: return 0.900597;
      5'd26: return 1.0005;
      5'd27: return 1.10045;
      5'd28: return 1.20048;
      5'd29: return 1.30059;
      5'd30: return 1.40079;
      5'd31: return 1.50111;
      default: return 0.0;
    endcase
  endfunction

endpackage
