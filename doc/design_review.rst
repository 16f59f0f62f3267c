Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the specification and the plan, and again in a second reading of the plan. Each finding below is a failing case worked by hand, with the fix that the design carries and the bench or test that covers it. Where that bench is not built yet, the table says so, and the part stands in ``signoff/pending``. Figures quoted for the first two reviews come from schematic runs. The third review names the netlist of each figure.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An injector from an auxiliary output to a tap of the same string only shunts the units between them, so the trim reaches −0.73% to +0.42% with uneven steps, and code 31 has no upper neighbour.
     - blocks gain_ratio_trimmed
     - Taps from a separate trim divider that is linear in the code, injectors of about 200 kΩ sized by a nodal solution, selectors under 1% of the injector path, and a search clamped at codes 0 and 31 with an end-of-range report.
     - ``scaler`` bench at every corner (range, largest step, monotonicity), and the trim tests beyond each end of the range.
   * - R2
     - The string's midpoint is a virtual ground for a differential signal, so each auxiliary tap has 3.33 kΩ of Thevenin resistance. A 6.6 kΩ main scaler would make the channels sample 1.6 ns apart.
     - blocks the equal time constants
     - ``scaler_main`` and the flash input network are 3.43 kΩ and 3.47 kΩ per leg, built from the string's own units, the extra units for the string's distributed capacitance.
     - ``lag`` bench at codes 0, 16 and 31.
   * - R3
     - At ss_cold and 1.62 V a standard NMOS switch is off near mid-rail, so the switch resistance of the two channels differs by hundreds of ohms.
     - blocks the 50 ps budget
     - Transmission gates of low-Vt devices whose NMOS halves take a bootstrapped gate, 34.5 Ω to 39.1 Ω over 0.65 V to 1.15 V at ss_cold.
     - ``lag`` bench at every corner, where the channels meet 50 ps. At the crossings it misses 50 ps at ss_hot and ss_cold_low_passives (``crossing_lag`` in ``signoff/pending``).
   * - R4
     - A one-pole settling budget with 60 degrees of margin leaves 0.41 mV to 0.95 mV of error after 80 ns at ss_cold.
     - blocks residue_settling
     - A two-pole budget with β·GBW of at least 22 MHz at ss_cold and 65 to 70 degrees of margin.
     - ``settle`` in both directions, with ``ota_loop`` on the same network.
   * - R5
     - The switched-capacitor CMFB node and the summing nodes in hold have no DC path, so ``.op``, ``.ac`` and ``.noise`` set them through gmin and report figures from a wrong operating point.
     - blocks the OTA rows and noise_main
     - DC gain from a clocked transient. AC and noise decks hold those nodes through 1 TΩ at values from a transient in the same deck, print them, and fail beyond 10 mV.
     - ``ota_dc``, ``ota_loop`` and ``noise``.
   * - R6
     - The 30 kΩ string loads the 50 Ω source legs, so the pins carry 0.33% less than the source, 2.8 mV to 3.1 mV of model error at full scale.
     - blocks model_agreement
     - The model takes the source and input resistance from a scaler bench driven through 50 Ω per leg.
     - ``model_agreement`` at every corner, with the loading from the ``scaler`` deck, and the model test on a corner with a known 0.33% loss, whose full-scale auxiliary residue moves by 2.75 mV.
   * - R7
     - A 2 MHz tone at 5 MS/s repeats every five samples, and counting the source at the sampling edge turns the channel lag into false errors.
     - blocks stage_sine_codes
     - 13 cycles in 32 samples, a bench that fails unless all five codes and both switch-overs occur, and the main sampler's held input as the reference.
     - ``stage_sine``, and the tests of the record check with a known lag and a planted wrong reference.
   * - R8
     - The OTA offset reaches both channels as Vos/β, so the rebuilt input steps by Vos/β at each channel boundary, 6 mV at 2.4 mV of offset.
     - costs model_sndr_gain
     - The OTA is sized for an offset sigma under 0.5 mV, and the trim reports each die's offset step from its intercepts.
     - ``ota_dc`` prints each sample's offset, and ``trim`` prints the offset step. The OTA's offset sigma is about 1.2 mV to 1.6 mV after the noise fix (a 10-sample run and a hand estimate), above the 0.5 mV budget, and stands in ``signoff/pending``. The model carries each sample's steps and their correction in ``make model-sweep`` (the datasheet).
   * - R9
     - Main readings at ±Vref/8 lie 62.5 mV from the inner thresholds, which the flash row lets move 60 mV.
     - costs margin
     - Main readings at ±Vref/16 and auxiliary readings at ±3Vref/8.
     - The trim test with an inner threshold moved by −63 mV, and ``trim`` at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A single residue reading on a real die carries about 340 µV of noise, so each compared ratio is uncertain by about 0.43% against a 0.1% step. Silent transistor runs hide it.
     - trims real dice at random
     - A production reading is the mean of 1024 conversions (about 0.014% in ratio). The trim script takes an averaging count, and silent transistor runs keep single readings.
     - The trim script's ``--average`` option, whose help gives the production count, and ``make model-trim``: the search on the model with its noise on (tt corner of the sign-off run on commit a09085b, 100 dice with a ratio sigma of 0.3%) left a trimmed ratio error sigma of 0.38% with 71 dice beyond ±0.15% on single readings, and 0.034% with none beyond (−0.069% to +0.076%) on the mean of 1024.
   * - S2
     - A main scaler 2 kΩ too high makes the channels sample 1 ns apart, which no binding row sees.
     - hides a missed time-constant match
     - The model command must fail at every corner when the ``lag`` bench finds more than 50 ps between the channels at codes 0, 16 or 31, or gives no reading.
     - The model command stops with an error at any corner where ``lag`` gives more than 50 ps at code 0, 16 or 31, or no figure, so ``model_agreement`` has no value there. Its test holds each code to 50 ps on either side.
   * - S3
     - In phi1 the OTA drives a quarter of its hold load, so a common-mode loop that just meets 45 degrees in hold can ring in track.
     - can break ota_cm_pm
     - The common-mode loop is measured in both the phi1 and the phi2 networks, the lower margin is reported as ``cm_pm_deg``, and a common-mode step in phi1 is simulated.
     - ``ota_loop`` prints ``cm_pm_phi1_deg``, ``cm_pm_phi2_deg``, their minimum as ``cm_pm_deg``, and ``cm_step_overshoot_pct`` from a common-mode step in phi1.
   * - S4
     - A 1 µs supply ramp can start a bias loop through coupling even when its start-up circuit is too weak, which a slow chip supply would not.
     - can hide a dead bias
     - The bias must start both from the 1 µs ramp and from a forced zero-current state released at full supply, at every corner.
     - ``ota_start`` runs both cases at every corner and reports the worse as ``time_us``. A case that never starts prints no time, so the row fails.

Review of the first landing
---------------------------

The first landing's netlists, benches and runs were read and probed, and the plan was changed (L1 to L7). One reviewer who had no part in the plan then read the specification, the changed plan and the limits, and worked cases by hand (P1 to P5).

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At ss_cold the main channel's residue is 2.0125 times the voltage its sampler holds, against 2.0013 at tt, so the ratio trimmed at 27 C drifts by −0.13% to −0.20% at −40 C. Without the PMOS halves of the summing-node switches and their bridge the gain is 1.999 at both corners.
     - blocks gain_ratio_trimmed
     - The NMOS halves opened about 0.2 ns before the PMOS halves, because ``phi1e_b`` drove 4.5 times the gate load of ``phi1e`` from the same driver. Their charge passed through Cs and Cf to the bottom plates, where the input gates' capacitance, steep in the input at ss_cold, turned it into a gain error. The ``phi1e_b`` chain is now four times wider, so both edges cross within 10 ps at every corner, and the main gain is 2.0040 at ss_cold, 2.0023 at tt and 1.9999 at ff_hot (schematic). The trim's second transient also walks the decoder through codes 0, 3 and 4, as the compiled decoder kept its outputs from the first transient and left ``ref_zero`` low behind its bridge, which collapsed the residue in two ff_hot samples.
     - ``trim`` at every corner with ``drift_pct``, and the Channels section of the design notes.
   * - L2
     - The trim's intercepts give steps of the rebuilt input of up to ±11 mV at the channel boundaries over 24 samples, from the OTA's offset (σ 1.2 mV to 1.6 mV) reaching the channels with gains of 2 and 2/3.
     - costs the stage's purpose
     - The trim reads each channel at D = −1 and +1 as well, prints each boundary's step at the trim and the corner conditions, and gives the backend five constants to add by code. Only the drift from the trim conditions is left, with a budget of ±0.25 mV a boundary.
     - ``trim`` prints ``step_trim_*``, ``step_*``, ``step_corrected_*``, ``correction_*`` and the worst corrected step as ``step_error_mv``, held to ±0.25 mV by the project's ``channel_step`` row. The arithmetic has known-answer tests on a stand-in with offsets by code.
   * - L3
     - The trim script named machine paths for libngspice and the kit.
     - breaks a fresh machine
     - The kit comes from ``PDK_ROOT`` and ``PDK``, and libngspice from ``NGSPICE_LIBRARY`` or the ngspice on ``PATH``. A missing one stops the script with its name.
     - The trim's tests of a missing kit, a kit named nokit and a missing library.
   * - L4
     - The input draws about 100 µA of common-mode current and loads the 100 Ω source with about 13.6 kΩ differential, so a full-scale input is rebuilt up to 9 mV off at ff_hot.
     - hides a datasheet figure
     - The input resistance and common-mode current are in the README's port table, and the model carries the loading from the ``scaler`` deck.
     - The ``input`` bench prints the differential input resistance, the pins' common-mode current and the loss from the source (13.6 kΩ, 114 µA and 0.73% at tt, down to 12.0 kΩ with 129 µA and 0.82% at ff_hot, schematic runs of ``signoff sim``).
   * - L5
     - The next-stage network and the bench sources were written out in four decks.
     - costs upkeep
     - One fixture, ``benches/stage_fixture.inc``, holds the sources, the next-stage network and the register loads, and the stage, trim and noise decks include it. The settle, power and trim figures at tt did not move, and noise_main moved by 0.03 µV because the noise deck now takes its clocks through the fixture's 100 Ω.
     - every stage deck.
   * - L6
     - Four netlists and the trim script opened with long derivations or step summaries.
     - costs upkeep
     - Each starts with a title, and the derivations are in the design notes.
     - reading.
   * - L7
     - ``make sim``, the README's first command, stopped on a fresh machine because its plot script imports matplotlib, which nothing installed.
     - breaks the main job on a fresh machine
     - ``make sim`` builds a virtual environment from ``requirements.txt`` for its plot, and ``.ci/run`` installs python3-venv and runs ``make sim`` before ``make test``.
     - ``.ci/run`` runs ``make sim``.
   * - P1
     - Cs/Cf mismatch (σ 0.042% a plate pair) scales each channel's reference, so the steps at ±3Vref/4 differ with σ 0.33 mV, and readings at code 2 cannot see it.
     - blocks the step budget, hides a defect
     - Readings at D = ±1 in both channels and five constants by code.
     - ``trim`` step figures at each boundary, and the stand-in test whose four steps differ in size and sign.
   * - P2
     - Once the OTA has a layout key, a reversed booster planted in its schematic reaches no simulation, and a bench that prints no figure is a crash, not a catch.
     - blocks the faults check
     - The booster fault goes into the schematic and the layout script alike, both layout faults draw the layout again, and ``ota_dc`` prints a very low gain for a flat or inverted segment.
     - The two ``[[fault]]`` entries of ``signoff/ota.toml``. In its sign-off run the reversed booster brought the extracted gain to between −10.1 dB and 58.9 dB, and the rewired finger failed LVS.
   * - P3
     - Sizing the OTA alone leaves the input pair's 1.17 mV of offset sigma, and reaching the step budget by area needs about 380 times today's pair, which already failed noise_main.
     - blocks the step budget if chosen
     - Sizing only shrinks the part that drifts. The drift is in the step budget.
     - ``trim`` corrected steps at the corner's conditions.
   * - P4
     - A step of 0.5 mV with a ratio error of 0.1% leaves the dual stage about 1.8 dB worse than a plain stage, and the 4 dB stretch row lies above the error-free estimate of about 3 dB.
     - costs the stage's purpose
     - A step budget of ±0.25 mV. The stretch row is printed and not expected.
     - ``make model-sweep`` on the 24 trim samples of the sign-off run on commit a09085b: the median SNDR gain is −2.36 dB before the per-code correction and +3.08 dB after it, from −1.40 dB (ss_cold sample 2, corrected steps of +1.33 mV and −1.14 mV at the outer boundaries) to +3.41 dB. No sample reaches 4 dB (the datasheet).
   * - P5
     - Planted faults run after every other check, and the model and the drawn OTA bring the sign-off run near 30 minutes before any growth.
     - costs CI time
     - The two configurations run side by side, and the run's time is recorded.
     - The timing section of the design notes. With the model and the logic the run took 40 minutes, 10 more than CI aims at.

Review of the model and the logic
---------------------------------

The cases M1 to M5 were met while the model, the logic bench and the decoder's flow were built, and each is mended or listed. One reviewer who had no part in them then got only the specification and the files of the model, the decoder, its benches, the model's scripts and the flow's configuration, and worked or ran concrete cases against them in Icarus Verilog and Python (V1 to V8). The reviewer ran no transistor simulation and no flow. Every case below holds a failing case that was shown, and the cases that the reviewer tried and found holding are listed after the table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The channels' hold bench without the flash gave a reference gain of 0.9987, while the stage subtracts 0.9973 of Vref, because the flash's ladder and its sampled reference inputs load the references. The model then missed the stage by 0.76 mV at every code with D = ±1 (tt, schematic).
     - blocks model_agreement
     - The hold bench ``mdac`` carries the whole flash on the references, with the selects forced. The difference fell to 0.29 mV at tt.
     - ``model_agreement`` at every corner.
   * - M2
     - The noise deck, run so far at tt alone, failed its own check at ff_hot: the summing nodes' junctions leak about 40 pA at 85 C, which moved them 38 mV through their 1 GΩ holds.
     - blocks the model at ff_hot
     - The summing nodes are held through 100 MΩ, whose corner with their 0.5 pF lies near 3 kHz. The operating point then held within 6.2 mV at ff_hot, and noise_main at tt moved from 168.06 µV to 168.21 µV (schematic).
     - The model command at ff_hot, and ``noise_main`` at tt.
   * - M3
     - On a 1 dB grid the plain stage's SNDR peak falls at its clipping edge, where one step moves it by up to 18 dB, so the same model gave ``sndr_gain_db`` of 3.2 dB and 4.9 dB in two runs whose parameters differed by a few tenths of a millivolt.
     - makes a stretch figure unstable
     - Each peak is found on the 1 dB grid and then placed in 0.1 dB steps within 1 dB of it.
     - The model command's ``sndr_db``, ``sndr_plain_db`` and ``sndr_gain_db``.
   * - M4
     - The plan gives the decoder and its two bridges 1 ns of the 10 ns gap after ``phi1`` falls. At ``ss_n40C_1v60`` with a 5% derate the two buf_2 bridges take 0.67 ns by themselves, and the routed decoder took 1.97 ns in its best of five attempts.
     - costs plan margin
     - The selects are written as sums of products, and the flow's row holds them to the gap that the clock phases leave (due 1 ns before ``phi2`` rises, for the switch drivers). The plan's 1 ns share stands in ``signoff/pending`` as a plan budget.
     - ``flow_setup_slack``, and the design notes, Decoder flow.
   * - M5
     - The first run of the model command gave the stage's residues within a few millivolts of zero at every input, with code 0 everywhere and no error: ngspice had resolved ``$ROOT`` in the include paths but not in the decoder's ``d_cosim`` library name inside an included file, and only warned that it could not load it.
     - hides a dead stage
     - The command reads the project's includes in place with ``$ROOT`` resolved, as signoff does, and fails on any "failed to load" or "cannot open" line of ngspice.
     - The model command's deck test (includes read in place), and every model run.
   * - V1
     - ``make model-sweep`` counted a sample's ratio error twice. A sample at code 13 with no ratio error and no step, on a corner whose own ratio there is −0.30%, was given a +0.3% die and also the steps of that ratio, 1.12 mV at ±3Vref/4 before and after the correction.
     - costs a recorded figure
     - The die's ratio goes into the model's lines before its own steps and its corrections are taken.
     - The sweep's test of a sample with a ratio error and no step.
   * - V2
     - The trim search on the model restarted the noise generator with each run of the bench, so a die saw the same noise at every code and its readings were off by one fixed amount (−0.73% at codes 14 to 18 with 300 µV of auxiliary noise).
     - costs a recorded figure
     - The bench takes a noise seed, and each run of the search has its own.
     - The model test of the seed (the same seed repeats, another one differs, and a 1 mV noise gives residues of a few millivolts).
   * - V3
     - The reset test started ``rst_n`` low by its declaration, so no falling edge ever came, the registers stayed unknown until the first edge of ``phi1``, and the test only sampled from that edge on. A decoder with a synchronous reset or none passed it.
     - the reset test proves less than it must
     - ``rst_n`` is unknown at time zero, as at power-up, and falls 1 ps later, and the test samples every output every 10 ns before the first edge of ``phi1`` as well. A decoder with a synchronous reset now gives 80 unknown outputs (run by hand in a scratch copy).
     - The ``logic`` bench's ``unknown_outputs``.
   * - V4
     - The SNDR took every loaded bin as signal, but each third-order product of the tone grid lands on a loaded bin. With no noise, 23% of the error power sat on the loaded bins, and the figure read 64.9 dB where a fit against the input gave 63.8 dB.
     - costs a figure
     - SNDR takes the record against its input, scaled by the best-fitting gain, so every error counts. MTPR still compares loaded and empty bins.
     - The model test with an error in quadrature on every loaded bin, which must read 40 dB.
   * - V5
     - ``force_aux`` raised 195 ns into a period, after ``phi2`` falls and before ``phi1`` rises, gave a conversion held on the main channel a code registered as 2 with the flag high, rebuilt as −0.150 V for an input of +0.200 V.
     - cosmetic, a test pin
     - The datasheet tells you to change ``force_aux`` only while ``phi1`` is high, and the trim does so. The decoder is unchanged.
     - The datasheet, Connecting it. No bench drives ``force_aux`` outside that window.
   * - V6
     - The test of the multi-carrier signal's slope passed a negated, doubled or shifted slope, as it only checked the largest value.
     - hides a wrong lag in the model
     - The slope is compared with the derivative taken through the FFT.
     - The model's signal test.
   * - V7
     - ``trim.py --average 16`` stopped with "more readings than the transient has room for", as each transient had room for 200 periods.
     - breaks the production averaging by hand
     - The room grows with the averaging count, for the most readings that one set of conditions takes.
     - The trim's test of that room for 1, 16 and 1024 conversions.
   * - V8
     - The conversion bench read a garbled inputs file (``0.1 0.0 0.2`` then ``0.0``) as two samples, and its errors ended the run with exit status 0.
     - lets garbage through
     - It reads one line at a time, refuses a line without exactly two numbers, and stops with ``$fatal``.
     - The model test of a garbled inputs file.

The reviewer also worked these cases and found them holding: a 2001-point ramp over ±1.25 V in both modes, with codes, flags, D and gains 2 and 2/3 matching the Transfer table to 1e-6 and a largest residue of 0.333 V; the pairing of each residue with its code one rising edge of ``phi1`` later, in the conversion bench and in the trim; all 32 patterns of the flash outputs and ``force_aux``, bubbles included; the correction constants' signs, the sweep's levels and the trim search on a stand-in die; the settling formulas against the two-pole closed forms; a tone grid on which no harmonic or alias lands on a slot; and the timing constraints' windows read from the files.

Review of the drawn OTA, the model and the channel step
-------------------------------------------------------

After the drawn OTA, the model, the logic and the datasheet landed, a fresh clone ran the sign-off, and three readings went through the layout and its extraction, the model and its converter figures, and the netlists with their benches. Trim runs on the schematic then split the channel step into its parts, and the plan gained its sections Channel agreement and Modes. A further reviewer read the changed plan and the next work and added Q12 to Q18, and a case kept outside the project added Q19. Cases that a later change of the design covers say so, and their parts stand in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The 120-tone record was one 1024-sample frame repeated eight times. Its crest factor was 3.18, an ideal stage's SNDR gain on it depended on the frame's seed (2.9 dB to 4.1 dB over 12 seeds), and its MTPR bins were an eighth of the subcarrier spacing.
     - misstates model_sndr_gain and MTPR
     - The model converts 64 independent frames with fresh QAM data in each, takes SNDR over the record and MTPR from each frame's own spectrum, averaged.
     - The model's signal tests and the ``model`` bench.
   * - Q2
     - The dual stage's SNDR peak used inputs up to 1.49 V, beyond the specified ±1.25 V and beyond every transistor run.
     - misstates model_sndr_gain
     - The input is clipped at ±1.25 V at the source, and the clipping counts as error.
     - The model's clipping test and the ``model`` bench.
   * - Q3
     - The datasheet's level axis called 0 dB a 1.25 V peak sine where the code used 1.25 V rms, and put the 3 dB on A = 3, which accounts for 0.4 dB.
     - misleads a user setting the back-off
     - The level is given against a full-scale sine of 1.25 V peak, in the code and in the datasheet.
     - The model's level test and the datasheet.
   * - Q4
     - The OTA's routing channels order their tracks by net name, so each member of a pair has a different neighbour (cmfb couples 5.48 fF to ``inn`` and 0.06 fF to ``inp``), and the ``inn`` tracks are 72.0 µm long against 68.2 µm.
     - offset from the CMFB node in hold, 22 µV of residue a mV
     - Tracks ordered by hand, pairs mirrored about a quiet track, inputs shielded.
     - The redrawn OTA, whose pairs each agree within 0.9 fF as extracted and whose ``inp`` and ``inn`` routes are 7.06 µm each, and ``signoff/ota.toml`` (design notes, OTA layout).
   * - Q5
     - The fold-source strip's vdd bar is 78.5 µm of 0.32 µm met2 with one riser and drops 4.7 mV at 320 µA, which capacitance-only extraction does not see.
     - minor
     - A wider bar or a second riser.
     - The redrawn bar, 2.0 µm wide with four risers, 0.59 mV at 320 µA by its sheet resistance (design notes, OTA layout).
   * - Q6
     - The refmux switches between the summing nodes and the OTA inputs hold their channel charge on the floating node through hold. From 27 C to ss_cold the auxiliary channel's offset moves 0.5 mV more than the main one's in samples 2 and 7, and with those switches ideal both move alike.
     - blocks channel_step
     - The offsets are read again in the field (Q12). Switches no larger than the OTA's gate pole needs follow with the channel step's circuit work, as margin.
     - ``channel_step_recalibrated`` at every corner, and the switches' own size of 4/8 µm (design notes, Reference multiplexer).
   * - Q7
     - ``lag`` drives the samplers and the flash from ideal pulses with ``phi1e`` and ``phi1e_b`` coincident, and ``flash`` loads the clock generator with 150 fF a phase against 0.35 pF to 1.6 pF in the stage.
     - hides timing errors
     - Both benches driven by ``clkgen`` with the stage's loads.
     - ``lag`` and ``flash``, whose edges match a whole-stage run at tt within 6 ps (design notes, Benches).
   * - Q8
     - The OTA benches close the loop with a lighter network than the stage's (β about 0.30 against 0.24), so the model's β·GBW is about 20% optimistic.
     - minor
     - The stage's network in ``ota_loop``.
     - ``ota_loop`` on the stage's hold network, β 0.233 at tt (design notes, Benches).
   * - Q9
     - ``settle`` steps only the auxiliary channel with 1100 ns periods, so memory from one 200 ns conversion to the next is not seen.
     - minor
     - Steps at the 200 ns period in both channels.
     - ``settle`` at the 200 ns period, four steps in both channels (design notes, Benches, Settling at the conversion rate).
   * - Q10
     - ``.ci/run`` took 74.5 minutes on a second 8-core machine (36 to 40 on the first), with the 24 trim sessions at 233 of 428 run-minutes.
     - risks the 120-minute limit
     - KLU in the trim's and the decks' transients, fewer readings a trim session, leaner decks, each shown to move no figure by more than a tenth of its margin.
     - The design notes' table of run-minutes, Sign-off time.
   * - Q11
     - The model's flash offsets were the centre of the flash search's last window, ±0.375 mV at every corner, not measured values.
     - minor
     - Measured offsets.
     - The ``model`` bench.
   * - Q12
     - The channels' zero-input residues drift randomly from the trim conditions (at ss_cold the main one by −0.75 mV to +1.16 mV, common σ about 0.7 mV, between the channels σ 0.45 mV). Holding the common term within 0.1 mV in every sample needs σ under 0.04 mV, and random drift falls only as the square root of area.
     - blocks channel_step by circuit work
     - The field recalibration reads both channels' residues at zero input where the stage works and moves the five constants by the change. The 27 C step stays printed as unmet with this analysis.
     - ``channel_step_recalibrated`` at every corner, the recalibration's tests, and ``make recal``.
   * - Q13
     - A signal gain that both channels share makes no step. What steps besides the offsets is the ratio's drift and a reference term that moves apart from the signal gain (+0.13 mV to +0.32 mV at ss_cold, one sign in every sample).
     - blocks the budget
     - Four linear terms, with 0.15 mV for the reference term and 0.1 mV for the ratio's drift after the recalibration.
     - The trim's step figures. The term was traced by experiment to the samplers' summing-node switches' charge through the input switches' resistance, which the bootstrapped input gates hold flat (design notes, Channel step).
   * - Q14
     - Sizing the summing-node-to-OTA switches for a pole at 8 times the crossover lowers a random charge mismatch only 1.8 times, and ten times smaller switches raise noise_main to about 215 µV.
     - the switch route cannot meet a 0.05 mV budget
     - Shrinking is margin, not the route.
     - ``noise`` at tt (167.36 µV with the 4/8 µm switches) and the trim.
   * - Q15
     - In power-down the string and the trim divider stay across the pins as 13.6 kΩ differential, and a switch at the string's midpoint would have to hold about 3 Ω over corners.
     - blocks the power-down budget as first written
     - The budget covers the common-mode pin current only, and the datasheet gives the differential load.
     - Pending with the power-down mode (``mode_power_down``).
   * - Q16
     - The planned additions come to 118 to 137 run-minutes on the second machine before extraction slows the stage decks.
     - costs CI time
     - A run-minute budget for every bench in the end state.
     - The design notes' table of run-minutes, Sign-off time.
   * - Q17
     - In plain mode at ±0.45 V the residue margin is 103.5 mV at tt before any offset, so most ss_cold dice would miss 100 mV at one end.
     - costs the mode's margin
     - The plain mode's row runs over ±0.40 V.
     - Pending with the plain-stage mode (``mode_plain_stage``).
   * - Q18
     - residue_settling compares two instants of one hold, so a gain error such as a Cf unit in the Cs array cannot move it.
     - a planted sampler fault would not be caught by the row
     - The trim's rows judge the samplers' matching, and the planted sampler slip is one that LVS catches.
     - Pending with the drawn samplers (``sampler_drawn``).
   * - Q19
     - After a burst beyond full scale, conversions at +0.2 V differ from those before it by 114 µV to 247 µV of residue with the extracted OTA, and two conversions at one input differ by 142 µV even before the burst.
     - hides a settling error
     - residue_settling measured at the 200 ns period against the same input's settled residue, in both channels, and the memory found and bounded.
     - ``settle`` at the 200 ns period against each input's settled residue, and the memory traced to the common-mode feedback's charge seen through the drawn OTA's asymmetric coupling (design notes, Benches, Memory from one conversion to the next).

Review of the field recalibration
---------------------------------

The recalibration changes the trim and the backend's arithmetic, so one reviewer who had no part in it read the specification, the plan and the change, and worked cases by hand, in Python and on the trim's stand-in. The reviewer ran no transistor simulation of the stage on purpose (one run at tt started by mistake and is the evidence for W2). The recalibration's arithmetic held: the signs, the factors 1/2 and 3/2, the codes that move and the steps that are left, and the tests caught a factor of 2, a swapped sign and swapped channels.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The datasheet said what the recalibration leaves is given in Results, where neither figure stood, so a user read "you remove that drift" with no figure for what is left (+0.320 mV at ss_cold, −0.271 mV at ff_hot).
     - misleads a user
     - The datasheet gives the figures left and says that the row is missed, and Results holds the row.
     - The datasheet's Recalibrating in the field and Results.
   * - W2
     - The trim's result named only the corner and the seed. A trim without mismatch, a result from the stand-in, a sign-off session whose header was ss_cold but whose result said tt, and a recalibration under a sign-off seed were all accepted.
     - misleads a user
     - The result names the corner from signoff's environment where it is set, the seed, whether the header draws mismatch and the stage's netlists. The recalibration refuses another corner, seed or stage, draws mismatch as the trim did, and ignores signoff's variables.
     - The recalibration tests of another corner, seed and stage, and of a run with signoff's variables set.
   * - W3
     - A trim that failed left the previous ``result.txt``, which the recalibration then used, and a repeated figure was read silently as its last value.
     - minor
     - The trim removes the result when it starts and writes the new one whole at the end, and a repeated figure fails.
     - The tests of a failed trim and of a repeated figure.
   * - W4
     - Mutants that read the intercepts or the corner's steps in place of the baseline and the trim's steps, dropped the corner check, or took the field readings at code 16 all passed, as the command test trimmed and recalibrated at 27 C and the stand-in's zero-input residue did not move with the code.
     - minor
     - The command test trims at 27 C and measures at −40 C, the stand-in's auxiliary offset moves 20 µV a code, and a test refuses another corner.
     - ``tests/test_recal.py``. Two of the mutants were planted again by hand and failed it.
   * - W5
     - The search's shortcut reads far trials at +3Vref/8 alone against code 16's intercept. With the 0.017% a code seen at tt, a die best at code 29 (error 0.1·(c − 29.3)%) was trimmed to 30 and one best at 2 to 1, 200 of 3201 modelled dice at codes 1 to 8 and 28 to 31.
     - costs a figure (up to 0.1% of ratio near the ends of the range)
     - A trial more than 8 codes from the nearest full line reads its own, and a trial within 0.15% of zero re-reads in full.
     - The search tests of dice best at codes 29 and 2 and of the tt sample 6 case.
   * - W6
     - The baseline was the intercept of the code-2 readings (the auxiliary one at the trimmed code, the main one at code 16) while the field reading is at zero input. A stand-in with a 13 µV even-order main error gave ±0.0067 mV of step at the trim's own conditions.
     - minor
     - The trim reads both baselines at zero input at the trimmed code.
     - The test of a 13 µV even-order error, which must leave no step.
   * - W7
     - The noise of a reading was given as the auxiliary 504 µV over the square root of 1024, times 3/2, which counts the gain twice and leaves out the baseline's readings.
     - minor
     - About 16 µV from the auxiliary field reading, 5 µV from the main one, and about 23 µV with the baseline's readings.
     - The design notes and the datasheet.
   * - W8
     - The design notes said the untrimmed error at the corner came from +3Vref/8 alone, where the trim reads a full line at code 16.
     - minor
     - The notes describe the full line, which the trim keeps.
     - The design notes, Trim.
   * - W9
     - ``signoff/pending`` named three attempts at the trim's run time that the design notes did not hold, and the Makefile named a model script that was not committed.
     - minor
     - The attempts are in the design notes, Sign-off time, and the script is committed with its target.
     - The design notes and the repository.

Cases found at the crossings
----------------------------

Cases run outside the project on the crossings of supply and temperature found rows that the three named corners did not reach.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - OTA gain 71.4 dB on ff at 1.62 V and 85 C, cascodes out of headroom.
     - blocks ota_dc_gain
     - Wider fold sources and cascodes, bias levels moved, longer booster mirrors.
     - ``ota_dc_gain_ranges``.
   * - X2
     - Trimmed ratio +0.27% on tt at 1.62 V. Injector current set the auxiliary sampler 22 mV low, and near-threshold input NMOS made that gain.
     - blocks gain_ratio_trimmed
     - Bootstrapped input gates, a shorter main scaler leg, trim readings at reltol 3e-4 and 1e-4.
     - ``gain_ratio_trimmed_low_supply``.
