Hoksam datasheet
================

Hoksam is the first stage of a 5 MS/s pipeline ADC for the receive path of a DMT wireline modem, a hard macro on SKY130 at 1.8 V. Two flip-around switched-capacitor channels sample the input at the same instant. The main channel sees the input as it is, and the auxiliary channel sees it divided by 3. A four-comparator flash chooses the channel and the reference, and one gain-boosted folded-cascode OTA amplifies the chosen channel in the hold phase. The stage takes 2.5 Vppd differential, 2.5 times a plain 1.5-bit stage, so the peaks of a multi-carrier signal pass through the auxiliary channel instead of clipping, while the residue stays inside ±Vref. A 5-bit production trim sets the gain ratio of the two channels, and five constants from the same trim make the rebuilt transfer continuous.

Operation
---------

The stage tracks the input in ``phi1`` and holds in ``phi2``. At the falling edge of ``phi1`` both channels and the flash sample the input. The flash compares it with ±Vref/4 and ±3Vref/4, and the decoder counts the comparators that passed. Codes 1 to 3 use the main channel with gain 2, as in a plain 1.5-bit stage. Codes 0 and 4 use the auxiliary channel with gain 2/3. During ``phi2`` the OTA puts out the residue G·vin − D·Vref, which the next stage samples as ``phi2`` falls. The code and the channel flag are registered at the next rising edge of ``phi1``.

.. list-table::
   :header-rows: 1

   * - Code
     - Input (V, differential)
     - Channel
     - G
     - D
     - Residue (V)
   * - 0
     - below −0.375
     - auxiliary
     - 2/3
     - −1
     - −0.333 to +0.25
   * - 1
     - −0.375 to −0.125
     - main
     - 2
     - −1
     - −0.25 to +0.25
   * - 2
     - −0.125 to +0.125
     - main
     - 2
     - 0
     - −0.25 to +0.25
   * - 3
     - +0.125 to +0.375
     - main
     - 2
     - +1
     - −0.25 to +0.25
   * - 4
     - above +0.375
     - auxiliary
     - 2/3
     - +1
     - −0.25 to +0.333

Your backend rebuilds the input as (residue + D·Vref)/G plus the trim's correction for the code. With ``force_aux`` high the auxiliary channel is used for every input, and only the outer comparators decide, giving codes 0, 2 and 4 with the flag high. The trim uses that mode.

.. image:: transfer.png
   :width: 70%

The plot shows the stage code against the input at tt, from the model over a ramp of 521 points and from the whole stage (schematic with the extracted OTA) at the 33 points of the model's agreement run, with the auxiliary channel's range shaded. Both come from the ``model`` bench of the sign-off run on commit a09b974.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V
   * - vinp, vinn
     - in
     - ±1.25 V differential full scale at 0.9 V common mode, from 50 Ω per leg
   * - vrefp, vrefn
     - in
     - 1.15 V and 0.65 V, each through at most 10 Ω. Their midpoint is the stage's common mode
   * - phi1, phi2
     - in
     - non-overlapping clocks from 0 to vdd, 90 ns each with 10 ns gaps in a 200 ns period
   * - trim4 to trim0
     - in
     - static trim code, 16 is the untrimmed middle
   * - force_aux
     - in
     - high forces the auxiliary channel for every input
   * - rst_n
     - in
     - low clears the code and flag registers
   * - voutp, voutn
     - out
     - residue, at most ±0.5 V differential at 0.9 V, for a next stage of 1 pF per side
   * - code2 to code0
     - out
     - stage code 0 to 4, registered at the rising edge of ``phi1`` after its hold phase
   * - aux_flag
     - out
     - high when the code came from the auxiliary channel, registered with the code

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.62 V to 1.98 V
   * - Temperature
     - −40 C to 85 C
   * - Sample rate
     - 5 MS/s
   * - Reference
     - 0.5 V differential
   * - Input source
     - 100 Ω differential, edges of 1 ns or slower
   * - Residue load
     - 1 pF per side through a transmission gate closed in ``phi2``
   * - Input resistance
     - 13.6 kΩ differential at tt (12.0 kΩ to 15.1 kΩ over the corners), with 114 µA of common-mode current into the pins at tt, from schematic runs of the ``input`` bench

The input resistance means that the pins carry 0.66% to 0.82% less than a 100 Ω source. The flash, both channels and the trim see the pin voltage alike, so only the rebuilt full scale moves.

Connecting it
-------------

Drive ``vrefp`` and ``vrefn`` from a low-impedance source, because the flash's ladder and its sampled reference inputs draw from them in every period. The clocks must not overlap, and the 10 ns gap after ``phi1`` falls carries the flash decision, the decoder and the switch drivers. Assert ``rst_n`` at power-up, as it clears the code and flag at once. Tie ``force_aux`` low in operation, and change it only while ``phi1`` is high: the selects of a conversion follow it in the hold phase, and its code follows it at the next rising edge of ``phi1``, so a change between those two instants gives one conversion a code from the other mode. Set the trim pins from the trim below.

Trimming
--------

The trim runs once a die at 27 C and 1.8 V. It applies ±Vref/16 with ``force_aux`` low (main channel, code 2) and ±3Vref/8 with ``force_aux`` high (auxiliary channel, code 2), takes the ratio of the two residue slopes, and searches the 5 trim bits from the MSB down. It then keeps the nearer of the final code and its upper neighbour. A die whose best code is 0 or 31 is reported as at the end of the range.

Each reading must be the mean of 1024 conversions. A single conversion carries the stage's noise, about 170 µV at the main input and 510 µV at the auxiliary one, and a search on single readings trims dice at random (see Trim with noise below).

The trim also reads each channel at D = −1 and +1 (the main channel at ±Vref/2, the auxiliary one with ``force_aux`` at ±3Vref/2) and prints five constants, ``correction_0_mv`` to ``correction_4_mv``. Your backend adds them to the rebuilt input by code. They null each boundary's step at the trim conditions, which the offsets of the OTA and of each channel otherwise leave at up to ±18 mV (the plot below).

``make trim`` runs the procedure on the transistors with the settings ``CORNER``, ``TEMP``, ``VDD`` and ``SEED``, and ``--average 1024`` gives a die's production reading.

.. image:: trim_steps.png
   :width: 70%

Each boundary's step of the rebuilt input at the corner's conditions for the 24 mismatch samples of the sign-off run on commit a09b974 (schematic with the extracted OTA), before the correction (circles) and after it (squares). Before the correction the outer steps reach ±18 mV. After it, tt is zero by construction, as it is the trim's own condition, and what is left at ss_cold and ff_hot is the drift of the offset between the channels, up to +1.41 mV, against the plan's ±0.25 mV.

Recalibrating in the field
--------------------------

The channels' offsets drift from the trim conditions by up to about 1 mV of residue, at random from die to die, and the drift steps the rebuilt input at ±3Vref/4 by up to 1.4 mV. You remove that drift where the stage works by reading both offsets again. Mute the front end so that the input is at zero differential, and take two readings, each the mean of 1024 conversions.

=================================  =============  ==========
Reading                            ``force_aux``  Stage code
=================================  =============  ==========
main channel's residue, Rm         low            2
auxiliary channel's residue, Ra    high           2
=================================  =============  ==========

The trim takes the same two readings at 27 C and 1.8 V, after it has set the trim code, and gives them as ``baseline_main_mv`` (Bm) and ``baseline_aux_mv`` (Ba), with the constants C0 to C4. Keep all seven for each die. Your backend then uses these constants in place of the trim's.

=====================  ==============================
Stage code             Constant after recalibration
=====================  ==============================
0 and 4                Ck − 3/2 · (Ra − Ba)
1, 2 and 3             Ck − 1/2 · (Rm − Bm)
=====================  ==============================

A residue offset reaches the rebuilt input divided by the channel's gain, 2 for the main channel and 2/3 for the auxiliary one, which gives the two factors. The inner boundaries have the main channel on both sides, so their steps do not move. With 1024 conversions a reading, the noise of the four readings leaves about 23 µV of step (1σ). ``make recal`` runs the procedure on the transistors after ``make trim``, with the same ``CORNER`` and ``SEED`` and the ``TEMP`` and ``VDD`` where the stage works, and prints the new constants (``recalibrated_0_mv`` to ``recalibrated_4_mv``) and the steps that they leave. What the recalibration leaves is the ratio's drift and an even term, which the design notes (Channel step) trace to the charge of the samplers' summing-node switches. On this build they still step the rebuilt input by up to −0.27 mV at ss_cold and −0.18 mV at ff_hot, against the ±0.25 mV that the design aims at (the project's row ``channel_step_recalibrated`` in Results, missed in 1 of 8 samples at ss_cold and met in every sample at ff_hot).

Results
-------

Every figure in the table comes from the sign-off run of ``.ci/run`` on commit d457775 (``signoff run signoff/hoksam.toml``, 2026-12-23, 8 cores), the same command that CI runs. The OTA's own rows simulate its extracted layout, and its loop rows the extracted OTA in the stage's hold network, whose other blocks are schematics. The OTA's gain is read at the three corners and again at each end of the supply and temperature ranges on every process. The stage's rows simulate the extracted OTA in every bench that holds it, and the other blocks from their schematics with junction areas and estimated wire loads. The model's rows take the model's parameters from block decks at the same corner on the same netlists, and the agreement row compares the model with the whole stage at 33 DC inputs. The logic rows run the decoder's RTL in Icarus Verilog, and the flow rows come from the routed decoder. Mismatch rows use fixed seeds, 8 samples for the trim and 30 for the flash. The trimmed ratio is read at tt, ss_cold and ff_hot, and the tt samples again at 1.62 V at −40 C and 85 C. Rows marked stretch are printed and gate nothing. The last two rows before the ranges' rows are the project's own budget for the channel step, after the 27 C trim's correction alone and after the field recalibration. The ``settle`` deck steps at the 200 ns period in both channels and from beyond full scale, and compares each step's conversion with a conversion at the same input after quiet ones. Its stretched-hold figure, the former row, gave 0.4 µV, 4.3 µV and 3.7 µV at tt, ss_cold and ff_hot in the same run. The plots and the model's converter figures below keep the runs that they name.

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 6 14 14 10

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Source
     - Status
   * - OTA DC gain, lowest over a 1 Vppd differential output, extracted
     - at least 80
     - 90.621
     - dB
     - ss_cold
     - extracted OTA
     - met
   * - OTA differential loop phase margin in the hold-phase network
     - at least 60
     - 81.281
     - deg
     - ff_hot
     - extracted OTA, schematic hold network
     - met on the schematic
   * - OTA common-mode feedback loop phase margin
     - at least 45
     - 73.559
     - deg
     - ss_cold
     - extracted OTA, schematic hold network
     - met on the schematic
   * - Phase margin of the worse gain-boost loop
     - at least 45
     - 55.942
     - deg
     - ff_hot
     - extracted OTA, schematic hold network
     - met on the schematic
   * - Start-up of the OTA bias and common mode after a 1 us supply ramp
     - at most 10
     - 2.788
     - us
     - ss_cold
     - extracted OTA
     - met
   * - Full-scale residue step, differential error at the end of the 90 ns hold phase, whole stage with the extracted OTA
     - at most 250
     - 71
     - uV
     - ff_hot
     - schematic stage, extracted OTA
     - met on the schematic
   * - Aux-to-main gain ratio against 1/3 after one trim at 27 C and 1.8 V, every mismatch sample
     - at least -0.15, at most 0.15
     - 0.060304
     - %
     - ss_cold sample 3
     - schematic stage, extracted OTA
     - met on the schematic
   * - Aux-to-main gain ratio against 1/3 at the middle trim code, printed
     - no limit
     - 0.016679
     - %
     - tt sample 1
     - schematic stage, extracted OTA
     - measured on the schematic (stretch)
   * - Flash threshold at -3Vref/4, error as mean plus and minus 3 sigma, untrimmed, schematic
     - at least -60, at most 60
     - 23.216
     - mV
     - ss_cold, 3sigma of 30 samples
     - schematic
     - met on the schematic
   * - Flash threshold at -Vref/4, error as mean plus and minus 3 sigma, untrimmed, schematic
     - at least -60, at most 60
     - 17.692
     - mV
     - ss_cold, 3sigma of 30 samples
     - schematic
     - met on the schematic
   * - Flash threshold at +Vref/4, error as mean plus and minus 3 sigma, untrimmed, schematic
     - at least -60, at most 60
     - -15.445
     - mV
     - ff_hot, 3sigma of 30 samples
     - schematic
     - met on the schematic
   * - Flash threshold at +3Vref/4, error as mean plus and minus 3 sigma, untrimmed, schematic
     - at least -60, at most 60
     - -27.135
     - mV
     - ss_cold, 3sigma of 30 samples
     - schematic
     - met on the schematic
   * - Main-channel input-referred noise, rms differential, sampled kT/C plus ladder and OTA noise estimated with .noise
     - at most 200
     - 165.51
     - uV
     - tt
     - schematic with the extracted OTA
     - met on the schematic
   * - Auxiliary-channel input-referred noise, rms differential, estimated with .noise, printed
     - no limit
     - 496.03
     - uV
     - tt
     - schematic with the extracted OTA
     - measured on the schematic (stretch)
   * - Supply power of the whole stage while converting, on transistors
     - at most 3
     - 0.87961
     - mW
     - tt
     - schematic stage, extracted OTA
     - met on the schematic
   * - Samples of a full-scale sine whose rebuilt input misses the sampled input by more than Vref/16
     - at most 0
     - 0
     - 
     - tt
     - schematic stage, extracted OTA
     - met on the schematic
   * - Residue margin inside plus and minus Vref over a full-scale sine
     - at least 100
     - 174.47
     - mV
     - tt
     - schematic stage, extracted OTA
     - met on the schematic
   * - DC inputs of a 33-step full-range staircase whose rebuilt input misses the applied input by more than Vref/16
     - at most 0
     - 0
     - 
     - tt
     - schematic stage, extracted OTA
     - met on the schematic
   * - Residue margin inside plus and minus Vref over a 33-step full-range staircase
     - at least 100
     - 169.86
     - mV
     - ss_cold
     - schematic stage, extracted OTA
     - met on the schematic
   * - Largest difference between the model's and the transistors' residue over 33 DC inputs
     - at most 1
     - 0.1993
     - mV
     - ff_hot
     - model against the schematic stage, extracted OTA
     - met on the schematic
   * - Model peak SNDR on the 120-tone QAM signal, with the auxiliary channel against without it
     - at least 4
     - 3.6343
     - dB
     - tt
     - model
     - missed on the schematic (stretch)
   * - Model peak SNDR on the 120-tone QAM signal, ideal 10-bit backend, printed
     - no limit
     - 58.186
     - dB
     - tt
     - model
     - measured on the schematic (stretch)
   * - Model MTPR at the SNDR peak on the 120-tone QAM signal, printed
     - no limit
     - 64.672
     - dB
     - tt
     - model
     - measured on the schematic (stretch)
   * - Failed checks of the decoder's self-checking bench around the model
     - at most 0
     - 0
     - 
     - tt
     - RTL in the model
     - met
   * - Unknown decoder outputs after reset in Icarus
     - at most 0
     - 0
     - 
     - tt
     - RTL
     - met
   * - Worst setup slack of the routed decoder at the slow and fast corners with a 5% derate
     - at least 0
     - 3.5864
     - ns
     - tt
     - routed decoder layout
     - met
   * - Worst hold slack of the routed decoder at the slow and fast corners with a 5% derate
     - at least 0
     - 88.846
     - ns
     - tt
     - routed decoder layout
     - met
   * - Routing and DRC violations of the routed decoder
     - at most 0
     - 0
     - 
     - tt
     - routed decoder layout
     - met
   * - Step of the rebuilt input at the worst channel or reference boundary after the trim's per-code correction, every mismatch sample
     - at least -0.25, at most 0.25
     - -1.6847
     - mV
     - ss_cold sample 1
     - schematic stage, extracted OTA
     - missed on the schematic
   * - Step of the rebuilt input at the worst channel or reference boundary after the field recalibration of the channel offsets, every mismatch sample
     - at least -0.25, at most 0.25
     - -0.28829
     - mV
     - ss_cold sample 3
     - schematic stage, extracted OTA
     - missed on the schematic
   * - OTA DC gain, lowest over a 1 Vppd differential output, extracted, at each end of the supply and temperature ranges
     - at least 80
     - 85.823
     - dB
     - ff_hot temp=85 vdd=1.62
     - extracted OTA
     - met
   * - Aux-to-main gain ratio against 1/3 at 1.62 V, -40 C and 85 C on the typical process after one trim at 27 C and 1.8 V, every mismatch sample
     - at least -0.15, at most 0.15
     - 0.059127
     - %
     - tt sample 8
     - schematic stage, extracted OTA
     - met on the schematic

The drawn OTA's own configuration, ``signoff/ota.toml``, ended in SIGNOFF PASS in the same run: DRC clean in KLayout and Magic, LVS matched, a DC gain of 90.62 dB to 93.06 dB on the extracted layout, and both of its planted faults caught. At the ends of the supply and temperature ranges the gain is lowest on the ff process at 1.62 V and 85 C, 85.82 dB against 80 dB. The stage's two planted faults, the auxiliary channel's legs crossed at the top level and a decoder that ignores ``force_aux``, failed ``model_agreement`` and ``logic_failures`` as they must.

Two rows and one stretch row are missed. The channel step after the 27 C trim's correction alone misses the plan's ±0.25 mV at ss_cold (up to −1.68 mV) and ff_hot (up to +0.62 mV), as the two channels' offsets drift at random from the trim conditions (the analysis and three attempts are in the design notes, Channel step). The field recalibration brings every sample within −0.29 mV at ss_cold and ±0.09 mV at ff_hot, still outside ±0.25 mV in 3 of 8 samples at ss_cold. The model's SNDR gain is 3.63 dB to 3.82 dB, below the 4 dB of its stretch row, as the Model section below explains. The trimmed ratio holds ±0.15% at tt, ss_cold and ff_hot and in the tt samples at 1.62 V at −40 C and 85 C. The other crossings of supply and temperature were read once outside CI, in the Crossings guide.

.. image:: residue.png
   :width: 70%

The residue over a ramp of 521 points from the model at tt, with the whole stage's 33 points, and the difference between the two below, from the same run. The largest difference is 0.280 mV at tt, 0.180 mV at ss_cold and 0.329 mV at ff_hot, each at −1.25 V, the end of the auxiliary channel's range.

.. image:: settling.png
   :width: 70%

The residue's distance from its final value after a full-scale step (−0.333 V to +0.333 V), on the whole stage with the extracted OTA, from the ``settle`` deck of the same run at each corner. The hold phase ends at 89.5 ns.

Converter figures from the model
--------------------------------

With an ideal 10-bit backend after it, the model converts a multi-carrier record of 64 frames of 1024 samples at 5 MS/s. Each frame carries fresh 64-QAM data on 120 tones and leaves 8 tone slots empty. The source is held at the specified ±1.25 V, and its clipping counts as error. Levels are in dBFS, where 0 dBFS is the power of a sine of 1.25 V peak (0.884 V rms). Each peak is placed to 0.1 dB on the whole record, and the design notes, section Model, describe the record, the figures and the search.

The first three lines of the table come from the ``model`` bench of the sign-off run of ``.ci/run`` on commit a09b974, whose block decks simulated the extracted OTA at each corner and measured the comparator offsets (+0.51 mV, +0.17 mV, −0.17 mV and −0.51 mV from −3Vref/4 to +3Vref/4 at tt). The last line comes from the model command on the schematics at tt (``python3 model/parameters.py --corner tt --jobs 2``, the command of ``make model CORNER=tt`` without writing the package). Every figure is the model's.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak SNDR with the auxiliary channel
     - Peak SNDR without it
     - SNDR gain
     - MTPR at each peak, with and without
   * - tt
     - 58.30 dB at −9.8 dBFS
     - 54.46 dB at −17.5 dBFS
     - 3.84 dB
     - 64.7 dB and 60.7 dB
   * - ss_cold
     - 58.72 dB at −9.8 dBFS
     - 54.88 dB at −17.5 dBFS
     - 3.83 dB
     - 65.0 dB and 61.4 dB
   * - ff_hot
     - 57.52 dB at −9.7 dBFS
     - 53.74 dB at −17.5 dBFS
     - 3.79 dB
     - 64.0 dB and 60.1 dB
   * - tt, schematics of this build
     - 58.26 dB at −9.7 dBFS
     - 54.41 dB at −17.5 dBFS
     - 3.86 dB
     - 64.7 dB and 60.9 dB

The printed rows are ``sndr_db``, ``sndr_gain_db`` and ``mtpr_db`` (the MTPR with the auxiliary channel at its SNDR peak). The command also prints the plain stage's peak as ``sndr_plain_db`` and both levels as ``sndr_level_dbfs`` and ``sndr_plain_level_dbfs``, and writes every level that it converted to ``multicarrier.csv``. The top of each curve is flat within 0.15 dB over nearly 1 dB of level, and the search can end on a ripple of it, so a peak's value is good to about 0.15 dB. The model's noise is on in every run, and the stage runs at the trim code whose ratio lies nearest 1/3, with the corrections that null the model's own steps.

.. image:: sndr.png
   :width: 70%

SNDR and MTPR against the level, from the model in the ``model`` bench of the same sign-off run at tt, drawn by ``make datasheet``. The lines are the coarse pass over the first 16 frames, and the dots are the levels of the whole record that place each peak. The 16 frames clip about 1.5 dB later than the whole record, whose largest sample is that much larger. Without the auxiliary channel the stage's peak lies at −17.5 dBFS, where the record's largest sample reaches the plain stage's ±0.5 V, and with it at −9.7 dBFS, where that sample reaches the source's ±1.25 V.

The published dual-sampling stage gains about 5 dB of SNDR and over 10 dB of MTPR against a conventional stage on a 120-tone QAM signal (Lin, Doris, Hegt and van Roermund, "An 11b pipeline ADC with dual sampling technique for converting multi-carrier signals", ISCAS 2011, Section IV). Hoksam's model gains 3.8 dB of SNDR and 3.6 dB to 4.1 dB of MTPR at every corner. Neither the circuit's errors nor its noise set that figure. The ideal stage of ``model/corners/nominal.sv`` gains 3.83 dB without noise (``python3 model/parameters.py --package model/corners/nominal.sv``) and 3.89 dB with the stage's noise (``make model-estimate``). At its peak the dual stage takes 7.8 dB more level than the plain stage, close to the 20·log10(2.5) = 8.0 dB of its wider range. But 19% of the record's samples then lie beyond ±3Vref/4, where the auxiliary channel's quantization and noise are both three times larger, so its error power is 2.55 times (4.1 dB) larger. That leaves about 3.7 dB, and noise cannot change it, since it scales in the two channels as their quantization does. The share beyond ±3Vref/4 falls as the record's crest factor grows, so the gain depends on the record as well: the same ideal stage gains 3.89 dB to 4.21 dB on four records of different seeds.

``make model-estimate`` checks the method against an estimate made outside the project, on 256 frames within ±1.25 V with the stage's noise and an ideal 10-bit backend. It plants each error in the ideal stage with the noise of ``model/corners/tt.sv`` (168 µV main, 504 µV auxiliary) and takes what it costs the peak SNDR with the auxiliary channel. An offset between the channels shifts the rebuilt input of codes 0 and 4, so it steps the rebuilt input by the same amount at ±3Vref/4. A ratio error leaves its steps in place unless the table says they are corrected. The table gives each figure in both signs. Nothing in the model was tuned to the estimate.

.. list-table::
   :header-rows: 1

   * - Planted error
     - Known estimate
     - Model, at its own peak
     - Model, at the error-free peak's level (−9.6 dBFS)
   * - none, gain over a plain stage
     - about 4.5 dB
     - 3.89 dB (3.89 dB to 4.21 dB on four records)
     -
   * - offset of 0.25 mV
     - 0.3 dB
     - 0.35 dB
     - 0.35 dB and 0.43 dB
   * - offset of 0.5 mV
     - 1.1 dB
     - 1.27 dB and 1.28 dB
     - 1.29 dB and 1.35 dB
   * - offset of 1.0 mV
     - 3.4 dB
     - 3.01 dB and 3.04 dB
     - 3.61 dB
   * - offset of 1.5 mV
     - 5.6 dB
     - 3.77 dB and 3.78 dB
     - 5.88 dB and 5.89 dB
   * - ratio error of 0.1%
     - 0.6 dB
     - 0.67 dB and 0.68 dB
     - 0.69 dB
   * - ratio error of 0.1%, steps corrected
     -
     - 0.15 dB
     - 0.18 dB and 0.19 dB

Up to 0.5 mV and for the ratio error, the model agrees with the estimate within 0.2 dB at its own peak. Its error-free gain is 0.6 dB lower on the project's record and 0.3 dB to 0.5 dB lower on the three others. From 1 mV on, the two agree within 0.3 dB only at a fixed level, because the dual stage's own peak moves down to −15.2 dBFS at 1.0 mV and −16.3 dBFS to −16.6 dBFS at 1.5 mV, where few samples reach the auxiliary channel, and it stays 0.1 dB above the plain stage's peak at 1.5 mV, where the estimate has it 1.1 dB below. The run took 16 minutes with one other simulation beside it.

SNDR over the trim samples
--------------------------

``make model-sweep`` repeats the multi-carrier sweep for each trim sample of a sign-off run, on the model of the sample's corner. Each sample gives the model its measured ratio error at its trimmed code and its four boundary steps at the corner's conditions, once as the 27 C trim alone leaves them (``step_corrected_*``) and once as the field recalibration leaves them (``step_recalibrated_*``). The backend holds the constants that null the steps of the model with the sample's ratio, and the die carries the steps that the sample has left. The command prints each sample's peaks and gain in both settings, writes them to ``sweep.csv``, and prints the spread by corner. It fails on a trim log that lacks either set of steps.

The table comes from ``python3 model/sweep.py --run RUN --jobs 4`` over all 24 samples, where RUN gathers the trim samples of three ``signoff sim signoff/hoksam.toml trim`` runs on this build's trim (``--corner tt`` on commit 8d99077, ``--corner ss_cold`` and ``--corner ff_hot`` on the same trim before its last search rule, which gave the same codes). Those runs still took the recalibration's baseline from the intercept of the code-2 readings, which the trim now reads at zero input, a change of a few microvolts of step. The corner packages were those of the sign-off run on commit a09085b, with the comparator offsets of the flash search's last window. Every figure is the model's, with the samples' steps and ratios from the transistors (schematic with the extracted OTA), and the sweep took 20 minutes with four samples at a time.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst step after the trim alone
     - Gain after the trim alone, least, median and largest
     - Worst step after the recalibration
     - Gain after the recalibration, least, median and largest
   * - tt
     - 0
     - +3.73 dB, +3.82 dB, +3.84 dB
     - 0.017 mV
     - +3.69 dB, +3.81 dB, +3.84 dB
   * - ss_cold
     - 1.40 mV
     - +0.41 dB, +0.88 dB, +3.31 dB
     - 0.32 mV
     - +3.61 dB, +3.85 dB, +3.90 dB
   * - ff_hot
     - 1.08 mV
     - +1.06 dB, +3.61 dB, +3.83 dB
     - 0.27 mV
     - +3.66 dB, +3.77 dB, +3.87 dB

At tt the trim's conditions are the corner's, so the trim alone leaves no step, and the recalibration only moves the constants by the readings' small differences. At ss_cold the trim alone leaves outer steps of 0.5 mV to 1.4 mV in every sample, and the median die gains only 0.88 dB over a plain stage, its peak moved down to about −16 dBFS, where few samples reach the auxiliary channel. After the recalibration every ss_cold sample gains 3.61 dB or more, within 0.25 dB of the corner's own model (3.83 dB), although four of them still step by 0.27 mV to 0.32 mV. At ff_hot the worst sample, whose outer step of −1.08 mV left it 1.06 dB, gains 3.66 dB after the recalibration. No sample reaches the 4 dB of the stretch row, which lies above the 3.8 dB to 3.9 dB of the error-free model on this record.

Trim with noise
---------------

A silent transistor run reads each residue exactly, but a die does not. ``make model-trim`` runs the trim's search (bits from the MSB down, then the nearer of the code and its upper neighbour) on the model at tt with its noise on, over 100 dice whose ratio is shifted by a seeded normal draw with a sigma of 0.3%, once with single conversions a reading and once with the mean of 1024. Every run of a die draws its noise from its own seed. It then takes each die's ratio error at its trimmed code without noise. The corner package is the tt one of the sign-off run on commit a09085b (``make model-corners``), and the run took 71 s.

.. list-table::
   :header-rows: 1

   * - Conversions a reading
     - Mean
     - Sigma
     - Least
     - Largest
     - Dice beyond ±0.15%
   * - 1
     - −0.038%
     - 0.392%
     - −0.920%
     - +0.966%
     - 65 of 100
   * - 1024
     - −0.007%
     - 0.035%
     - −0.070%
     - +0.068%
     - 0 of 100

A single reading trims a die at random, because the auxiliary channel's 504 µV of input-referred noise moves each compared ratio by about 0.4%. The mean of 1024 conversions brings the spread to about a third of the trim's 0.1% step.

Layout
------

.. image:: ota_layout.png
   :width: 50%

The OTA is drawn by ``layout/ota.py`` (``make layout``), 214 µm by 271 µm, with a common-centroid input pair and dummies, each differential pair routed about a quiet track, and every simulation of the stage uses its extracted netlist. The other blocks are schematics, and the decoder is routed by the stock OpenROAD flow (``doc/decoder_layout.png``).
