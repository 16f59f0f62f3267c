Design notes
============

Each design failure met while building the stage is listed here with its cause and its fix, block by block. Figures come from schematic runs of ``signoff sim`` at the corner named.

Whole stage
-----------

Residue driven to the rails in hold
   The first whole-stage run at tt drove one output to 0 V and the other to 1.6 V in every hold phase. The OTA's ``inp`` drives ``outp`` without inversion, so joining each side's summing node to the OTA input of the same name closed a positive loop. The reference multiplexer now crosses the summing nodes to the OTA inputs.

Output common mode at 50 mV in the first microseconds
   The switched-capacitor CMFB node has no DC path, and the operating point left it at 0.9 V, about 0.2 V above its settled level. The loop then needed about 2 µs to recover. Every whole-stage deck now starts that node with ``.ic`` at 0.7 V.

Held input off by up to 7 mV
   The record first read the main sampler's held input as the voltage across Cs at the falling edge of ``phi1d``. Between the ``phi1e`` and ``phi1d`` edges the floating top plates follow the bottom plates through their parasitic (about 74 fF differential), so the voltage across Cs moves while the charge does not. At a zero crossing of the full-scale sine that read 83 mV for a held 77 mV. The record now reads the mean of the Cs and Cf bottom plates at the falling edge of ``phi1e``, where the top plates are still at vcm and the voltage equals the held charge over Cs + Cf.

Whole-stage transient too slow for CI
   A 200 ns period took about 20 s. ngspice cuts the truncation tolerance to 1 whenever XSPICE devices are present, which here means the decoder's bridges. The stage fixture restores it with ``.option xtrtol=7``, and the stage decks raise the largest time step from 0.5 ns to 2 ns (1 ns in ``settle``). A period now takes about 7.5 s at tt.

Decoder library not found
   ``d_cosim`` looked for ``$ROOT/build/decoder/decoder.so`` literally. signoff substitutes ``$ROOT`` in decks and in the files that they include, but not in the cells that the configuration lists. ``decoder_io`` is therefore included by the whole-stage decks and is not listed as a cell.

Reference multiplexer
---------------------

Switch resistance of 2.9 kΩ at ss_cold
   Transmission gates of 4 µm and 8 µm low-Vt devices measured 2.9 kΩ at 0.9 V at ss_cold, where both devices are near threshold. In series with Cf and the OTA input that would put poles near 200 MHz and cost about 30 degrees of loop margin. The gates are now 12 µm and 24 µm (under 1 kΩ from 0.65 V to 1.15 V at ss_cold), with larger drivers for their gates.

Benches
-------

Empty code column in the record
   In ngspice's control language ``>`` inside a ``let`` is taken as output redirection. The comparisons use ``gt``.
