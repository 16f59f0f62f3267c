// Ideal backend of the converter
`timescale 1ns / 1ps

package hoksam_backend;

  localparam real VREF = 0.5;
  localparam int BITS = 10;
  localparam int LEVELS = 1 << BITS;

  // Quantize the residue
  // Cover -Vref to +Vref in 1024 levels and clip beyond them, as the next stages would.
  function automatic int quantize(input real residue);
    int level;
    if (residue != residue) return -1;
    if (residue >= VREF) return LEVELS - 1;
    if (residue < -VREF) return 0;
    level = $rtoi($floor((residue + VREF) / (2.0 * VREF) * LEVELS));
    return level > LEVELS - 1 ? LEVELS - 1 : level;
  endfunction

  // Reference and gain by stage code
  function automatic real reference(input logic [2:0] code);
    return code <= 1 ? -1.0 : code == 2 ? 0.0 : 1.0;
  endfunction

  function automatic real gain(input logic [2:0] code, input logic aux_flag);
    return aux_flag ? 2.0 / 3.0 : 2.0;
  endfunction

  // Rebuild the input
  // Take the level's middle, add back D Vref, divide by the channel's nominal gain, and add
  // the trim's correction for the code.
  function automatic real rebuild(input logic [2:0] code, input logic aux_flag, input int level,
                                  input real correction);
    real residue;
    residue = (real'(level) + 0.5) / LEVELS * 2.0 * VREF - VREF;
    return (residue + reference(code) * VREF) / gain(code, aux_flag) + correction;
  endfunction

endpackage
