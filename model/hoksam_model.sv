// Hoksam stage model
`timescale 1ns / 1ps

module hoksam_model
  import hoksam_corner::*;
#(
    parameter int unsigned SEED = 1
) (
    input  logic       phi1,
    input  logic       phi2,
    input  logic       rst_n,
    input  logic       force_aux,
    input  logic       aux_enable,
    input  logic       noise_enable,
    input  logic [4:0] trim,
    input  real        vin,
    input  real        vin_rate,
    output real        residue,
    output logic [2:0] code,
    output logic       aux_flag,
    output logic [3:0] flash,
    output logic       sel_main,
    output logic       sel_aux,
    output logic       ref_pos,
    output logic       ref_zero,
    output logic       ref_neg
);

  // Design values
  localparam real VREF = 0.5;
  localparam real DIVISION = 3.0;
  localparam real HOLD_TIME = 89.5e-9;
  localparam real PI = 3.14159265358979;

  // Noise source
  // Draw with the standard $dist_normal from one seed an instance, so every run with a seed
  // repeats. Icarus runs it about six times faster than a generator written in the model.
  localparam int NOISE_STEPS = 1000000;
  integer noise_seed = SEED;

  task automatic set_seed(input int unsigned seed);
    noise_seed = seed;
  endtask

  function automatic real gaussian();
    return real'($dist_normal(noise_seed, 0, NOISE_STEPS)) / NOISE_STEPS;
  endfunction

  // Two-pole settling error
  // Take the loop's crossover and phase margin, rebuild its integrator and second pole,
  // and return the unsettled share of a step after time t.
  function automatic real settling_error(input real t);
    real crossover, second_pole, integrator, natural, damping, root, s1, s2;
    crossover   = 2.0 * PI * BETA_GBW_HZ;
    second_pole = crossover / $tan((90.0 - PHASE_MARGIN_DEG) * PI / 180.0);
    integrator  = crossover * $sqrt(1.0 + (crossover / second_pole) ** 2);
    natural     = $sqrt(integrator * second_pole);
    damping     = 0.5 * $sqrt(second_pole / integrator);
    if (damping < 0.999) begin
      root = $sqrt(1.0 - damping * damping);
      return $exp(-damping * natural * t) *
             ($cos(root * natural * t) + damping / root * $sin(root * natural * t));
    end else if (damping > 1.001) begin
      root = $sqrt(damping * damping - 1.0);
      s1   = -natural * (damping - root);
      s2   = -natural * (damping + root);
      return (s2 * $exp(s1 * t) - s1 * $exp(s2 * t)) / (s2 - s1);
    end
    return (1.0 + natural * t) * $exp(-natural * t);
  endfunction

  // Closed-loop share of a channel's gain
  // The loop's finite gain and the settling left at the end of hold take their share of each
  // capacitor gain. Work it out once, not in every conversion.
  real delivered;

  initial delivered = 1.0 / (1.0 + 1.0 / LOOP_GAIN) * (1.0 - settling_error(HOLD_TIME));

  // Die
  // Shift the ratio and the six channel levels of one die from the corner's values.
  real die_ratio_pct = 0.0;
  real die_level_main_neg = 0.0, die_level_main_zero = 0.0, die_level_main_pos = 0.0;
  real die_level_aux_neg = 0.0, die_level_aux_zero = 0.0, die_level_aux_pos = 0.0;

  task automatic set_die(input real ratio_pct, input real main_neg, input real main_zero,
                         input real main_pos, input real aux_neg, input real aux_zero,
                         input real aux_pos);
    die_ratio_pct       = ratio_pct;
    die_level_main_neg  = main_neg;
    die_level_main_zero = main_zero;
    die_level_main_pos  = main_pos;
    die_level_aux_neg   = aux_neg;
    die_level_aux_zero  = aux_zero;
    die_level_aux_pos   = aux_pos;
  endtask

  // Auxiliary division at the trim code
  real aux_share;

  assign aux_share = (1.0 + (ratio_error_pct(trim) + die_ratio_pct) / 100.0) / DIVISION;

  // Input and channels
  real pin, pin_rate, held_main, held_aux, flash_input;

  // Sample at phi1's falling edge
  // The pins carry the source less the input loading. The auxiliary channel and the flash
  // sample the pins late by their lags against the main channel.
  always @(negedge phi1) begin
    pin         = INPUT_LOADING * vin;
    pin_rate    = INPUT_LOADING * vin_rate;
    held_main   = pin;
    held_aux    = (pin - LAG_AUX * pin_rate) * aux_share;
    flash_input = pin - LAG_FLASH * pin_rate;

    // Decide in the flash
    // A plain 1.5-bit stage has no outer comparators, so they read as passed and not passed.
    // Update the four outputs at once, so the decoder settles once a conversion.
    flash <= {aux_enable ? flash_input > -3.0 * VREF / 4.0 + THRESHOLD_OFFSET_M3 : 1'b1,
              flash_input > -VREF / 4.0 + THRESHOLD_OFFSET_M1,
              flash_input > VREF / 4.0 + THRESHOLD_OFFSET_P1,
              aux_enable ? flash_input > 3.0 * VREF / 4.0 + THRESHOLD_OFFSET_P3 : 1'b0};
  end

  // Decoder
  logic [8:0] decoder_outputs;

  decoder decode (
      .inputs ({phi1, rst_n, force_aux & aux_enable, flash}),
      .outputs(decoder_outputs)
  );

  assign {code, aux_flag, sel_main, sel_aux, ref_pos, ref_zero, ref_neg} = decoder_outputs;

  // Residue at the end of hold
  // Each channel gives G v + offset - D Vref times its reference gain on that side, with
  // its own gain at each D. Selects that are not one-hot give NaN, so any check fails.
  real settled, noise;

  always @(negedge phi2) begin
    // Draw one noise value a conversion, for the chosen channel alone, as the other
    // channel's noise never reaches the residue.
    noise = noise_enable ? gaussian() : 0.0;
    if (sel_main && !sel_aux && ref_pos + ref_zero + ref_neg == 1)
      settled = delivered * (ref_neg ? CAPACITOR_GAIN_MAIN_NEG : ref_pos ?
                             CAPACITOR_GAIN_MAIN_POS : CAPACITOR_GAIN_MAIN)
              * (held_main + NOISE_MAIN * noise)
              + OFFSET_MAIN
              - (ref_pos ? VREF * REFERENCE_GAIN_MAIN_POS : 0.0)
              + (ref_neg ? VREF * REFERENCE_GAIN_MAIN_NEG : 0.0)
              + (ref_neg ? die_level_main_neg : ref_zero ? die_level_main_zero : die_level_main_pos);
    else if (sel_aux && !sel_main && ref_pos + ref_zero + ref_neg == 1)
      settled = delivered * (ref_neg ? CAPACITOR_GAIN_AUX_NEG : ref_pos ?
                             CAPACITOR_GAIN_AUX_POS : CAPACITOR_GAIN_AUX)
              * (held_aux + NOISE_AUX / DIVISION * noise)
              + OFFSET_AUX
              - (ref_pos ? VREF * REFERENCE_GAIN_AUX_POS : 0.0)
              + (ref_neg ? VREF * REFERENCE_GAIN_AUX_NEG : 0.0)
              + (ref_neg ? die_level_aux_neg : ref_zero ? die_level_aux_zero : die_level_aux_pos);
    else
      settled = $bitstoreal(64'h7FF8000000000000);

    // Clip at the OTA's output swing
    if (settled > OUTPUT_SWING) settled = OUTPUT_SWING;
    if (settled < -OUTPUT_SWING) settled = -OUTPUT_SWING;
    residue = settled;
  end

  initial residue = 0.0;

endmodule
