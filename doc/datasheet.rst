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

The plot shows the stage code against the input at tt, from the model over a ramp of 521 points and from the whole stage (schematic with the extracted OTA) at the 33 points of the model's agreement run, with the auxiliary channel's range shaded. Both come from the ``model`` bench of the sign-off run on commit a09085b.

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

Each boundary's step of the rebuilt input at the corner's conditions for the 24 mismatch samples of the sign-off run on commit a09085b (schematic with the extracted OTA), before the correction (circles) and after it (squares). Before the correction the outer steps reach ±18 mV. After it, tt is zero by construction, as it is the trim's own condition, and what is left at ss_cold and ff_hot is the drift of the offset between the channels, up to +1.40 mV, against the plan's ±0.25 mV.

Recalibrating in the field
--------------------------

The channels' offsets drift from the trim conditions by up to about 1 mV of residue, at random from die to die, and the drift steps the rebuilt input at ±3Vref/4 by up to 1.4 mV. You remove that drift where the stage works by reading both offsets again. Mute the front end so that the input is at zero differential, and take two readings, each the mean of 1024 conversions.

==============================  ===============  =========================================
Reading                         ``force_aux``    Stage code
==============================  ===============  =========================================
main channel's residue, Rm      low              2
auxiliary channel's residue, Ra high             2
==============================  ===============  =========================================

The trim takes the same two readings at 27 C and 1.8 V, after it has set the trim code, and gives them as ``baseline_main_mv`` (Bm) and ``baseline_aux_mv`` (Ba), with the constants C0 to C4. Keep all seven for each die. Your backend then uses these constants in place of the trim's.

=====================  ==============================
Stage code             Constant after recalibration
=====================  ==============================
0 and 4                Ck − 3/2 · (Ra − Ba)
1, 2 and 3             Ck − 1/2 · (Rm − Bm)
=====================  ==============================

A residue offset reaches the rebuilt input divided by the channel's gain, 2 for the main channel and 2/3 for the auxiliary one, which gives the two factors. The inner boundaries have the main channel on both sides, so their steps do not move. With 1024 conversions a reading, the noise of the four readings leaves about 23 µV of step (1σ). ``make recal`` runs the procedure on the transistors after ``make trim``, with the same ``CORNER`` and ``SEED`` and the ``TEMP`` and ``VDD`` where the stage works, and prints the new constants (``recalibrated_0_mv`` to ``recalibrated_4_mv``) and the steps that they leave. What the recalibration leaves is the ratio's drift and a reference term that moves apart from the signal gain. On this build they still step the rebuilt input by up to +0.32 mV at ss_cold and −0.27 mV at ff_hot, against the ±0.25 mV that the design aims at (the project's row ``channel_step_recalibrated`` in Results, missed in 4 of 8 samples at ss_cold and 1 of 8 at ff_hot).

Results
-------

Every figure in the table comes from the sign-off run of ``.ci/run`` on commit a09085b (``signoff run signoff/hoksam.toml``, 2026-12-21, 8 cores), the same command that CI runs. The OTA's own rows simulate its extracted layout. The stage's rows simulate the extracted OTA in every bench that holds it, and the other blocks from their schematics with junction areas and estimated wire loads. The model's rows take the model's parameters from block decks at the same corner on the same netlists, and the agreement row compares the model with the whole stage at 33 DC inputs. The logic rows run the decoder's RTL in Icarus Verilog, and the flow rows come from the routed decoder. Mismatch rows use fixed seeds, 8 samples for the trim and 30 for the flash. Rows marked stretch are printed and gate nothing. The last row is the project's own budget for the channel step after the trim's correction.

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
     - 84.835
     - dB
     - ss_cold
     - extracted OTA
     - met
   * - OTA differential loop phase margin in the hold-phase network
     - at least 60
     - 80.038
     - deg
     - ff_hot
     - extracted OTA
     - met
   * - OTA common-mode feedback loop phase margin
     - at least 45
     - 67.431
     - deg
     - ss_cold
     - extracted OTA
     - met
   * - Phase margin of the worse gain-boost loop
     - at least 45
     - 59.924
     - deg
     - ff_hot
     - extracted OTA
     - met
   * - Start-up of the OTA bias and common mode after a 1 us supply ramp
     - at most 10
     - 2.388
     - us
     - tt
     - extracted OTA
     - met
   * - Full-scale residue step, differential error at the end of the 90 ns hold phase, whole stage with the extracted OTA
     - at most 250
     - 45.3
     - uV
     - tt
     - schematic stage, extracted OTA
     - met
   * - Aux-to-main gain ratio against 1/3 after one trim at 27 C and 1.8 V, every mismatch sample
     - at least -0.15, at most 0.15
     - -0.082243
     - %
     - ss_cold sample 8
     - schematic stage, extracted OTA
     - met
   * - Aux-to-main gain ratio against 1/3 at the middle trim code, printed
     - no limit
     - 0.32365
     - %
     - tt sample 1
     - schematic stage, extracted OTA
     - printed
   * - Flash threshold at -3Vref/4, error as mean plus and minus 3 sigma, untrimmed, schematic
     - at least -60, at most 60
     - 23.419
     - mV
     - ss_cold, 3sigma of 30 samples
     - schematic
     - met
   * - Flash threshold at -Vref/4, error as mean plus and minus 3 sigma, untrimmed, schematic
     - at least -60, at most 60
     - 17.574
     - mV
     - ff_hot, 3sigma of 30 samples
     - schematic
     - met
   * - Flash threshold at +Vref/4, error as mean plus and minus 3 sigma, untrimmed, schematic
     - at least -60, at most 60
     - -15.044
     - mV
     - ff_hot, 3sigma of 30 samples
     - schematic
     - met
   * - Flash threshold at +3Vref/4, error as mean plus and minus 3 sigma, untrimmed, schematic
     - at least -60, at most 60
     - -26.83
     - mV
     - ss_cold, 3sigma of 30 samples
     - schematic
     - met
   * - Main-channel input-referred noise, rms differential, sampled kT/C plus ladder and OTA noise estimated with .noise
     - at most 200
     - 168.21
     - uV
     - tt
     - schematic with the extracted OTA
     - met
   * - Auxiliary-channel input-referred noise, rms differential, estimated with .noise, printed
     - no limit
     - 504.27
     - uV
     - tt
     - schematic with the extracted OTA
     - printed
   * - Supply power of the whole stage while converting, on transistors
     - at most 3
     - 0.88042
     - mW
     - tt
     - schematic stage, extracted OTA
     - met
   * - Samples of a full-scale sine whose rebuilt input misses the sampled input by more than Vref/16
     - at most 0
     - 0
     - 
     - tt
     - schematic stage, extracted OTA
     - met
   * - Residue margin inside plus and minus Vref over a full-scale sine
     - at least 100
     - 172.7
     - mV
     - tt
     - schematic stage, extracted OTA
     - met
   * - DC inputs of a 33-step full-range staircase whose rebuilt input misses the applied input by more than Vref/16
     - at most 0
     - 0
     - 
     - tt
     - schematic stage, extracted OTA
     - met
   * - Residue margin inside plus and minus Vref over a 33-step full-range staircase
     - at least 100
     - 169.66
     - mV
     - ss_cold
     - schematic stage, extracted OTA
     - met
   * - Largest difference between the model's and the transistors' residue over 33 DC inputs
     - at most 1
     - 0.32898
     - mV
     - ff_hot
     - model against the schematic stage, extracted OTA
     - met
   * - Model peak SNDR on the 120-tone QAM signal, with the auxiliary channel against without it
     - at least 4
     - 3.0533
     - dB
     - ss_cold
     - model
     - missed (stretch)
   * - Model peak SNDR on the 120-tone QAM signal, ideal 10-bit backend, printed
     - no limit
     - 60.365
     - dB
     - tt
     - model
     - printed
   * - Model MTPR at the SNDR peak on the 120-tone QAM signal, printed
     - no limit
     - 78.065
     - dB
     - tt
     - model
     - printed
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
     - 1.4041
     - mV
     - ss_cold sample 4
     - schematic stage, extracted OTA
     - missed

The drawn OTA's own configuration, ``signoff/ota.toml``, ended in SIGNOFF PASS in the same run: DRC clean in KLayout and Magic, LVS matched, a DC gain of 84.83 dB to 86.54 dB on the extracted layout, and both of its planted faults caught. The stage's two planted faults, the auxiliary channel's legs crossed at the top level and a decoder that ignores ``force_aux``, failed ``model_agreement`` and ``logic_failures`` as they must.

Two figures are missed. The channel step after the per-code correction misses the plan's ±0.25 mV at ss_cold and ff_hot, as the offset between the two channels drifts from the trim conditions (three attempts in the design notes, Channel step). The model's SNDR gain of 3.05 dB to 3.38 dB lies below the 4 dB stretch row, as the plan's estimate of about 3 dB for an error-free stage foresaw.

.. image:: residue.png
   :width: 70%

The residue over a ramp of 521 points from the model at tt, with the whole stage's 33 points, and the difference between the two below, from the same run. The largest difference is 0.280 mV at tt, 0.180 mV at ss_cold and 0.329 mV at ff_hot, each at −1.25 V, the end of the auxiliary channel's range.

.. image:: settling.png
   :width: 70%

The residue's distance from its final value after a full-scale step (−0.333 V to +0.333 V), on the whole stage with the extracted OTA, from the ``settle`` deck of the same run at each corner. The hold phase ends at 89.5 ns.

Converter figures from the model
--------------------------------

With an ideal 10-bit backend after it, the model converts a multi-carrier signal of 120 QAM tones with 8 empty slots. The table gives each peak at each corner, from the same run. The input power is the signal's rms against that of a 1.25 V peak sine.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak SNDR with the auxiliary channel
     - Peak SNDR without it
     - SNDR gain
     - MTPR at each SNDR peak, with and without
     - Highest MTPR of the sweep, with and without
   * - tt
     - 60.36 dB at −8.5 dB
     - 56.98 dB at −18.0 dB
     - 3.38 dB
     - 78.1 dB and 69.4 dB
     - 78.1 dB and 74.8 dB
   * - ss_cold
     - 60.55 dB at −8.5 dB
     - 57.50 dB at −18.0 dB
     - 3.05 dB
     - 74.0 dB and 70.9 dB
     - 78.1 dB and 75.7 dB
   * - ff_hot
     - 59.49 dB at −8.4 dB
     - 56.28 dB at −18.0 dB
     - 3.21 dB
     - 72.0 dB and 71.8 dB
     - 76.3 dB and 74.1 dB

The printed rows are ``sndr_db``, ``sndr_gain_db`` and ``mtpr_db`` (the MTPR with the auxiliary channel at its SNDR peak), and the other columns come from the command's ``multicarrier.csv`` of each corner. MTPR rests on the noise in 8 empty slots of one record, so it moves by a few dB from level to level, as the plot shows. The model's noise is on in every run, and the stage runs at the trim code whose ratio lies nearest 1/3, with the corrections that null the model's own steps.

.. image:: sndr.png
   :width: 70%

SNDR and MTPR against input power at tt. Without the auxiliary channel the stage clips near −18 dB, and with it near −8.5 dB, where the auxiliary channel clips in turn. The published dual-sampling stage gains about 5 dB of SNDR and over 10 dB of MTPR against a conventional stage on a 120-tone QAM signal (Lin, Doris, Hegt and van Roermund, "An 11b pipeline ADC with dual sampling technique for converting multi-carrier signals", ISCAS 2011, Section IV). That stage divides by 2.5 with 2 Vppd, where Hoksam divides by 3, so its auxiliary channel loses less resolution. Hoksam gains 3.05 dB to 3.38 dB of SNDR, which the architecture's estimate of about 3 dB for an error-free stage with A = 3 foresaw. Its MTPR gain is 0.2 dB to 8.7 dB between the two SNDR peaks and 2.2 dB to 3.3 dB between the highest MTPRs of each sweep.

SNDR over the trim samples
--------------------------

``make model-sweep`` repeats the multi-carrier sweep for each of the 24 trim samples of the sign-off run on commit a09085b, on the model of the sample's corner. Each sample gives the model its measured ratio error at its trimmed code and its four boundary steps at the corner's conditions. The sweep runs once before the per-code correction (the steps as measured, and no constants in the backend) and once after it (the steps left after the trim's constants). The table gives the peak SNDR with the auxiliary channel and its gain over the same sample's stage without it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak SNDR before correction
     - Peak SNDR after correction
     - SNDR gain before correction
     - SNDR gain after correction
   * - tt
     - 51.62 dB to 55.18 dB
     - 60.05 dB to 60.39 dB
     - −2.30 dB to +1.28 dB
     - +3.07 dB to +3.41 dB
   * - ss_cold
     - 51.29 dB to 53.43 dB
     - 56.03 dB to 59.99 dB
     - −2.42 dB to −2.30 dB
     - −1.40 dB to +2.61 dB
   * - ff_hot
     - 50.62 dB to 56.40 dB
     - 57.21 dB to 59.58 dB
     - −2.44 dB to +3.66 dB
     - +0.93 dB to +3.32 dB

Over all 24 samples, the median gain is −2.36 dB before the correction and +3.08 dB after it. Without the correction the steps of up to ±18 mV at the outer boundaries cost more than the auxiliary channel brings, so the dual stage is worse than a plain one on most dice. With it, every sample at tt keeps the error-free model's gain, and the samples whose corrected step drifts beyond the plan's ±0.25 mV lose part of it, down to −1.40 dB at ss_cold sample 2, whose corrected steps are +1.33 mV at −3Vref/4 and −1.14 mV at +3Vref/4, the drift between the channels that the design notes describe under Channel step. No sample reaches the 4 dB of the stretch row, which lies above the error-free estimate of about 3 dB. The sweep took 10.4 minutes with four samples at a time.

Trim with noise
---------------

A silent transistor run reads each residue exactly, but a die does not. ``make model-trim`` runs the trim's search (bits from the MSB down, then the nearer of the code and its upper neighbour) on the model at tt with its noise on, over 100 dice whose ratio is shifted by a seeded normal draw with a sigma of 0.3%, once with single conversions a reading and once with the mean of 1024. It then takes each die's ratio error at its trimmed code without noise. The corner package is the tt one of the sign-off run on commit a09085b (``make model-corners``).

.. list-table::
   :header-rows: 1

   * - Conversions a reading
     - Mean
     - Sigma
     - Least
     - Largest
     - Dice beyond ±0.15%
   * - 1
     - +0.029%
     - 0.382%
     - −1.136%
     - +1.058%
     - 71 of 100
   * - 1024
     - +0.001%
     - 0.034%
     - −0.069%
     - +0.076%
     - 0 of 100

A single reading trims a die at random, because the auxiliary channel's 510 µV of input-referred noise moves each compared ratio by about 0.4%. The mean of 1024 conversions brings the spread to about a third of the trim's 0.1% step.

Layout
------

.. image:: ota_layout.png
   :width: 50%

The OTA is drawn by ``layout/ota.py`` (``make layout``), 201 µm by 234 µm, with a common-centroid input pair and dummies, and every simulation of the stage uses its extracted netlist. The other blocks are schematics, and the decoder is routed by the stock OpenROAD flow (``doc/decoder_layout.png``).
