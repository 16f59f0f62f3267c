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
  // Draw from one xorshift state an instance, so every run with a seed repeats.
  longint unsigned noise_state = 64'h9E3779B97F4A7C15 ^ 64'(SEED);

  task automatic set_seed(input int unsigned seed);
    noise_state = 64'h9E3779B97F4A7C15 ^ 64'(seed);
  endtask

  function automatic real uniform();
    noise_state ^= noise_state << 13;
    noise_state ^= noise_state >> 7;
    noise_state ^= noise_state << 17;
    return (real'(noise_state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real first, second;
    first  = uniform();
    second = uniform();
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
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

  // Closed-loop gain of a channel
  // The capacitor gain less the loop's finite gain and the settling left at the end of hold.
  function automatic real channel_gain(input real capacitor_gain);
    return capacitor_gain / (1.0 + 1.0 / LOOP_GAIN) * (1.0 - settling_error(HOLD_TIME));
  endfunction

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

  // Input and channels
  real pin, pin_rate, held_main, held_aux, flash_input;

  // Sample at phi1's falling edge
  // The pins carry the source less the input loading. The auxiliary channel and the flash
  // sample the pins late by their lags against the main channel.
  always @(negedge phi1) begin
    pin         = INPUT_LOADING * vin;
    pin_rate    = INPUT_LOADING * vin_rate;
    held_main   = pin;
    held_aux    = (pin - LAG_AUX * pin_rate) / DIVISION * (1.0 + (ratio_error_pct(trim) + die_ratio_pct) / 100.0);
    flash_input = pin - LAG_FLASH * pin_rate;
    if (noise_enable) begin
      held_main += NOISE_MAIN * gaussian();
      held_aux  += NOISE_AUX / DIVISION * gaussian();
    end

    // Decide in the flash
    // A plain 1.5-bit stage has no outer comparators, so they read as passed and not passed.
    flash[3] <= aux_enable ? flash_input > -3.0 * VREF / 4.0 + THRESHOLD_OFFSET_M3 : 1'b1;
    flash[2] <= flash_input > -VREF / 4.0 + THRESHOLD_OFFSET_M1;
    flash[1] <= flash_input > VREF / 4.0 + THRESHOLD_OFFSET_P1;
    flash[0] <= aux_enable ? flash_input > 3.0 * VREF / 4.0 + THRESHOLD_OFFSET_P3 : 1'b0;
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
  real settled;

  always @(negedge phi2) begin
    if (sel_main && !sel_aux && ref_pos + ref_zero + ref_neg == 1)
      settled = channel_gain(ref_neg ? CAPACITOR_GAIN_MAIN_NEG : ref_pos ?
                             CAPACITOR_GAIN_MAIN_POS : CAPACITOR_GAIN_MAIN) * held_main
              + OFFSET_MAIN
              - (ref_pos ? VREF * REFERENCE_GAIN_MAIN_POS : 0.0)
              + (ref_neg ? VREF * REFERENCE_GAIN_MAIN_NEG : 0.0)
              + (ref_neg ? die_level_main_neg : ref_zero ? die_level_main_zero : die_level_main_pos);
    else if (sel_aux && !sel_main && ref_pos + ref_zero + ref_neg == 1)
      settled = channel_gain(ref_neg ? CAPACITOR_GAIN_AUX_NEG : ref_pos ?
                             CAPACITOR_GAIN_AUX_POS : CAPACITOR_GAIN_AUX) * held_aux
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
