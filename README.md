# Hoksam

Hoksam is the first stage of a 5 MS/s pipeline ADC for the receive path of a DMT wireline modem, a hard macro on SKY130 at 1.8 V. It samples the input on two flip-around switched-capacitor channels at the same instant. The main channel sees the input as it is, and the auxiliary channel sees it divided by 3. A four-comparator flash picks the channel and the reference, and one gain-boosted folded-cascode OTA amplifies the chosen channel in the hold phase. The stage therefore accepts 2.5 Vppd differential, 2.5 times a plain 1.5-bit stage, while its residue stays inside ±Vref. A 5-bit production trim sets the gain ratio of the two channels.

```
                 +-------------+    +-------------+
 vinp, vinn --+--| scaler_main |----| sampler     |---+
              |  +-------------+    +-------------+   |   +--------+    +-----+
              |  +-------------+    +-------------+   +---| refmux |----| ota |---- voutp, voutn
              +--| scaler_aux  |----| sampler     |---+   +--------+    +-----+
              |  +-------------+    +-------------+           |
              |       trim[4:0]                               | channel and reference selects
              |  +-------------+    +-------------+           |
              +--| flash       |----| decoder_io  |-----------+---- code[2:0], aux_flag
                 +-------------+    +-------------+
 phi1, phi2 ---- clkgen ---- phi1e, phi1d, strobe, phi2i to every block
```

## Results

The table comes from the sign-off run `signoff run signoff/hoksam.toml` in `.ci/run` on commit d457775 (2026-12-23, 8 cores, 64.9 minutes for the whole of `.ci/run` with nothing else on the machine), the same command that CI runs. The OTA's own rows simulate its extracted layout (`met`), and `ota_dc_gain_ranges` repeats its gain at each end of the supply and temperature ranges on every process. The OTA's loop rows simulate the extracted OTA in the stage's hold network, whose samplers, refmux and clock generator are schematics. Every other transistor row simulates the extracted OTA wherever its bench holds the OTA, and every other block from its schematic with junction areas and estimated wire loads, which signoff reports as `on the schematic`. The model's rows come from the real-number model, whose parameters the `model` bench takes from block decks on the same netlists at each corner, and the agreement row compares it with the whole stage. The logic rows run the decoder's RTL in Icarus, and the flow rows come from the routed decoder. Mismatch rows use fixed seeds (8 samples for the trim, 30 for the flash). The trimmed ratio is judged at tt, ss_cold and ff_hot by `gain_ratio_trimmed`, and the tt samples are read again at 1.62 V at −40 C and 85 C by `gain_ratio_trimmed_low_supply`. The project's own rows, from the plan's budget for the channel step, give the step after the 27 C trim's per-code correction alone and after the field recalibration of the channel offsets. Rows that are missed stand in `signoff/pending` with their reasons, so the run ends in SIGNOFF OPEN, not PASS. The `settle` deck steps at the 200 ns period in both channels, from beyond full scale too, and compares each step's conversion with a conversion at the same input after quiet ones. Its stretched-hold figure, the former row, is printed beside it: 0.4 µV, 4.3 µV and 3.7 µV at tt, ss_cold and ff_hot in the same run (see the design notes, Benches). The datasheet, `doc/datasheet.rst`, gives the same table with each row's source, and the model's converter figures.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA DC gain, lowest over a 1 Vppd differential output, extracted | at least 80 | 90.621 | dB | ss_cold | 90.621 | 93.056 | met |
| OTA differential loop phase margin in the hold-phase network | at least 60 | 81.281 | deg | ff_hot | 81.281 | 88.353 | met on the schematic |
| OTA common-mode feedback loop phase margin | at least 45 | 73.559 | deg | ss_cold | 73.559 | 76.316 | met on the schematic |
| Phase margin of the worse gain-boost loop | at least 45 | 55.942 | deg | ff_hot | 55.942 | 63.495 | met on the schematic |
| Start-up of the OTA bias and common mode after a 1 us supply ramp | at most 10 | 2.788 | us | ss_cold | 2.188 | 2.788 | met |
| Full-scale residue step, differential error at the end of the 90 ns hold phase, whole stage with the extracted OTA | at most 250 | 71 | uV | ff_hot | 11.2 | 71 | met on the schematic |
| Aux-to-main gain ratio against 1/3 after one trim at 27 C and 1.8 V, every mismatch sample | at least -0.15, at most 0.15 | 0.060304 | % | ss_cold sample 3 | -0.053244 | 0.060304 | met on the schematic |
| Aux-to-main gain ratio against 1/3 at the middle trim code, printed | no limit | 0.016679 | % | tt sample 1 | -0.28086 | 0.46784 | measured on the schematic (stretch) |
| Flash threshold at -3Vref/4, error as mean plus and minus 3 sigma, untrimmed, schematic | at least -60, at most 60 | 23.216 | mV | ss_cold, 3sigma of 30 samples | -21.891 | 23.216 | met on the schematic |
| Flash threshold at -Vref/4, error as mean plus and minus 3 sigma, untrimmed, schematic | at least -60, at most 60 | 17.692 | mV | ss_cold, 3sigma of 30 samples | -15.492 | 17.692 | met on the schematic |
| Flash threshold at +Vref/4, error as mean plus and minus 3 sigma, untrimmed, schematic | at least -60, at most 60 | -15.445 | mV | ff_hot, 3sigma of 30 samples | -15.445 | 14.045 | met on the schematic |
| Flash threshold at +3Vref/4, error as mean plus and minus 3 sigma, untrimmed, schematic | at least -60, at most 60 | -27.135 | mV | ss_cold, 3sigma of 30 samples | -27.135 | 25.71 | met on the schematic |
| Main-channel input-referred noise, rms differential, sampled kT/C plus ladder and OTA noise estimated with .noise | at most 200 | 165.51 | uV | tt | 165.51 | 165.51 | met on the schematic |
| Auxiliary-channel input-referred noise, rms differential, estimated with .noise, printed | no limit | 496.03 | uV | tt | 496.03 | 496.03 | measured on the schematic (stretch) |
| Supply power of the whole stage while converting, on transistors | at most 3 | 0.87961 | mW | tt | 0.87961 | 0.87961 | met on the schematic |
| Samples of a full-scale sine whose rebuilt input misses the sampled input by more than Vref/16 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Residue margin inside plus and minus Vref over a full-scale sine | at least 100 | 174.47 | mV | tt | 174.47 | 174.47 | met on the schematic |
| DC inputs of a 33-step full-range staircase whose rebuilt input misses the applied input by more than Vref/16 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Residue margin inside plus and minus Vref over a 33-step full-range staircase | at least 100 | 169.86 | mV | ss_cold | 169.86 | 173.63 | met on the schematic |
| Largest difference between the model's and the transistors' residue over 33 DC inputs | at most 1 | 0.1993 | mV | ff_hot | 0.17103 | 0.1993 | met on the schematic |
| Model peak SNDR on the 120-tone QAM signal, with the auxiliary channel against without it | at least 4 | 3.6343 | dB | tt | 3.6343 | 3.8234 | missed on the schematic (stretch) |
| Model peak SNDR on the 120-tone QAM signal, ideal 10-bit backend, printed | no limit | 58.186 | dB | tt | 57.671 | 58.458 | measured on the schematic (stretch) |
| Model MTPR at the SNDR peak on the 120-tone QAM signal, printed | no limit | 64.672 | dB | tt | 64.272 | 64.673 | measured on the schematic (stretch) |
| Failed checks of the decoder's self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown decoder outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed decoder at the slow and fast corners with a 5% derate | at least 0 | 3.5864 | ns | tt | 3.5864 | 3.5864 | met |
| Worst hold slack of the routed decoder at the slow and fast corners with a 5% derate | at least 0 | 88.846 | ns | tt | 88.846 | 88.846 | met |
| Routing and DRC violations of the routed decoder | at most 0 | 0 |  | tt | 0 | 0 | met |
| Step of the rebuilt input at the worst channel or reference boundary after the trim's per-code correction, every mismatch sample | at least -0.25, at most 0.25 | -1.6847 | mV | ss_cold sample 1 | -1.6847 | 0.6154 | missed on the schematic |
| Step of the rebuilt input at the worst channel or reference boundary after the field recalibration of the channel offsets, every mismatch sample | at least -0.25, at most 0.25 | -0.28829 | mV | ss_cold sample 3 | -0.28829 | 0.067712 | missed on the schematic |
| OTA DC gain, lowest over a 1 Vppd differential output, extracted, at each end of the supply and temperature ranges | at least 80 | 85.823 | dB | ff_hot temp=85 vdd=1.62 | 85.823 | 95.571 | met |
| Aux-to-main gain ratio against 1/3 at 1.62 V, -40 C and 85 C on the typical process after one trim at 27 C and 1.8 V, every mismatch sample | at least -0.15, at most 0.15 | 0.059127 | % | tt sample 8 | -0.027796 | 0.059127 | met on the schematic |

The drawn OTA has its own configuration, `signoff/ota.toml`, whose run in the same CI job ended in SIGNOFF PASS: DRC clean in KLayout and Magic, LVS matched, and a DC gain of 93.06 dB at tt, 90.62 dB at ss_cold and 91.97 dB at ff_hot on the extracted layout, with both planted OTA faults caught. At the ends of the supply and temperature ranges its gain is lowest on the ff process at 1.62 V and 85 C, 85.82 dB. The trimmed ratio of the tt samples lies within −0.028% and +0.059% at 1.62 V at both ends of the temperature range. The stage's two planted faults (the auxiliary channel's legs crossed at the top level, and a decoder that ignores `force_aux`) were caught in the stage's run. The run misses the 30 minutes that CI aims at (see the design notes, Sign-off time).

## Using it

You need the tools below on your PATH. Then build and check everything with

    make test

which builds the decoder for ngspice, runs the scripts' tests, runs `signoff run` on every configuration in `signoff/`, and prints the list of rows and parts still open. To see the stage convert a full-scale sine at tt, and to get its record and a plot of the residue in `doc/stage_sine.png`, run

    make sim

The first `make sim` also builds a Python environment in `build/venv` from `requirements.txt` for the plot, so it needs Python's `venv` module and access to PyPI.

The production trim of the gain ratio runs with

    make trim

which defaults to tt, 27 C, 1.8 V and mismatch seed 1 (set `CORNER`, `TEMP`, `VDD` and `SEED` to change them). It trims at 27 C and 1.8 V on the corner's process, as a production test trims each die, and then measures at the conditions you set. Besides the code and the ratio error (`ratio_error_pct`, and `drift_pct` from the trim conditions), it prints the step of the rebuilt input at each of the four thresholds and the five constants (`correction_0_mv` to `correction_4_mv`) that your backend adds to the rebuilt input by stage code. With them the rebuilt transfer is continuous at the trim conditions, and `step_corrected_*_mv` gives what is left at the measuring conditions. On a real die each reading is the mean of 1024 conversions (`--average 1024`). The trim writes its result to `build/trim/result.txt`.

The field recalibration of the channel offsets runs on the die that `make trim` trimmed, with the same `CORNER` and `SEED`, at the conditions where the stage works:

    make recal CORNER=ss_cold TEMP=-40 VDD=1.62

It holds the input at zero differential, reads the main channel's residue with `force_aux` low and the auxiliary one's with `force_aux` high, and prints the five constants that your backend then adds by stage code (`recalibrated_0_mv` to `recalibrated_4_mv`). Codes 1 to 3 move by −1/2 of the main channel's change from the trim and codes 0 and 4 by −3/2 of the auxiliary one's. It also prints the steps left at the four thresholds (`step_recalibrated_m3_mv` to `step_recalibrated_p3_mv`), which a simulation can measure and a die in the field cannot. The receiver mutes its front end for the two readings, and on a real die each is the mean of 1024 conversions.

The OTA is drawn by `layout/ota.py`. `make layout` writes `build/layout/ota.gds`, which every simulation of the stage uses through its extracted netlist, and `make layout_png` redraws the picture in `doc/`.

The decoder goes through the stock OpenROAD flow to a routed block with

    make flow

which works in `build/flow/decoder`, takes about two minutes on two cores, and prints the worst setup and hold slack over the slow and fast corners and the routing and antenna violations. The flow's constraints, its figures and the plan's 1 ns share that it misses are described in the design notes, Decoder flow, and `make flow_png` redraws the routed block's picture in `doc/`.

Each block's shortest bench runs once at the crossings of the supply, temperature and process ranges with

    make crossings

which takes about 30 minutes with two simulations at a time and writes its table to `build/crossings/crossings.md`. The crossings, the benches and the last results are described in the Crossings guide in `doc/`.

The decoder's self-checking bench around the real-number model, and its reset test, run in Icarus Verilog with

    make logic

in a few seconds. They print `failures` and `unknown_outputs`, the figures of the sign-off's `logic` bench, and `MODEL_CORNER` picks the corner package of the model (`model/corners/nominal.sv` unless you set it). The design notes describe what they drive and check.

The stage's real-number model is `model/hoksam_model.sv`. Its parameters at a corner come from block decks, and

    make model

runs those decks on the schematics at `CORNER`, compares the model with the whole stage at 33 DC inputs, converts the 120-tone QAM signal with and without the auxiliary channel, and writes the corner's package to `model/corners/`. The signal is 64 independent frames of 1024 samples, each with fresh 64-QAM data, clipped at the specified ±1.25 V at the source, and its level is given against a full-scale sine of 1.25 V peak (0 dBFS). The sign-off's `model` bench does the same on the extracted OTA at each corner, and `make model-corners` copies its three packages from the last sign-off run. The packages in `model/corners/` for tt, ss_cold and ff_hot come from the sign-off run on commit a09b974. Three longer records run on those packages outside CI:

    make model-sweep
    make model-trim
    make model-estimate

The first repeats the SNDR sweep with each trim sample's ratio error and boundary steps from the last sign-off run, once after the 27 C trim alone and once after the field recalibration. The second runs the trim's search on the model with its noise on, with 1 and with 1024 conversions a reading, over 100 seeded dice. The third converts the signal on an error-free corner with the stage's noise, then with planted offsets between the channels and ratio errors, and prints what each costs, as a check of the method. `make datasheet` redraws the datasheet's plots from the last sign-off run. The datasheet, `doc/datasheet.rst`, gives their figures.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, −40 C to 85 C |
| vinp, vinn | in | ±1.25 V differential full scale at 0.9 V common mode, from 50 Ω per leg. Differential input resistance 13.6 kΩ at tt (15.1 kΩ at ss_cold, 12.0 kΩ at ff_hot), so the pins carry 0.73% less than a 100 Ω source (0.66% to 0.82%). The two pins together draw 114 µA of common-mode current at tt (103 µA to 129 µA) |
| vrefp, vrefn | in | 1.15 V and 0.65 V from 10 Ω each. Their midpoint is the stage's common mode |
| phi1, phi2 | in | non-overlapping clocks, 0 to vdd, track (phi1) and hold (phi2) of 90 ns each in a 200 ns period |
| trim4 to trim0 | in | static trim code, 16 is the untrimmed middle |
| force_aux | in | high forces the auxiliary channel for every input |
| rst_n | in | low clears the decoder's output registers |
| voutp, voutn | out | residue, at most ±0.5 V differential at 0.9 V, for a next stage of 1 pF per side |
| code2 to code0 | out | stage code 0 to 4, registered at the rising edge of phi1 after its hold phase |
| aux_flag | out | high when the code came from the auxiliary channel, registered with the code |

The input figures of vinp and vinn come from the schematic, from the design bench `input` run at each corner with `signoff sim signoff/hoksam.toml input --corner tt` (and `ss_cold`, `ff_hot`) on this build. It holds the scalers at the middle trim code and the four flash input networks as in the stage, with the DC source of 0.9 V common mode and ±1.25 V differential behind the 50 Ω legs.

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
| model/ | the stage's real-number model, its ideal backend, its parameter command (`parameters.py`) with its longer records (`sweep.py`, `trim_noise.py`) and its corner packages |
| layout/ | the OTA's layout script |
| calibration/ | the production trim (`trim.py`) with its session deck, and the field recalibration of the channel offsets (`recal.py`) |
| benches/ | ngspice decks with their shared fixture, the stage record check, the datasheet's plots, the crossings run with its configuration and the decoder's logic bench |
| tb/ | the decoder's self-checking bench, its reset test and the model's conversion bench in SystemVerilog |
| flow/ | the decoder's OpenROAD flow configuration, constraints and run script |
| signoff/ | the stage's and the drawn OTA's sign-off configurations, the copied limits and `pending` |
| tests/ | tests of the project's scripts, with their cases |
| doc/ | design review table, design notes, crossings guide, plots and the layout pictures of the OTA and the decoder |

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off. Its last line gives the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE, KLU and libngspice | every simulation, and the trim and recalibration sessions |
| Verilator | the decoder for ngspice's d_cosim (`ngspice vlnggen`) |
| Icarus Verilog 13 (`iverilog -g2012`, `vvp`) | the model and its conversion bench, and the decoder's bench and reset test (which version 12 also compiles) |
| SKY130 under `$PDK_ROOT` | sky130_fd_pr devices and sky130_fd_sc_hd cells |
| Python 3 with NumPy | the trim and the recalibration, the record check, the model command and its sweeps, and the tests |
| KLayout's Python module (`$PYTHON_EXE`) | the OTA's layout script and the routed decoder's picture |
| OpenROAD flow scripts under `$FLOW_HOME`, with Yosys and OpenROAD | the decoder's flow to a routed block |
| Magic, Netgen and KLayout | DRC, LVS and extraction of the OTA, run by signoff |
| matplotlib | the plots of `make sim` and `make datasheet` only, installed by make into `build/venv` from `requirements.txt` |
