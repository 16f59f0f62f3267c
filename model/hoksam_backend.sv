// Ideal backend of the converter
`timescale 1ns / 1ps

package hoksam_backend;

  localparam real VREF = 0.5;
  localparam int BITS = 10;
  localparam int LEVELS = 1 << BITS;

  // Quantize the residue
  // Cover -Vref to +Vref in 1024 levels and clip beyond them, as the next stages would. The
  // scaled residue is never negative here, so truncation is the floor.
  function automatic int quantize(input real residue);
    if (residue != residue) return -1;
    if (residue >= VREF) return LEVELS - 1;
    if (residue < -VREF) return 0;
    return $rtoi((residue + VREF) / (2.0 * VREF) * LEVELS);
  endfunction

  // Rebuild the input
  // Take the level's middle, add back D Vref by code, divide by the channel's nominal gain
  // (2 main, 2/3 auxiliary), and add the trim's correction for the code.
  function automatic real rebuild(input logic [2:0] code, input logic aux_flag, input int level,
                                  input real correction);
    return ((real'(level) + 0.5) / LEVELS * 2.0 * VREF - VREF
            + (code <= 1 ? -VREF : code == 2 ? 0.0 : VREF)) / (aux_flag ? 2.0 / 3.0 : 2.0)
           + correction;
  endfunction

endpackage
