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
     - ``scaler_main`` and the flash input network are 3.33 kΩ per leg, built from the string's own units.
     - ``lag`` bench at codes 0, 16 and 31.
   * - R3
     - At ss_cold and 1.62 V a standard NMOS switch is off near mid-rail, so the switch resistance of the two channels differs by hundreds of ohms.
     - blocks the 50 ps budget
     - Transmission gates of low-Vt devices, flat within 100 Ω over 0.69 V to 1.11 V at ss_cold.
     - ``lag`` bench at ss_cold and ff_hot, where the channels meet 50 ps. The switches' flatness is not met at ss_cold (77 Ω to 317 Ω) and stands in ``signoff/pending``. The crossing at fast and hot with 1.62 V is not run yet.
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
     - Not built yet (the model).
   * - R7
     - A 2 MHz tone at 5 MS/s repeats every five samples, and counting the source at the sampling edge turns the channel lag into false errors.
     - blocks stage_sine_codes
     - 13 cycles in 32 samples, a bench that fails unless all five codes and both switch-overs occur, and the main sampler's held input as the reference.
     - ``stage_sine``, and the tests of the record check with a known lag and a planted wrong reference.
   * - R8
     - The OTA offset reaches both channels as Vos/β, so the rebuilt input steps by Vos/β at each channel boundary, 6 mV at 2.4 mV of offset.
     - costs model_sndr_gain
     - The OTA is sized for an offset sigma under 0.5 mV, and the trim reports each die's offset step from its intercepts.
     - ``ota_dc`` prints each sample's offset, and ``trim`` prints the offset step. The OTA's offset sigma is about 1.2 mV to 1.6 mV after the noise fix (a 10-sample run and a hand estimate), above the 0.5 mV budget, and stands in ``signoff/pending``. The model's part is not built yet.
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
     - The trim script's ``--average`` option, whose help gives the production count. A test of the search on the model with its noise is not built yet.
   * - S2
     - A main scaler 2 kΩ too high makes the channels sample 1 ns apart, which no binding row sees.
     - hides a missed time-constant match
     - The model command must fail at every corner when the ``lag`` bench finds more than 50 ps between the channels at codes 0, 16 or 31, or gives no reading.
     - ``lag`` prints the figures now. The binding check in the model command is not built yet.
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
     - The input resistance and common-mode current are in the README's port table. The model carries the loading when it is built.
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
     - Not built yet (the model's SNDR sweep over the trim samples).
   * - P5
     - Planted faults run after every other check, and the model and the drawn OTA bring the sign-off run near 30 minutes before any growth.
     - costs CI time
     - The two configurations run side by side, and the run's time is recorded.
     - The timing section of the design notes.
