// Hoksam model corner: ss_cold
// Written by model/parameters.py from block decks at ss_cold on signoff's netlist. Do not edit by hand.

package hoksam_corner;

  localparam string CORNER = "ss_cold";

  localparam real INPUT_LOADING = 0.993434;
  localparam real LAG_AUX = 3.28119e-11;
  localparam real LAG_FLASH = 1.1471e-10;
  localparam real THRESHOLD_OFFSET_M3 = 0.00065625;
  localparam real THRESHOLD_OFFSET_M1 = 0.000263672;
  localparam real THRESHOLD_OFFSET_P1 = -5.27344e-05;
  localparam real THRESHOLD_OFFSET_P3 = -0.000275391;
  localparam real CAPACITOR_GAIN_MAIN = 2.002133744707257;
  localparam real CAPACITOR_GAIN_AUX = 2.0026837759554907;
  localparam real CAPACITOR_GAIN_MAIN_NEG = 2.002983792999982;
  localparam real CAPACITOR_GAIN_MAIN_POS = 2.003093799249629;
  localparam real CAPACITOR_GAIN_AUX_NEG = 2.002733778796239;
  localparam real CAPACITOR_GAIN_AUX_POS = 2.002733778796239;
  localparam real OFFSET_MAIN = 5.9000200000000005e-05;
  localparam real OFFSET_AUX = 1.3370200000000001e-05;
  localparam real REFERENCE_GAIN_MAIN_POS = 0.997698;
  localparam real REFERENCE_GAIN_MAIN_NEG = 0.997284;
  localparam real REFERENCE_GAIN_AUX_POS = 0.997336;
  localparam real REFERENCE_GAIN_AUX_NEG = 0.997289;
  localparam real LOOP_GAIN = 17605.8;
  localparam real BETA_GBW_HZ = 30084900.0;
  localparam real PHASE_MARGIN_DEG = 86.7201;
  localparam real OUTPUT_SWING = 1.0;
  localparam real NOISE_MAIN = 0.00015452399999999999;
  localparam real NOISE_AUX = 0.000461624;

  // Trim table
  // Give the auxiliary ratio's error by code, in percent.
  function automatic real ratio_error_pct(input logic [4:0] code);
    case (code)
      5'd0: return -1.67733;
      5'd1: return -1.57034;
      5'd2: return -1.46369;
      5'd3: return -1.35736;
      5'd4: return -1.25134;
      5'd5: return -1.1456;
      5'd6: return -1.04014;
      5'd7: return -0.934919;
      5'd8: return -0.829933;
      5'd9: return -0.72516;
      5'd10: return -0.620583;
      5'd11: return -0.516182;
      5'd12: return -0.41194;
      5'd13: return -0.307839;
      5'd14: return -0.203858;
      5'd15: return -0.0999805;
      5'd16: return 0.00381501;
      5'd17: return 0.107548;
      5'd18: return 0.21124;
      5'd19: return 0.314913;
      5'd20: return 0.41859;
      5'd21: return 0.522298;
      5'd22: return 0.626065;
      5'd23: return 0.729922;
      5'd24: return 0.833907;
      5'd25: return 0.938063;
      5'd26: return 1.04244;
      5'd27: return 1.14711;
      5'd28: return 1.25214;
      5'd29: return 1.35766;
      5'd30: return 1.46379;
      5'd31: return 1.57072;
      default: return 0.0;
    endcase
  endfunction

endpackage
