Crossings
=========

The sign-off holds every row at tt, ss_cold and ff_hot. Those two extremes pair the slow process with high resistors and capacitors, the low supply and the cold end, and the fast process with the opposite of each. The crossings below mix those directions as the specification's ranges allow, and each block's shortest bench runs once at each of them, outside CI. You run them with

    make crossings

which takes about 30 minutes with two simulations at a time and writes its table to ``build/crossings/crossings.md``, with one log for each run. Options of ``benches/crossings.py`` select crossings (``--corner``) and benches (``--bench``). Every figure below comes from the schematic, except that the OTA and whole-stage benches simulate the drawn OTA's extracted netlist.

Conditions
----------

The crossings are corners of their own configuration, which includes the sign-off configuration and so judges every row against the same locked limit. It stays outside ``signoff/``, so ``make test`` does not run it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Resistors and capacitors
     - Supply (V)
     - Temperature (C)
   * - ss_hot
     - ss
     - high
     - 1.62
     - 85
   * - ff_cold
     - ff
     - low
     - 1.98
     - −40
   * - ff_hot_low_supply
     - ff
     - low
     - 1.62
     - 85
   * - ss_trim
     - ss
     - high
     - 1.8
     - 27
   * - ff_trim
     - ff
     - low
     - 1.8
     - 27
   * - ss_low_passives
     - ss
     - low
     - 1.8
     - 27
   * - ff_high_passives
     - ff
     - high
     - 1.8
     - 27
   * - ss_cold_low_passives
     - ss
     - low
     - 1.62
     - −40
   * - ff_hot_high_passives
     - ff
     - high
     - 1.98
     - 85

The passives are set against the transistors twice. At the trim conditions (27 C, 1.8 V) the crossing is mild. At the slow and fast corners' own supply and temperature it is the strongest that the ranges allow, because the sampler and selector switches are furthest from their resistors there: at ss_cold the low-Vt switches are near threshold at mid-rail, and low resistors make the switches' share of each channel's time constant largest.

Benches
-------

Each block's benches were timed once at tt with ``signoff sim signoff/hoksam.toml BENCH --corner tt -j 1``, and the shortest one runs at the crossings. The flash bench runs without mismatch (``--samples 0``), once at nominal, because its rows take 30 samples. The decoder interface's bench has no row and is not in the sign-off configuration, so the crossings configuration adds it.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench at the crossings
     - Time at tt (s)
     - Other benches timed (s)
   * - Scaler
     - ``scaler``
     - 9
     -
   * - Channels and flash timing
     - ``lag``
     - 102
     -
   * - Flash
     - ``flash``, no mismatch
     - 10
     -
   * - OTA
     - ``ota_loop``
     - 7
     - ``ota_dc`` 10, ``ota_start`` 18
   * - Whole stage
     - ``stage_dc``
     - 155
     - ``settle`` 172
   * - Decoder interface
     - ``decoder_io``
     - 4
     -

Results
-------

The scaler figures come from ``make crossings`` on commit 09a9be7 (seven crossings, 42 runs in 22.6 minutes) and from ``python3 benches/crossings.py --corner ss_low_passives --corner ff_high_passives`` on commit ddb4d9b (12 runs in 6.8 minutes). The flash, OTA, whole-stage and decoder interface figures come from ``make crossings`` on commit f995449 (all nine crossings, 54 runs in 55.4 minutes beside a sign-off run), which simulates the drawn OTA's extracted netlist and the clock generator whose ``phi1e_b`` drivers open both halves of the summing switches together. That run repeated the scaler bench too, and its figures are the same as the earlier runs' to the digits given here. The lag figures have a run of their own on the current samplers, given with their table. Every other block is simulated from its schematic. Rows are judged by signoff against the specification's limits. The design benches have no row, so their figures are set against the budgets of the architecture's Blocks, Timing and Budgets sections. A figure that misses its row or budget is in bold.

Every row of the benches in the tables below holds at every crossing. These crossings run no OTA gain bench and no trim, and apart from the lag their runs predate the samplers' bootstrapped input gates, on which the other benches of ``make crossings`` have not been run. The OTA's gain and the trimmed ratio at the ends of the supply and temperature ranges have runs of their own, in the next two sections. The channels' lag misses its budget at ss_hot and ss_cold_low_passives, and the trim selector's share of the injector path misses its budget at ss_cold_low_passives.

OTA gain at the ends of the ranges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sign-off's row ``ota_dc_gain_ranges`` runs ``ota_dc`` on the extracted OTA at each end of the supply and temperature ranges on the tt, ss and ff processes, with the passives of the named corners. In the sign-off run of ``.ci/run`` on commit d457775 it holds at all 12 crossings against its 80 dB limit.

.. list-table::
   :header-rows: 1

   * - Process
     - −40 C, 1.62 V
     - −40 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.98 V
   * - tt
     - 91.26 dB
     - 95.43 dB
     - 88.19 dB
     - 93.28 dB
   * - ss, high passives
     - 90.62 dB
     - 95.01 dB
     - 89.32 dB
     - 94.03 dB
   * - ff, low passives
     - 91.49 dB
     - 95.57 dB
     - 85.82 dB
     - 91.97 dB

Trimmed ratio at the ends of the ranges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each die is trimmed at 27 C and 1.8 V on its process and then read at the crossing, with readings away from the trim conditions at reltol 1e-4. The row ``gain_ratio_trimmed_low_supply`` reads the 8 tt samples at 1.62 V at −40 C and 85 C in every sign-off run, and ``gain_ratio_trimmed`` reads ss_cold and ff_hot. In the sign-off run of ``.ci/run`` on commit d019a64 the tt samples lie within −0.054% and +0.052% at 1.62 V, against ±0.15%.

The other crossings were read outside CI with ``calibration/trim.py --corner CORNER --temp T --vdd V --seed N --mismatch`` on commit d019a64 (schematic OTA), planned for seeds 1 and 2 at 1.98 V on tt, at −40 C and 1.98 V and at 85 C on the ss process with high passives, and at −40 C and at 85 C and 1.62 V on the ff process with low passives. Only two sessions ended before this guide was written, both within ±0.15%: tt seed 1 read +0.050% at −40 C and 1.98 V and +0.017% at 85 C and 1.98 V (code 16, drifts of +0.067% and +0.035%). The ss and ff crossings were not read, and no crossing is known to miss.

Scaler
~~~~~~

The budgets are steps of 0.1% ± 0.01%, a range that covers the untrimmed spread (3 sigma of 0.7%), monotonic codes, a selector under 1% of the injector path and a Thevenin resistance that moves with the code by under 1%.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code 0 (%)
     - Code 31 (%)
     - Smallest step (%)
     - Largest step (%)
     - Monotonic
     - Selector share (%)
     - Thevenin change (%)
   * - ss_hot
     - −1.642
     - +1.531
     - 0.1015
     - 0.1048
     - yes
     - 0.82
     - 0.040
   * - ff_cold
     - −1.604
     - +1.484
     - 0.0987
     - 0.1021
     - yes
     - 0.20
     - 0.036
   * - ff_hot_low_supply
     - −1.569
     - +1.457
     - 0.0968
     - 0.1000
     - yes
     - 0.58
     - 0.037
   * - ss_trim
     - −1.661
     - +1.539
     - 0.1023
     - 0.1059
     - yes
     - 0.38
     - 0.036
   * - ff_trim
     - −1.587
     - +1.470
     - 0.0978
     - 0.1011
     - yes
     - 0.32
     - 0.036
   * - ss_low_passives
     - −1.681
     - +1.558
     - 0.1036
     - 0.1073
     - yes
     - 0.50
     - 0.041
   * - ff_high_passives
     - −1.568
     - +1.452
     - 0.0966
     - 0.0998
     - yes
     - 0.24
     - 0.032
   * - ss_cold_low_passives
     - −1.698
     - +1.597
     - 0.1051
     - 0.1093
     - yes
     - **1.18**
     - 0.049
   * - ff_hot_high_passives
     - −1.551
     - +1.436
     - 0.0955
     - 0.0987
     - yes
     - 0.21
     - 0.031

Channels and flash timing
~~~~~~~~~~~~~~~~~~~~~~~~~

The budgets are 50 ps between the channels at codes 0, 16 and 31, and 0.5 ns between the flash and the main channel. A positive lag means that the auxiliary channel (or the flash) delays the input more than the main channel does. These figures come from ``python3 benches/crossings.py --bench lag --jobs 2`` on commit c4e91f1 (9 runs in 14.0 minutes beside a trim run), with the bootstrapped input gates, the main scaler's shorter leg and the stage's clock generator and loads on the lag bench.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code 0 (ps)
     - Code 16 (ps)
     - Code 31 (ps)
     - Flash against main (ps)
   * - ss_hot
     - +34.1
     - **+59.3**
     - +27.3
     - −335.2
   * - ff_cold
     - −0.6
     - +16.4
     - +6.6
     - −273.8
   * - ff_hot_low_supply
     - −17.3
     - +1.6
     - −13.0
     - −380.8
   * - ss_trim
     - +22.8
     - +49.7
     - +34.0
     - −164.3
   * - ff_trim
     - −2.3
     - +13.5
     - +0.5
     - −342.8
   * - ss_low_passives
     - −29.4
     - +5.0
     - +5.2
     - −301.8
   * - ff_high_passives
     - +42.7
     - +47.1
     - +13.5
     - −228.4
   * - ss_cold_low_passives
     - **−75.0**
     - −26.2
     - −11.5
     - −221.2
   * - ff_hot_high_passives
     - +45.1
     - +48.7
     - +15.0
     - −220.3

Flash
~~~~~

Without mismatch each threshold lies within the search's resolution of its nominal value (0.375 mV, and 1.125 mV at −3Vref/4 at ss_cold_low_passives), against the row's 60 mV for mean plus three sigma. The budgets are a decision within 3 ns and clock edges under 0.3 ns.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Decision (ns)
     - Clock edge (ns)
     - Gap between the phases (ns)
   * - ss_hot
     - 1.55
     - 0.250
     - 7.95
   * - ff_cold
     - 0.62
     - 0.188
     - 8.92
   * - ff_hot_low_supply
     - 1.26
     - 0.222
     - 8.71
   * - ss_trim
     - 1.04
     - 0.211
     - 8.23
   * - ff_trim
     - 0.88
     - 0.184
     - 8.84
   * - ss_low_passives
     - 0.97
     - 0.215
     - 8.69
   * - ff_high_passives
     - 0.90
     - 0.187
     - 8.39
   * - ss_cold_low_passives
     - 1.19
     - 0.269
     - 8.44
   * - ff_hot_high_passives
     - 0.71
     - 0.196
     - 8.37

OTA
~~~

The rows are the loop's phase margin (at least 60 degrees), the common-mode loop's and the worse booster's (at least 45 degrees). The budget for the loop's product of feedback factor and unity-gain frequency is at least 22 MHz.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Loop margin (deg)
     - Common-mode margin (deg)
     - Booster margin (deg)
     - β·GBW (MHz)
   * - ss_hot
     - 85.6
     - 68.0
     - 65.0
     - 26.7
   * - ff_cold
     - 81.0
     - 70.6
     - 60.0
     - 44.0
   * - ff_hot_low_supply
     - 80.7
     - 72.7
     - 61.7
     - 41.1
   * - ss_trim
     - 84.1
     - 67.0
     - 64.2
     - 27.6
   * - ff_trim
     - 80.3
     - 71.4
     - 61.8
     - 43.0
   * - ss_low_passives
     - 82.3
     - 71.6
     - 61.2
     - 46.0
   * - ff_high_passives
     - 82.4
     - 66.6
     - 64.7
     - 26.3
   * - ss_cold_low_passives
     - 80.1
     - 72.6
     - 59.7
     - 51.4
   * - ff_hot_high_passives
     - 82.2
     - 66.4
     - 63.7
     - 26.2

Whole stage and decoder interface
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows are no code error over the 33-step staircase and a residue margin of at least 100 mV. The decoder interface's bench checks its truth table and reset through the bridges, and must report no error.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code errors
     - Residue margin (mV)
     - Decoder errors
   * - ss_hot
     - 0
     - 170.8
     - 0
   * - ff_cold
     - 0
     - 172.3
     - 0
   * - ff_hot_low_supply
     - 0
     - 169.7
     - 0
   * - ss_trim
     - 0
     - 170.1
     - 0
   * - ff_trim
     - 0
     - 170.4
     - 0
   * - ss_low_passives
     - 0
     - 171.4
     - 0
   * - ff_high_passives
     - 0
     - 169.2
     - 0
   * - ss_cold_low_passives
     - 0
     - 171.0
     - 0
   * - ff_hot_high_passives
     - 0
     - 170.3
     - 0

Misses
------

On the slow process at 85 C and 1.8 V the auxiliary channel delays the input more than the main channel at code 16 by 59.3 ps, and with low resistors and capacitors at −40 C and 1.62 V it delays it less at code 0 by 75.0 ps, against the 50 ps budget. The two misses lie on opposite sides, 134 ps apart, so no length of the main scaler's leg meets both. The lag moves with the trim code by up to 49 ps at a crossing, and a repair must narrow that spread. At −40 C and 1.62 V with low passives the trim selector also takes 1.18% of the injector path, against 1%, in a run that predates the bootstrap. The selector's share grows where the low-Vt switches are slow while the resistors around them are low, and neither cause has been traced further. In the run of f995449, before the bootstrap, the stage converted the staircase without a code error at both crossings. Neither figure is a row yet.
