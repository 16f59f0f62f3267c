# Hoksam

Hoksam is the first stage of a 5 MS/s pipeline ADC for the receive path of a DMT wireline modem, a hard macro on SKY130 at 1.8 V. It samples the input on two flip-around switched-capacitor channels at the same instant. The main channel sees the input as it is, and the auxiliary channel sees it divided by 3. A four-comparator flash picks the channel and the reference, and one gain-boosted folded-cascode OTA amplifies the chosen channel in the hold phase. The stage therefore accepts 2.5 Vppd differential, 2.5 times a plain 1.5-bit stage, while its residue stays inside ±Vref. A 5-bit production trim sets the gain ratio of the two channels.

```
            +------------+   +-------------+
 vinp/vinn -+ scaler_main +---+ sampler main +--+
            |            |   +-------------+  |   +--------+   +-----+
            +------------+                    +---+ refmux +---+ ota +--- voutp/voutn
            +------------+   +-------------+  |   +---+----+   +-----+
           -+ scaler_aux  +---+ sampler aux  +--+       |
            |  trim[4:0] |   +-------------+          | sel, D
            +------------+                            |
            +-------+   +------------+   +-----------+---+
           -+ flash  +---+ decoder_io +---+ code, aux_flag  |
            +-------+   +------------+   +---------------+
 phi1/phi2 -- clkgen -- phi1e, phi1d, strobe, phi2i
```

## Results

RESULTS_TABLE

## Using it

You need the tools below on your PATH. Then build and check everything with

    make test

which builds the decoder for ngspice, runs the scripts' tests, runs `signoff run` on every configuration in `signoff/`, and prints the list of rows and parts still open. To see the stage convert a full-scale sine at tt, and to get its record and a plot of the residue in `doc/stage_sine.png`, run

    make sim

The production trim of the gain ratio runs with

    make trim

which defaults to tt, 27 C, 1.8 V and mismatch seed 1 (set `CORNER`, `TEMP`, `VDD` and `SEED` to change them).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, −40 C to 85 C |
| vinp, vinn | in | ±1.25 V differential full scale at 0.9 V common mode, from 50 Ω per leg |
| vrefp, vrefn | in | 1.15 V and 0.65 V from 10 Ω each. Their midpoint is the stage's common mode |
| phi1, phi2 | in | non-overlapping clocks, 0 to vdd, track (phi1) and hold (phi2) of 90 ns each in a 200 ns period |
| trim4 to trim0 | in | static trim code, 16 is the untrimmed middle |
| force_aux | in | high forces the auxiliary channel for every input |
| rst_n | in | low clears the decoder's output registers |
| voutp, voutn | out | residue, at most ±0.5 V differential at 0.9 V, for a next stage of 1 pF per side |
| code2 to code0 | out | stage code 0 to 4, registered at the rising edge of phi1 after its hold phase |
| aux_flag | out | high when the code came from the auxiliary channel, registered with the code |

The stage code, channel and reference follow this table. The backend rebuilds the input as (residue + D·Vref)/G.

| Code | Input (V, differential) | Channel | G | D |
|---|---|---|---|---|
| 0 | below −0.375 | auxiliary | 2/3 | −1 |
| 1 | −0.375 to −0.125 | main | 2 | −1 |
| 2 | −0.125 to +0.125 | main | 2 | 0 |
| 3 | +0.125 to +0.375 | main | 2 | +1 |
| 4 | above +0.375 | auxiliary | 2/3 | +1 |

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, and `hoksam.spice` for the whole stage |
| rtl/ | the stage decoder in SystemVerilog |
| benches/ | ngspice decks, the trim procedure and the stage record check |
| signoff/ | the sign-off configuration, the copied limits and `pending` |
| tests/ | tests of the project's scripts, with their cases |
| doc/ | design review table, design notes and plots |

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off. Its last line gives the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and libngspice | every simulation, and the trim session |
| Verilator | the decoder for ngspice's d_cosim (`ngspice vlnggen`) |
| SKY130 under `$PDK_ROOT` | sky130_fd_pr devices and sky130_fd_sc_hd cells |
| Python 3 | the trim procedure, the record check and the tests |
| matplotlib | the plot of `make sim` only |
