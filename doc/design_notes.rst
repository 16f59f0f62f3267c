Design notes
============

These notes give the derivations behind the sizing of the channels and the flash input, and list each design failure met while building the stage with its cause and its fix, block by block. Figures come from schematic runs of ``signoff sim`` at the corner named.

Whole stage
-----------

Residue driven to the rails in hold
   The first whole-stage run at tt drove one output to 0 V and the other to 1.6 V in every hold phase. The OTA's ``inp`` drives ``outp`` without inversion, so joining each side's summing node to the OTA input of the same name closed a positive loop. The reference multiplexer now crosses the summing nodes to the OTA inputs.

Output common mode at 50 mV in the first microseconds
   The switched-capacitor CMFB node has no DC path, and the operating point left it at 0.9 V, about 0.2 V above its settled level. The loop then needed about 2 µs to recover. Every whole-stage deck now starts that node with ``.ic`` at 0.7 V.

Held input off by up to 7 mV
   The record first read the main sampler's held input as the voltage across Cs at the falling edge of ``phi1d``. Between the ``phi1e`` and ``phi1d`` edges the floating top plates follow the bottom plates through their parasitic (about 74 fF differential), so the voltage across Cs moves while the charge does not. At a zero crossing of the full-scale sine that read 83 mV for a held 77 mV. The record now reads the mean of the Cs and Cf bottom plates at the falling edge of ``phi1e``, where the top plates are still at vcm and the voltage equals the held charge over Cs + Cf.

Whole-stage transient too slow for CI
   A 200 ns period took about 20 s. ngspice cuts the truncation tolerance to 1 whenever XSPICE devices are present, which here means the decoder's bridges. The stage fixture restores it with ``.option xtrtol=7``, and the stage decks raise the largest time step from 0.5 ns to 2 ns (5 ns in ``settle``, see Benches). A period now takes about 7.5 s at tt, and about 4.7 s with KLU.

Decoder library not found
   ``d_cosim`` looked for ``$ROOT/build/decoder/decoder.so`` literally. signoff substitutes ``$ROOT`` in decks and in the files that they include, but not in the cells that the configuration lists. ``decoder_io`` is therefore included by the whole-stage decks and is not listed as a cell.

OTA
---

Minimum-length low-Vt PMOS rejected
   ngspice found no model bin for ``pfet_01v8_lvt`` at L = 0.15 µm. Its minimum length is 0.35 µm, which every low-Vt PMOS now uses.

Hold-phase output oscillating at 180 MHz
   The PMOS cascodes' boosters had their mirror poles too low (W = 8 µm, L = 1 µm diodes). The mirror devices were made smaller and the booster outputs got 50 fF and 200 fF MIM capacitors.

Output common mode at 0.83 V
   The bias copies were off. The fold diode ran at 1.2 V drain-source against 0.29 V on the fold sources, the 1 µm tail was short enough for channel-length modulation to count, and single-finger widths fell in other model bins than the reference. The mirror diodes are now cascoded at the reference levels, the tail is 2 µm long, ratioed devices are fingers of the reference width, and the sinks are split evenly between fixed and CMFB-controlled halves.

Fold source in triode
   At L = 4 µm the fold source needed 0.32 V of overdrive against 0.28 V available. It is now 2 µm long.

Operating point of the loop bench 0.2 V to 0.9 V off the transient
   Holds of 1 TΩ lose to gmin (1e-12 S on every junction) and to the switches' junction leakage (0.2 pA at 27 C, 0.5 pA at 85 C). A hold at a fixed level on the CMFB node also opens the common-mode loop at DC. The AC and noise decks therefore lower gmin to 1e-18 for their operating point, hold the floating nodes through 1 GΩ, whose corners lie below 300 Hz, far under the crossovers, and hold the CMFB node at its transient step below the output common mode. The operating point then lands within 6 mV of the transient, and the decks still fail beyond 10 mV. ``ota_loop`` now holds its summing nodes to their outputs instead, which closes the differential loop at DC, with gmin at 1e-15 (see Benches, OTA loop in the stage's hold network).

Main-channel noise of 224 µV at tt
   The first OTA had a 240 µm input pair for an offset sigma under 0.5 mV. Its gate capacitance brought β down to 0.21 from the planned 0.4, and the OTA's output noise rises as 1/β. The pair is now 144/0.3 (the same W/L and gm with a third of the capacitance), which lifts β to 0.30, the sinks run at a higher saturation voltage for less gm, and two crossed MIM capacitors (0.1 pF each) from outp to outn narrow the noise bandwidth. The noise bench's 1 GΩ holds were also made noiseless, as they are bench parts and added 116 µV at the output through Cf. noise_main went from 223.6 µV to 169.8 µV. The offset sigma grew to about 1.2 mV to 1.6 mV, above the plan's 0.5 mV, and is listed in ``signoff/pending``.

Output common mode 40 mV low after the sink change
   The fixed sink took 40 µA of the 72 µA cascode current, so the controlled sink ran at 31 µA against a 40 µA replica. The fixed sink was made 32 µA.

Gain below 80 dB at 1.62 V and 85 C
   The extracted OTA gave 71.4 dB on the ff process at 1.62 V and 85 C, 76.6 dB on tt and 79.7 dB on ss, while the three named corners gave 84.8 dB to 86.6 dB. The fold nodes sat 0.31 V to 0.33 V below the supply there, and with the outputs at 0.25 V above a common mode of 0.91 V to 0.92 V the PMOS cascodes kept 0.13 V to 0.16 V against a saturation voltage of 0.18 V to 0.22 V. The gain was lost at the ends of the swing, and the PMOS side, whose fold nodes also carry the short input pair's drain conductance, set the output resistance. Four changes mend it. The fold sources are 320 µm wide, so their saturation voltage falls to 0.15 V at tt and their reference resistor is 85 µm, which puts the fold nodes 0.26 V below the supply. The PMOS cascodes are 160 µm wide. The fixed sinks are 8.2 µm, so the controlled sinks carry their replica's share and the output common mode sits at 0.89 V at tt (it was 0.91 V, as the cascode current had grown to 74 µA with the fold sources). And the PMOS boosters' mirrors are 0.7 µm and 1 µm long, which raises each booster's gain about 6 dB. The NMOS reference resistor is 120 µm, giving the NMOS cascodes 0.05 V more at the bottom of the swing, where ``vref_n`` rose to 0.56 V at 1.98 V and 85 C. On the schematic on ff at 1.62 V and 85 C, which gave 72.6 dB before, the new bias and sizes alone give 79.5 dB, the longer booster mirrors alone 79.6 dB, and both together 85.9 dB (plain ngspice runs of signoff's ``ota_dc`` deck). The row ``ota_dc_gain_ranges`` now runs ``ota_dc`` at both ends of the supply and temperature ranges on each process.

OTA layout
----------

``layout/ota.py`` draws the OTA with klayout.db, and ``make layout`` writes ``build/layout/ota.gds`` (top cell ``ota``). ``make layout_png`` also writes the picture below. The device sizes are named constants at the top of the script, so a size change is one line.

.. image:: ota_layout.png
   :width: 60%

Floorplan
   The OTA is 214 µm by 271 µm (57909 µm² in LVS). Its devices stand in eight rows, and the rows stand in pairs that face one routing channel between them, the upper row drawn mirrored. From the bottom up the pairs are the CMFB switches' PMOS and NMOS, then the MIM capacitors alone, then the core NMOS (input pair, tail, NMOS cascodes, sinks, and the boosters' NMOS) with the core PMOS (fold sources, PMOS cascodes, and the boosters' PMOS), then the bias PMOS with the bias NMOS, and last the three poly resistors alone. The fold nodes, the sinks and the boosters' inputs thus stay inside one channel. The input pair stands first in its row, next to the left edge, so its gates reach their tracks in 7 µm. The boosters start at one place in both core rows, with empty room before them in the shorter row, because each booster's inner nodes run on one track shared with the others.

   Each row is a set of strips, runs of equal fingers on one diffusion. The source and drain columns of a strip gather on met2 bars on one side of it and its gates on met2 bars on the other, with a shared source's bar between the two drain bars. A met4 riser takes each bar to a met3 track in the row's channel. The risers of the two rows of a pair stand on alternate 0.7 µm places, so they never meet. Met2 spines at the left join a net's tracks across channels and carry the port labels of ``vdd``, ``vss``, ``outp`` and ``outn``. The other ports have their labels on their own tracks. Every NMOS row sits in a p-tap ring on ``vss``, every PMOS row in an n-well with an n-tap ring on ``vdd``, and the resistor row in a p-tap ring as well.

Routing
   The script writes the order of each channel's tracks by hand (``CHANNELS``), and the order of the spines (``SPINES``). Each differential pair stands about a quiet track, a supply or a bias line, and both of its members have the same net beyond them, so they see the same neighbours: in the core channel ``vss``, ``outp``, ``vdd``, ``outn``, ``vss``, for example. ``vss`` and ``vdd`` come more than once in a channel and among the spines, as shields joined at their own spines. A row's risers go to the nearest track of their net. The two tracks of a pair run to the same length, and a quiet track runs as far as its neighbours. The four boosters share one track for each of their inner nodes, as they stand apart. Nets whose channels do not overlap share a spine column (the CMFB capacitors' nodes below, the boosters' tails above). The script stops with a message when a pair stands about no quiet track, has other neighbours, or when tracks sharing a place would meet.

   The input tracks have ``vss`` on both sides, and the input pair's gate bars alternate with ``vss`` bars (``vss``, ``inp``, ``vss``, ``inn``, ``vss``, then the dummies' ``tail``), each running the full strip. The pair's gate risers come first, so neither input track meets another net's riser. ``inp`` and ``inn`` each reach their track through a riser and 1.0 µm of track, and the script lengthens the ``inp`` track to 1.6 µm, as its riser is 0.6 µm shorter. Both routes are 7.06 µm, against tracks of 68.2 µm and 72.0 µm in the drawing of commit 06328aa.

   Where a strip's bars hold both members of a pair, the nearer member's straps run on across the bars that the other's straps cross, so both cross the same bars.

Matching
   The input pair is one strip of 32 fingers of 9 µm in two-finger units, ``xin_p`` and ``xin_n`` in the order ABBA ABBA ABBA ABBA on a shared tail source, so both centroids fall at the strip's middle, with a dummy finger at each end. The fold sources are one strip in the same order with a dummy at each end. The fixed sinks stand on two strips of two fingers, ``xsink_p`` then ``xsink_n`` on the first and the reverse on the second, and the controlled sinks ``xctl_p`` and ``xctl_n`` likewise, so each pair has a common centroid and each drain sits on two end columns. The tail diode is a finger at the end of the tail strip, the copies of the NMOS and PMOS bias units share strips in pairs, and each booster's pair is an ABBA strip of two fingers a side.

Fold-source supply
   The fold sources' ``vdd`` bar carries 320 µA along 78.9 µm of met2. It is 2.0 µm wide and has four risers within its first 10 µm, next to the ``vdd`` spines. From met2's 0.125 Ω per square (the kit's Magic technology file), the bar is 4.9 Ω end to end, and the farthest finger's source sits 0.59 mV below the risers (the current of each source column summed along the bar). The four via2 and via3 stacks in parallel, at 4.5 Ω and 3.41 Ω each from the same file, add 0.63 mV. The drawing of commit 06328aa had a bar of 0.32 µm with one riser: 30.8 Ω, 4.71 mV along the bar and 2.5 mV in its one via stack. Capacitance-only extraction sees none of these drops. The ``vdd`` and ``vss`` spines, 0.37 µm of met2 that carry the whole supply current to the port labels, are not sized for current either and have not been estimated.

Wiring capacitance
   The extraction (``signoff extract signoff/ota.toml ota``, capacitance only) gives these totals per net, coupling included, on the present drawing (``make layout``), on that of commit 3ec48ab, which had the same routing with narrower fold sources and PMOS cascodes, and on that of commit 06328aa. The wider devices add 30 fF to each fold node, 14 fF to each output and 12 fF to each PMOS cascode gate. The shields turn coupling between signals into capacitance to a supply, so the totals change little, and the longer channels and spine columns add 5 fF to 16 fF to the spined nets. The input routes lost 11 fF a side. About 70 fF of each fold node lies inside the fold and input strips, between the drain columns and their neighbours.

   ========================  ===============  ===============  ===============  ===============
   Net                       Extracted (fF)   Commit 3ec48ab   Commit 06328aa   Estimate (fF)
   ========================  ===============  ===============  ===============  ===============
   ``outp``, ``outn``        127.2, 126.7     112.9, 112.4     100.2, 106.5     32.5 each
   ``fold_p``, ``fold_n``    156.1, 155.7     126.0, 125.5     117.7, 113.9     15 each
   ``sink_p``, ``sink_n``    53.8, 54.6       50.0, 50.8       51.8, 51.0       8 each
   ``gate_pp``, ``gate_pn``  106.0, 105.1     94.1, 93.3       77.8, 82.4       5 each
   ``gate_np``, ``gate_nn``  79.0, 79.1       75.4, 75.5       64.2, 64.5       5 each
   ``cmfb``                  94.3             94.4             77.3             10
   ``tail``                  84.2             84.2             86.2             10
   ``inp``, ``inn``          18.8, 18.8       18.8, 18.8       29.9, 29.0       10 each
   ========================  ===============  ===============  ===============  ===============

   The same extractions give the coupling of each pair of nets below, on the ``p`` side and the ``n`` side. The drawing of commit 3ec48ab gave the same figures but 2.84 fF between the fold nodes. A difference between the two sides turns a common-mode move into a differential one. In commit 06328aa the CMFB node reached ``inn`` alone.

   ======================================================  ============  ================
   Coupling (fF)                                           Extracted     Commit 06328aa
   ======================================================  ============  ================
   ``cmfb`` to ``inp``, to ``inn``                         under 0.01    0.06, 5.48
   ``outp`` to ``gate_pn``, ``outn`` to ``gate_pp``        0.34, 0.34    0.36, 13.16
   ``fold_n`` to ``gate_np``, ``fold_p`` to ``gate_nn``    0.13, 0.13    0.25, 10.38
   ``inp`` to ``inn``                                      2.29          9.27
   ``fold_p`` to ``fold_n``                                2.77          13.05
   ======================================================  ============  ================

Dummies counted as an extra input device
   The first extraction failed LVS with 20 low-Vt NMOS against 19. The input pair's end dummies had their gates on ``vss`` and both sides on ``tail``, so they were not shorted devices, and LVS merged the two into one more device on the tail net. The dummies now have every terminal on ``tail``, so LVS drops them, and they stay off with no gate-source voltage.

Via2 enclosure at the supply risers and the spines
   The first DRC run found met2 enclosing via2 by 0.06 µm on every side at the rings' supply risers (KLayout's via2.5 wants 0.085 µm on two adjacent sides) and by 0.04 µm across the spines (Magic's via2.4a wants 0.085 µm in one direction). The riser pads are now 0.37 µm tall and the spines 0.37 µm wide.

N-wells of two rows 0.9 µm apart
   Mirroring the core PMOS row left its n-well 0.9 µm from the bias PMOS row's (nwell.2a wants 1.27 µm). The pairs of rows now stand 2 µm apart.

Whole-stage settling run stopping on a small time step
   With the first drawing, ``signoff sim signoff/hoksam.toml settle --corner tt`` stopped at 2.19 µs with "Timestep too small" (trouble named at ``vtrim0#branch``), near a clock edge, twice. The same deck and netlist run by hand with ngspice from a copy of its folder went through and gave 54.6 µV, and 53.7 µV with the 635 coupling capacitors under 0.1 fF removed, so the stop is numerical and marginal rather than a fault of the circuit. In that drawing every row had its own channel, the met2 spines stood 0.6 µm apart with ``fold_p`` beside ``fold_n``, and the drain bars ran side by side (43 fF from ``fold_p`` to ``fold_n``, 152 fF on each fold node). After the spines were spaced and interleaved and the drain bars shielded, the deck ran (47.3 µV at tt). Its cause is not pinned down, so a whole-stage deck that stops this way again should be looked at first for the OTA's parasitics.

Booster loop margin of 42.6 degrees at ff_hot
   With every row facing its own channel, the fold nodes reached their boosters through two tracks and a spine, and ``ota_boost_pm`` fell from 57.9 degrees on the schematic to 46.3 degrees at ff_hot, and to 42.6 degrees once the boosters moved into the core rows and their outputs lost some wiring capacitance. Facing the core rows onto one channel took the fold nodes from 128 fF to 116 fF and the cascode gates from about 105 fF to 70 fF, and the margin rose to 60.3 degrees at ff_hot.

Supply current 14% below the schematic's
   The extracted OTA drew 0.382 mA in ``ota_dc`` at tt against 0.444 mA on the schematic, and its reference sat at 81.4 mV on ``ref_src`` against 91.8 mV. Two causes shared it. Each straight segment of a poly resistor adds a pair of heads (about 300 Ω at 1 µm wide in the kit's model), so the 30 µm reference resistor in two segments was 3.8% high and the current fell by twice that. And ``xref_n2`` was drawn as four fingers of 4 µm, which fall in another model bin than the schematic's one 16 µm device. The reference resistor is now one segment, the 140 µm and 90 µm resistors are four and three segments (about 2% high, so ``vref_n`` is 425 mV against 415 mV at tt), and ``xref_n2`` is one finger. The supply current is now 0.4444 mA on both, and the reference voltages agree to 0.1 mV. Drawing the resistor segments shorter is no way out, as LVS compares their summed length within 1%.

   The schematic also writes the input pair (144 µm), the cascodes (160 µm and 40 µm) and the boosters' pairs (20 µm and 10 µm) as one wide device each, which the layout draws as fingers of 9 µm, 10 µm and 5 µm in other model bins. If fingers of the unit width are meant, as for the ratioed bias devices, the schematic should say so with ``nf``.

Hold operating points off by up to 14 mV in the loop and noise decks
   ``ota_loop`` at ff_hot stopped with its hold operating point 14.3 mV from the transient, and ``noise`` at tt came within 0.4 mV of its 10 mV bound. Both decks held the summing nodes at the transient's values through ``$`` strings, which keep six digits, and the OTA's open-loop gain turns that half microvolt of rounding into 10 mV to 20 mV at the outputs. The decks now hold the summing nodes at the measured vectors. The hold error is now 8.5 mV at ff_hot and 1.3 mV at tt in ``ota_loop``, and 0.3 mV in ``noise`` at tt. The one at ff_hot is still close to its bound. In the stage's hold network ``ota_loop`` now lands within 0.02 mV at tt and 2.6 mV at ff_hot (see Benches).

Start-up bench reading a device by name
   ``ota_start`` read the tail current as ``@m.xdut_r.xtail...[id]``, which the extracted netlist, with its devices renumbered, does not have. It now reads each copy's supply current at the end of every hold phase, which covers every bias branch.

Pair members with other neighbours
   The first routing ordered each channel's tracks by net name, the lower row's own nets first. Each member of a differential pair then had another neighbour: ``cmfb`` coupled 5.48 fF to ``inn`` and 0.06 fF to ``inp``, ``outn`` 13.16 fF to ``gate_pp`` against 0.36 fF from ``outp`` to ``gate_pn``, and ``fold_p`` 10.38 fF to ``gate_nn`` against 0.25 fF from ``fold_n`` to ``gate_np``. The input tracks ran 68.2 µm and 72.0 µm beside other signals, as their spines stood at different places. The tracks now stand in the order that the script writes by hand, each pair about a quiet track, and the input pair stands at the row's left edge (see Routing).

Fold-source supply bar dropping 4.7 mV
   The fold sources' ``vdd`` bar was 78.9 µm of 0.32 µm met2 with one riser at its left end, so the farthest finger's source sat 4.71 mV low at 320 µA, which capacitance-only extraction does not show. The bar is now 2.0 µm wide with four risers, and the drop is 0.59 mV (see Fold-source supply).

One fold node crossing more supply than the other
   The 2.0 µm ``vdd`` bar gave ``fold_n`` 28.3 fF to ``vdd`` against 24.0 fF on ``fold_p``, as only the farther drain's straps crossed it. Where a strip's bars hold both members of a pair, the nearer member's straps now run on across the bars that the other's cross. The fold nodes now have 27.4 fF and 28.2 fF to ``vdd``.

Pair totals 5 fF apart
   The n side's cascodes, sinks and boosters stand right of the p side's, so with every pair mirrored the n side's tracks still ran further, and ``gate_nn`` had 75.3 fF against 70.0 fF on ``gate_np``, ``outn`` 111.0 fF against 105.6 fF. Both tracks of a pair now run to the same length, and the totals of each pair agree within 0.9 fF.

Planted fault named for a check it did not make
   The fault ``centroid_pair`` wires the gate of one finger of ``xin_p`` to ``inn``, which LVS catches. A pair drawn without a common centroid passes every check, so the name promised a test that no check makes. The fault is now ``input_finger_on_other_input``. No check covers the common centroid of the pairs, which stands only in the drawing.

Results
   The table comes from ``signoff run -j 4 signoff/ota.toml`` on the drawing described above (2026-12-22, SIGNOFF PASS), with the schematic's gain from ``signoff sim signoff/ota.toml ota_dc --schematic``. The gain is simulated on the extracted layout.

   ============================================  ===========================================
   Check                                         Result
   ============================================  ===========================================
   DRC, KLayout deck and Magic's full rules      no violation
   LVS, Magic and netgen                         100 devices and 11 ports match
   Area                                          57909 µm² (51752 µm² in commit 3ec48ab)
   ``ota_dc_gain`` at tt                         93.06 dB (schematic 92.78 dB)
   ``ota_dc_gain`` at ss_cold                    90.62 dB (schematic 90.07 dB)
   ``ota_dc_gain`` at ff_hot                     91.97 dB (schematic 92.02 dB)
   Fault ``reversed_booster``                    caught by the gain, −120 dB to 57.0 dB
   Fault ``input_finger_on_other_input``         caught by LVS, 20 low-Vt NMOS against 19
   ============================================  ===========================================

   The row ``ota_dc_gain_ranges`` of the stage's configuration runs the same deck at 1.62 V and 1.98 V, −40 C and 85 C on each corner's process. ``signoff sim signoff/ota.toml ota_dc --corner tt,ss_cold,ff_hot --at vdd=1.62,1.8,1.98 --at temp=-40,27,85`` on this drawing gives these gains in dB, with those of commit 3ec48ab in brackets.

   =========  ==================  ==================  ==================  ==================
   Process    1.62 V, −40 C       1.62 V, 85 C        1.98 V, −40 C       1.98 V, 85 C
   =========  ==================  ==================  ==================  ==================
   tt         91.26 (84.68)       88.19 (76.64)       95.43 (89.43)       93.28 (87.25)
   ss         90.62 (84.84)       89.32 (79.74)       95.01 (89.74)       94.03 (87.95)
   ff         91.49 (84.18)       85.82 (71.38)       95.57 (89.10)       91.97 (85.64)
   =========  ==================  ==================  ==================  ==================

   The whole-stage configuration simulates the extracted OTA in every deck. These runs of ``signoff sim signoff/hoksam.toml ota_loop ota_start noise power settle --corner tt,ss_cold,ff_hot`` used this drawing, and the same command on commit 3ec48ab gives the other column. ``ota_loop`` closes the OTA in the stage's hold network (see Benches).

   ====================  ========  ==============  ==============
   Row                   Corner    This drawing    Commit 3ec48ab
   ====================  ========  ==============  ==============
   ``ota_loop_pm``       tt        83.1 degrees    84.4 degrees
   ``ota_loop_pm``       ss_cold   88.4 degrees    89.4 degrees
   ``ota_loop_pm``       ff_hot    81.3 degrees    82.7 degrees
   ``ota_cm_pm``         tt        75.2 degrees    73.5 degrees
   ``ota_cm_pm``         ss_cold   73.6 degrees    71.8 degrees
   ``ota_cm_pm``         ff_hot    76.3 degrees    74.8 degrees
   ``ota_boost_pm``      tt        62.1 degrees    63.5 degrees
   ``ota_boost_pm``      ss_cold   63.5 degrees    63.9 degrees
   ``ota_boost_pm``      ff_hot    55.9 degrees    59.7 degrees
   ``ota_startup``       ss_cold   2.788 µs        2.388 µs
   ``residue_settling``  tt        13.0 µV         9.5 µV
   ``residue_settling``  ss_cold   5.4 µV          4.6 µV
   ``residue_settling``  ff_hot    5.6 µV          10.3 µV
   ``noise_main``        tt        166.03 µV       167.36 µV
   ``power``             tt        0.8727 mW       0.8794 mW
   ====================  ========  ==============  ==============

   The longer mirrors of the PMOS boosters lower their mirror poles, which costs the booster loop 3.8 degrees at ff_hot. Start-up takes 2.388 µs at tt (2.188 µs before) and 2.188 µs at ff_hot, as before. The offset sigma of ``ota_dc`` on the ss process at 27 C and 1.8 V over 40 samples is 1.34 mV on this drawing against 1.45 mV on commit 3ec48ab.

Decision path
-------------

Flash input network
   The flash sees the input through the same differential time constant as the channels, so that each comparator decides on the input that the channels sample. Each leg has 11 of the string's 312.5 Ω units with the last one 0.3 µm longer (3.47 kΩ), the main scaler's leg before the samplers' input gates were bootstrapped. Each side has a 0.85 pF MIM capacitor, which together with its comparator's input matches a sampler's Cs + Cf with its switches and their junctions. The capacitor and the longer last unit were set on the ``lag`` bench.

Thresholds pulled 6.75 mV inward at tt
   Kickback, because the shared signal nodes and the ladder taps had different capacitance per comparator gate. Each comparator input now has its own ``flash_input`` network, on the signal and on the reference side alike, so the kick cancels by symmetry (±0.4 mV at every corner).

Threshold sigma of about 12 mV
   Input devices of 2.5 µm² and short latch devices. The inputs are now 6 µm² and the latch devices 0.5 µm long, for 5 mV to 8 mV.

Flash searches left open at ss_cold
   Decisions close to the threshold were still metastable when the 7 ns window ended. The bench now runs 12 ns and takes a decision still open within a 4 mV window as the threshold, and a run fails unless both outcomes were seen.

Clock edges of 0.34 ns at tt and 0.52 ns at ss_cold
   The drivers were doubled (6 µm NMOS, 12 µm PMOS) with larger predrivers, for 0.20 ns at tt and 0.26 ns at ss_cold.

Flash lag on the stage's clocks and refmux
   On the ``lag`` bench with the stage's clock generator and the refmux on each sampler's plates (see Benches), the flash reads the input 286 ps ahead of the main channel at tt, 136 ps at ss_cold and 309 ps at ff_hot, against −49 ps, +115 ps and −83 ps on ideal clocks. That is still inside the plan's 0.5 ns. The strobe now rises 34 ps to 75 ps before the middle of ``phi1e``'s fall, and the refmux's switch junctions on the Cs and Cf plates slow both channels by about 0.2 ns, which the flash's 0.85 pF capacitors, set against a sampler without them, do not follow. The capacitors are unchanged, and the model takes the new lag.

Channels
--------

Each channel samples on one ``sampler``: per side Cs = Cf = 0.25 pF, both bottom plates tracking the input through a transmission gate on ``phi1d``, and the top plates (summing nodes) held at vcm on ``phi1e`` by a switch to vcm on each side and a bridge between the sides. ``phi1e`` opens about 1.5 ns before ``phi1d``, so the summing-node switches set the sampling instant (bottom-plate sampling). In hold the reference multiplexer connects the bottom plates to the references and the OTA.

The NMOS halves of the input gates take their gate from a bootstrap, one for each side (``sampler_bootstrap``). While ``phi1d`` is low it charges a 1 pF capacitor to vdd and holds the gates at vss. While ``phi1d`` is high it stands the capacitor between the side's input and the gates, so they sit 1.48 V to 1.50 V above the input at ss_cold, 1.63 V to 1.64 V at tt and 1.76 V to 1.78 V at ff_hot, over inputs of 0.65 V to 1.15 V. A low-Vt NMOS with its source at 0.9 V and its body at vss, which on ``phi1d`` alone sat near threshold at 1.62 V, is then well on at every corner and input. One plate's input gate measures 34.5 Ω to 39.1 Ω over 0.65 V to 1.15 V at ss_cold, 35.1 Ω to 40.0 Ω at tt and 35.0 Ω to 39.2 Ω at ff_hot, inside the plan's 100 Ω flatness. The gate's highest level is 2.92 V at ff_hot with the input at 1.15 V, which puts 1.78 V from gate to channel once the plates have followed the input. These figures come from a transient deck outside the project on the schematic, which forces 10 µA through one plate's gate late in the track phase. At 0.9 V the summing-node switches' NMOS halves (40 µm) measure 80 Ω at tt and 3.6 kΩ at ss_cold, where the PMOS halves (80 µm, 320 Ω) carry the node.

Trim network
   For a differential input v, the midpoints of the divide-by-3 string and of the trim divider are virtual grounds. The string tap ``outp`` is 32 units from ``vinp`` and 16 units from the midpoint, so it has a Thevenin voltage of v/6 and a Thevenin resistance R\ :sub:`th` of 10 kΩ ∥ 5 kΩ = 3.33 kΩ. The selected trim tap sits at t·v/2 (t = 1 at ``vinp``, t = 0 at the midpoint) and reaches ``outp`` through R\ :sub:`path` = R\ :sub:`tap` + R\ :sub:`selector` + R\ :sub:`injector`. With g = R\ :sub:`th`/R\ :sub:`path`, the tap carries (v/6)(1 + 3gt)/(1 + g), so the gain error against 1/3 is g(3t − 1)/(1 + g), which is zero at t = 1/3.

   The trim divider has 99 equal units, the centre one split in two, so adjacent taps differ by 2/99 in t and a step is 3g·(2/99)/(1 + g). A step of 0.1% needs g = 0.01678, so R\ :sub:`path` is 198.7 kΩ. Code c selects the tap 49 − c units from ``vinp``, t = 1 − 2(49 − c)/99, which gives t = 1/3 at code 16, 0.010 at code 0 (−1.6%) and 0.636 at code 31 (+1.5%). The tap resistance (R\ :sub:`div`/2)·t(1 − t) is 0.12 kΩ to 2.9 kΩ for R\ :sub:`div` = 25 kΩ, which bends the steps by at most 2%. The injector is therefore 198.7 kΩ less 2.8 kΩ of tap at code 16 and 0.5 kΩ of selector, 195.4 kΩ. The injection loads ``outp`` by g, so the Thevenin resistance becomes R\ :sub:`th` ∥ R\ :sub:`path` = 3.28 kΩ and moves by under 0.1% with the code.

Selector common mode
   At ss_cold an nfet_01v8_lvt and a pfet_01v8_lvt are both near threshold at 0.9 V, so a 1.77 kΩ pull-down holds the trim divider's midpoint at about 0.2 V. It carries common-mode current only, because the midpoint is a virtual ground for the differential signal. The taps then sit at 0.2 V to 0.65 V, where the selector nfets conduct well, and the 3 µA of common-mode injector current lowers the outputs' common mode by about 10 mV on both sides. The input pins supply this common-mode current, 114 µA for both pins together at tt (schematic, ``signoff sim signoff/hoksam.toml input --corner tt``).

Selector resistance 1.4% of the injector path at ss_cold
   The low-Vt NMOS is near threshold at 0.9 V. The trim divider's midpoint is now pulled to about 0.2 V, where the selector NMOS has full drive, and the selectors use 12 µm NMOS, for 0.89%. The divider draws about 90 µA of common-mode current from the input pins.

Auxiliary lag moving 70 ps to 230 ps with the code
   The selector tree's capacitance delayed the injected signal. A 25 kΩ divider, a 0.35 µm injector and a 12 fF feed-forward capacitor across each injector bring the spread to about 20 ps.

Auxiliary channel 120 ps behind the main one at tt
   The string's distributed poly capacitance adds delay that the Thevenin resistance does not show. The main and flash legs have 11 units (3.47 kΩ) instead of 10.67. The main leg's last unit is now shorter, as the note on the bootstrap's lag below gives.

Lag readings moving with switch size
   The lag bench first read the held voltage at 95 ns, into hold, which added the input switches' injected charge. It now reads at 89.9 ns, after ``phi1e`` opens and before ``phi1d`` does.

Sampler switch spread at ss_cold
   The input switches measured 77 Ω to 317 Ω over 0.69 V to 1.11 V at ss_cold, against the plan's 100 Ω flatness, after their width was doubled. Both low-Vt devices were near threshold at mid-rail there. The bootstrapped NMOS gates of the next note bring one plate's gate to 34.5 Ω to 39.1 Ω over 0.65 V to 1.15 V.

Lag and selector share with low passives on the slow process
   ``make crossings`` found that with low resistors and capacitors on the ss process the auxiliary channel delays the input less than the main channel at code 0 by 52.1 ps at 27 C and 1.8 V, and by 63.1 ps at −40 C and 1.62 V, against the plan's 50 ps. At −40 C and 1.62 V the trim selector also takes 1.18% of the injector path, against 1%. The cause has not been traced, and no circuit has been changed for it. The Crossings guide gives every crossing's figures.

Channel lag on the stage's clocks and refmux
   With the stage's clock generator and refmux the auxiliary channel leads the main one by 27.5 ps at code 0 at tt, and the worst lag over codes 0, 16 and 31 is 28.0 ps at ss_cold and 34.1 ps at ff_hot, against 32.8 ps, 11.4 ps and 22.9 ps on ideal clocks (table in Benches). Every corner still meets 50 ps. ``make crossings`` has not been run again on the new bench.

Trimmed ratio drifting at 1.62 V on typical dice
   On the tt process at 1.62 V the auxiliary channel's gain rose against the main one's by 0.19% to 0.25% at every temperature, so dice trimmed at 27 C and 1.8 V read up to +0.27% at −40 C and 1.62 V, against ±0.15%. No row read the typical process away from the trim conditions, and the row ``gain_ratio_trimmed_low_supply`` now does.

   The trim injectors carry common-mode current from the auxiliary outputs to the trim taps, which the divider's pull-down holds near 0.44 V. The auxiliary sampler's input therefore sat at 0.875 V against the main one's 0.897 V at tt. The input gates' NMOS halves, gated by ``phi1d`` at vdd with their sources near 0.9 V, were near threshold at 1.62 V, and there 22 mV of common mode moved a sampler's gain by about 0.2%. The table splits the drift on a die without mismatch at tt (ratio error at code 16, both channels read as the trim reads them with reltol 1e-4, schematic OTA, each change on a copy of the tree at commit 7bfd59d).

   ==================================================  ===========  ============
   Change                                              27 C, 1.8 V  27 C, 1.62 V
   ==================================================  ===========  ============
   none                                                +0.027%      +0.266%
   scaler_aux on a supply of its own at 1.8 V          +0.026%      +0.265%
   clock generator on a supply of its own at 1.8 V     +0.027%      +0.032%
   input NMOS gates at 1.4 times ``phi1d``             +0.009%      +0.015%
   input switches ideal                                +0.014%      +0.027%
   injectors and their capacitors removed              +0.064%      +0.042%
   injectors' feed-forward capacitors alone removed    +0.022%      +0.233%
   12 fF on each main scaler output                    −0.001%      +0.232%
   trim divider without its pull-down                  +0.069%      +0.074%
   3.3 µA into each auxiliary output                   +0.087%      −0.005%
   6.3 µA out of each main output                      +0.065%      +0.108%
   bootstrapped input NMOS gates (built)               +0.002%      +0.006%
   ==================================================  ===========  ============

   The drift follows the input gates' drive and the channels' common modes, and neither the injectors' capacitors, the selector's gate drive nor the input's level (+0.281% and +0.212% at half and twice the trim's levels) carries it. The pull-down stays, as the selector needs it at ss_cold, and the bootstrap removes the gates' dependence on the common mode. The built die reads +0.013% at −40 C and 1.62 V. The 8 mismatch samples are in Results of the sign-off run.

Bootstrap gate drive following the input at the start of the track
   The first bootstrap charged its top plate through one PMOS whose gate was the boosted node. A low input leaves the top plate below vdd while the gates track, so that PMOS let charge from vdd onto the plate by an amount that depended on the input at the start of the track phase. After a step within the track the gate drive kept part of the old input: on the settle deck at ff_hot the main channel's gates sat 1.621 V above the input after a step from −1.51 V to 0.35 V against 1.583 V after quiet periods, and the step error was 131 µV against 5.6 µV before the bootstrap. A series PMOS on ``phi1d`` keeps vdd off the plate while the gates track. The gate node's own load still takes a share that moves with the input, so the capacitor went from 0.5 pF to 1 pF. ``signoff sim signoff/hoksam.toml settle`` then gave 40.6 µV, 10.0 µV and 71.7 µV at tt, ss_cold and ff_hot, against a limit of 250 µV. On the same deck at ff_hot, the first bootstrap with 1 pF gave 59.1 µV and with an ideal precharge switch 88.6 µV, and feeding the bottom plate from an ideal copy of the input gave 61.5 µV. What is left has not been traced further.

Lag bench starting in track
   The lag bench started with ``phi1`` high, so its operating point left the bootstraps uncharged and the first track phase ran on gates near vdd, which moved the auxiliary channel's lag at code 16 to +184 ps at tt. The bench now raises ``phi1`` at 0 as the stage fixture does, and its operating point charges the bootstraps. At tt the lags are −24.1 ps, −6.0 ps and −22.8 ps at codes 0, 16 and 31 (−28.2 ps, −9.5 ps and −24.8 ps before the bootstrap), and the flash's lag is −349 ps against −301 ps.

Auxiliary channel 84 ps ahead at ss_cold after the bootstrap
   With the bootstrapped input gates the model command stopped at ss_cold, because the ``lag`` deck found the auxiliary channel 84.1 ps ahead of the main one at code 0, against the plan's 50 ps (−39.5 ps at code 16 and −37.3 ps at code 31). Before the bootstrap the same corner read −28.0 ps, +18.8 ps and +19.4 ps, and tt and ff_hot moved by less than 4 ps. The table splits the change on copies of that run's ss_cold lag deck (run by hand with signoff's start-up file, extracted OTA).

   ==============================================  =========  ==========  ==========
   Input NMOS gate drive                           code 0     code 16     code 31
   ==============================================  =========  ==========  ==========
   ``phi1d``, as before the bootstrap              −27.2 ps   +18.7 ps    +20.0 ps
   bootstrap (built)                               −84.1 ps   −39.5 ps    −37.3 ps
   bootstrap without its 50 fF bottom plate        −76.0 ps   −31.3 ps    −28.7 ps
   ideal source at the input plus 0.85 vdd         −71.3 ps   −26.7 ps    −23.4 ps
   ==============================================  =========  ==========  ==========

   The bootstrap's load on the input accounts for about 13 ps and the switch itself for the rest. At ss_cold the old gates left the switches at 77 Ω to 317 Ω, highest near mid-rail, where the auxiliary channel's third of the swing stays. That slowed the auxiliary channel more than the main one, and the main leg's last unit, lengthened by 0.3 µm on the old switches, made up for it. With flat switches the main channel was left behind. The main leg's last unit is now 1.43 µm in place of 1.8 µm (306 Ω, 3.43 kΩ a leg), which speeds the main channel by about 40 ps at every corner. Copies of the sign-off run's lag decks gave these lags, for three lengths of the last unit:

   ===========  ===========================  ===========================  ===========================
   Last unit    tt (codes 0, 16, 31)         ss_cold                      ff_hot
   ===========  ===========================  ===========================  ===========================
   1.8 µm       −24.1, −6.0, −22.8 ps        −84.1, −39.5, −37.3 ps       −36.4, −20.4, −33.9 ps
   1.485 µm     +11.8, +30.0, +13.2 ps       −44.0, +0.5, +2.7 ps         −6.4, +9.7, −3.8 ps
   1.43 µm      +18.1, +36.2, +19.5 ps       −37.0, +7.5, +9.7 ps         −1.1, +14.9, +1.4 ps
   1.40 µm      +21.5, +39.7, +22.9 ps       −33.2, +11.3, +13.5 ps       +1.8, +17.8, +4.3 ps
   ===========  ===========================  ===========================  ===========================

   At 1.43 µm the worst lag is 37.0 ps at ss_cold and 36.2 ps at tt. The flash's input network keeps its 1.8 µm unit, so the flash now reads the input 307 ps, 70 ps and 339 ps ahead of the main channel at tt, ss_cold and ff_hot, against 349 ps, 117 ps and 374 ps, inside the plan's 0.5 ns. No crossing has been run on the new leg.

Channel gain 0.6% above its capacitor ratio at ss_cold
   The main channel's residue was 2.0117 to 2.0124 times the input that its sampler held just before ``phi1e`` fell at ss_cold, against 2.0012 at tt and 1.9985 at ff_hot, and the trimmed ratio of sample 1 drifted to −0.192% at ss_cold. ``phi1e_b`` comes one inverter after ``phi1e``, and its driver, sized like the one for the 0.35 pF of NMOS gates on ``phi1e``, carried 1.6 pF of PMOS gates, so it rose in 0.58 ns against 0.22 ns. The NMOS halves of the summing-node switches and the bridge therefore opened about 0.2 ns before the PMOS halves. Their channel charge kicked both top plates, and while the PMOS halves still held the top plates at vcm the kick passed through Cs and Cf to the bottom plates. There the input gates, whose channel capacitance changes steeply with the input at ss_cold, moved the two sides by different amounts (1.5 mV differential at 100 mV), and the PMOS halves opened on that displaced charge before the bottom plates could recover through the scaler (about 2 ns). With ideal switches in place of the input gates the same deck gave 1.9994 at ss_cold, 1.9989 at tt and 1.9982 at ff_hot, the floor that the OTA's finite gain sets.

   The ``phi1e_b`` chain is now four times wider (predriver 8 µm and 16 µm, driver 24 µm and 48 µm), so both edges cross within 10 ps at every corner (``phi1e_b`` 0.12 ns to 0.16 ns, ``phi1e`` 0.20 ns to 0.24 ns). The main gain is 2.0040 at ss_cold, 2.0023 at tt and 1.9999 at ff_hot. From the ss_cold process at 27 C and 1.8 V to ss_cold the main gain moves by +0.13% and the auxiliary gain by +0.10%, against +0.38% and +0.26% before, and +0.03% and +0.02% with ideal input gates.

   Attempt 1 of the trim with these drivers meets ±0.15% in every sample. The table gives the trimmed ratio error and code (``calibration/trim.py --mismatch``, seed N as sample N).

   ======  ==================  ==================  ==================
   Sample  ss_cold             tt                  ff_hot
   ======  ==================  ==================  ==================
   1       −0.007% (code 13)   +0.023% (code 13)   −0.061% (code 12)
   2       +0.026% (code 17)   −0.047% (code 16)   +0.062% (code 17)
   3       +0.034% (code 17)   −0.007% (code 17)   −0.003% (code 17)
   4       −0.010% (code 17)   +0.039% (code 17)   +0.048% (code 17)
   5       −0.075% (code 15)   −0.037% (code 15)   −0.017% (code 15)
   6       −0.001% (code 19)   −0.002% (code 19)   −0.005% (code 19)
   7       +0.014% (code 15)   −0.002% (code 15)   +0.032% (code 15)
   8       −0.025% (code 17)   +0.049% (code 18)   −0.041% (code 17)
   ======  ==================  ==================  ==================

   Before the change sample 1 read −0.192% at ss_cold. Each trim took 70 s to 215 s on a shared machine. The clock change leaves the lag bench (ideal clocks) and the noise bench untouched, with a worst channel lag of 32.8 ps, 11.4 ps and 22.9 ps and a flash lag of +115 ps, −49 ps and −83 ps at ss_cold, tt and ff_hot. On the stage it gives stage_dc margins of 169.5 mV at ss_cold and 171.9 mV at ff_hot with no code error, settle errors of 3.1 µV at ss_cold and 41.2 µV at ff_hot, 0.879 mW at tt and flash thresholds within ±27 mV (3 sigma) at ss_cold, all from ``signoff sim`` on the schematic.

   The gain still sits up to 0.2% above the floor where the two halves do not open exactly together: 2.0040 at ss_cold, 2.0014 for the ss_cold process at 27 C and 1.8 V, 2.0023 at tt, 2.0039 for the ff_hot process at 27 C and 1.8 V and 1.9999 at ff_hot. Both channels move alike (auxiliary 2.0045 and 2.0004 for the ff_hot process at 27 C and at 85 C), so the ratio holds. Six times the driver width gave 2.0027, 2.0007, 2.0020, 2.0037 and 2.0003 at the same points.

   Routes that did not serve, on the same deck at ss_cold: NMOS-only summing switches and bridge gave 2.0002, but at 3.6 kΩ a switch they delayed the main channel by 0.78 ns more and moved the flash lag to −671 ps (lag bench, ss_cold). PMOS-only switches gave 1.9835, as their own charge leaves while they still conduct, and 1.988 with the faster driver. Eight times the driver width opened the PMOS halves about 10 ps first and reversed the drift (main −0.08%, ratio +0.05%). NMOS input halves of 48 µm, which balance the input gates' capacitance at ss_cold, gave 2.0062 but moved the auxiliary channel less, for a ratio drift of −0.18%.

   Figures come from schematic runs of a stage deck without the flash and decoder, with the main channel at ±50 mV and ±100 mV (auxiliary at three times that), no mismatch, and from ``calibration/trim.py`` with ``--mismatch``.

Trim
----

The trim runs in one ngspice session, so a mismatch sample keeps its draw from the first reading to the last. At the trim conditions (27 C and 1.8 V on the corner's process) it reads the main channel at ±Vref/16 with ``force_aux`` low and the auxiliary channel at ±3Vref/8 with ``force_aux`` high. Every such reading must come with code 2. The ratio is the auxiliary slope over the main slope, and its error is 3·ratio − 1. The search sets the 5 bits from the MSB down, keeping a bit while the auxiliary gain is still low, then keeps the nearer of the final code and its upper neighbour. Codes 0 and 31 are the ends of the range and are reported as such. The first trial (code 16) reads the auxiliary line at +3Vref/8 and −3Vref/8. Every later trial reads +3Vref/8 alone and takes its slope against the intercept of the nearest code with a full line, because the auxiliary residue at zero input moves with the code by only up to about 20 µV a code (0.017% of slope, tt sample 6). A trial more than 8 codes from the nearest full line, or whose estimate lies within 0.15% of zero, where that move could flip its sign, reads its own full line before its bit is decided. The code that the bits give then has its full line, and its upper neighbour is read against it, so the last decision compares a full line with one a code away.

At the trimmed code it then reads each channel at D = −1 and +1 with the residue near zero: the main channel at ±Vref/2 (codes 1 and 3) and the auxiliary channel with ``force_aux`` at ±3Vref/2 (codes 0 and 4). Each reading gives its code's residue at zero input along its channel's slope. From these five lines the backend's rebuilt input (residue + D·Vref)/G is formed for each code, and the step at each threshold is the rebuilt input of the code above less that of the code below (``step_trim_m3_mv`` to ``step_trim_p3_mv``). The five constants that the backend adds by code (``correction_0_mv`` to ``correction_4_mv``) null the rebuilt error at zero input and every step at the nominal thresholds.

At the corner's supply and temperature the session reads the same lines again, with a full line at code 16 for the untrimmed error. It prints the trimmed ratio error, its drift from the trim conditions (``drift_pct``), the untrimmed error, the steps at the corner (``step_m3_mv`` and so on), and the steps left after the trim's constants (``step_corrected_m3_mv`` and so on, their worst as ``step_error_mv``). At tt the corner's conditions are the trim conditions, so the corrected steps there are zero by construction and the figures come from the other corners. The field recalibration then runs in the same session (see Field recalibration). With ``--range-ends``, which the sign-off passes, a session that measures at the trim conditions then reads the trimmed ratio at 1.62 V at −40 C and at 85 C (``ratio_error_cold_low_supply_pct`` and ``ratio_error_hot_low_supply_pct``, and their worst as ``ratio_error_low_supply_pct``), the ends of the ranges that the tt corner leaves out. Every reading away from the trim conditions runs at reltol 1e-4 and the trim conditions' own at 3e-4.

A step follows from three parts. The OTA's offset reaches the channels with gains of 2 and 2/3, each channel's Cs/Cf mismatch scales the reference it subtracts, and a ratio error ε moves the outer steps by ε times 375 mV. After the correction only their drift from the trim conditions is left, so a ratio drift of 0.067% alone uses the ±0.25 mV budget.

Readings away from the trim conditions reading low
   At −40 C and 1.62 V the trim's reltol of 1e-3 read the ratio low. On a die without mismatch at tt (code 16, sampler of commit 7bfd59d) it gave +0.115% with 2 ns steps and +0.114% with 1 ns steps, against +0.197% at 1e-4 with 2 ns steps and +0.2005% at 1e-5 with 0.5 ns steps. At ss_cold it gave −0.042% against −0.054% at 1e-4. Readings away from the trim conditions now run at 1e-4 (``--away-reltol``), which at tt took each set of conditions about 110 s against 50 s.

Trim picking a code two away at the trim conditions
   With the bootstrapped input gates the sign-off run on commit c4e91f1 failed ``gain_ratio_trimmed_low_supply`` at tt sample 8 with −0.154%. The trim had read the untrimmed error at code 16 as −0.046% and kept code 16. Its four readings at code 16 at reltol 1e-3 were off by −95 µV, +4 µV, +57 µV and −18 µV against reltol 1e-5, and the run before, one resistor length away, had read −0.108% and kept code 17. At reltol 1e-4 and 1e-5 the same session reads −0.154% and −0.156% and keeps code 18, in the main scaler of either run, so the resistor was not the cause. The table gives each reading's difference from reltol 1e-5 on that die (``calibration/trim.py`` on copies of the run's session folder, extracted OTA).

   ====================================  ==========  ==========  ==========  ==========  ============
   Setting at 27 C and 1.8 V             main +      main −      aux +       aux −       27 C, 1.8 V
   ====================================  ==========  ==========  ==========  ==========  ============
   reltol 1e-3                           −95.5 µV    +3.9 µV     +56.9 µV    −18.0 µV    160 s
   reltol 1e-3, 0.5 ns largest step      −38.4 µV    −71.8 µV    +56.8 µV    −8.0 µV
   reltol 1e-3, ``trtol=1``              −28.2 µV    −2.1 µV     −2.3 µV     +5.4 µV
   reltol 1e-3, Gear integration         −0.7 µV     +1.7 µV     −1.5 µV     +4.6 µV     237 s
   reltol 3e-4                           −1.8 µV     +1.5 µV     +1.0 µV     +0.8 µV     256 s
   reltol 2e-4                           +1.7 µV     +0.8 µV     −2.5 µV     +1.4 µV
   reltol 1e-4                           −2.5 µV     −0.1 µV     −0.1 µV     +0.3 µV     327 s
   ====================================  ==========  ==========  ==========  ==========  ============

   The last column is the run time of the 16 readings at the trim conditions, where the session was run through, with four to eight runs on the machine. The trim conditions now run at reltol 3e-4 (``--reltol``). ``signoff sim signoff/hoksam.toml trim --corner tt -j 6`` then kept code 18 for sample 8 and gave −0.033% to +0.045% for the 8 samples at 27 C and 1.8 V and −0.028% to +0.059% at 1.62 V (sample 8 +0.047% at −40 C and +0.059% at 85 C). Its 8 sessions took 86.6 CPU-minutes beside another run of 26 CPU-minutes.

First trim reading at −1.3 V
   The CMFB node had no start value and the warm-up was too short. The trim deck starts the node with ``.ic``, and one paused transient (stop, alter, resume) serves every reading at one temperature.

Trim session over the 30-minute run limit
   The first sessions ran at reltol 1e-6 without the truncation fix above and took about 200 s a reading. A main reading of +Vref/16 on the stage at tt gave 62.077 mV and 62.078 mV of residue at reltol 1e-6 and 1e-5 alike, 62.073 mV and 62.076 mV at 1e-4, and 62.074 mV and 62.076 mV at 1e-3, so 1e-3 agrees with 1e-6 within 3 µV (0.003% of ratio, against a 0.1% step). The trim now runs at the default reltol with ``xtrtol`` restored, a 2 ns largest step and a 3-period warm-up.

Trim session time
   In the sign-off run of 2026-12-20, with all eight cores busy, one trim session took 447 s at ss_cold (sample 1: 14 readings at 27 C and 1.8 V, then 6 at −40 C and 1.62 V), 409 s at ff_hot and 292 s at tt, where the trim conditions are the corner's own and no second transient is needed. The 24 sessions took about 21 of the run's 38 minutes.

Trimmed ratio off at ss_cold and ff_hot
   The trimmed ratio met ±0.15% in every tt sample (within ±0.05%) but drifted by −0.13% to −0.20% from the trim conditions to ss_cold, and in two ff_hot samples the residue fell to about a third of its value. The ss_cold drift came from the channels' gain (see Channels, gain above the capacitor ratio). The ff_hot readings are the next note.

Residue at a third in ff_hot samples 6 and 7
   The common-mode loop does not limit the residue. The trim's second transient, at the measuring conditions, starts from a new operating point, but the decoder's Verilator model keeps its outputs from the first transient and sends an event only when one of them changes. An output that ends the first transient high and stays high therefore starts the second one at 0 V behind its bridge and stays there. Every trim reading is code 2, so that output is ``ref_zero``. In sample 6 at ff_hot it stayed at 0 V for the whole 85 C transient while ``sel_main`` was high, Cs floated in hold, and the main channel read +19.29 mV for +31.25 mV, as in the trim. The same deck read +59.57 mV in a fresh ngspice session, and ``reset`` between the transients did not help. A sample fails only where the flash's first decisions in the new transient never toggle ``ref_zero``. The trim now walks the decoder through codes 0, 3 and 4 in the first three periods of every transient, so every output changes and its bridge follows before the first reading, and the walk fails the session unless each of those codes comes out. With it, ``signoff sim signoff/hoksam.toml trim --corner ff_hot`` met the row in all 8 samples (−0.094% to +0.061%, extracted OTA, landed sampler).

   The output common mode of 1.1 V in track is the start of each transient. The trim deck starts the CMFB node at 0.7 V, and at ff_hot it settles near 0.85 V, so the outputs start at 1.85 V and the excess halves each period (1.23 V, 1.07 V and 1.00 V at the ends of holds 2 to 4, 0.94 V at hold 6). After 3 warm-up periods a main reading is still 0.05% low (59.54 mV against 59.57 mV at hold 6), so the trim now warms up for 5 periods, the walk and two more at the first reading's input. Over samples 1 to 8 the CMFB node settles between 22 mV below and 59 mV above its reference level (``ncm``), which puts the output common mode between 0.88 V and 0.96 V, so the loop has range. The table gives the spread at each condition.

   ==============================  ====================  ======================
   Condition                       CMFB node less ncm    Controlled sink drain
   ==============================  ====================  ======================
   tt, 27 C, 1.8 V                 −1 mV to +36 mV       0.39 V to 0.46 V
   ss_cold, −40 C, 1.62 V          −22 mV to +16 mV      0.27 V to 0.34 V
   ff_hot, 85 C, 1.98 V            +21 mV to +59 mV      0.53 V to 0.60 V
   ss_cold process, 27 C, 1.8 V    −7 mV to +31 mV       0.37 V to 0.44 V
   ff_hot process, 27 C, 1.8 V     +5 mV to +42 mV       0.42 V to 0.49 V
   ==============================  ====================  ======================

   ``ota_dc`` prints the output common mode (``output_cm_v``) at the three corners. No OTA bench visits the trim conditions.

   Figures come from schematic runs of the trim's own session deck (main channel at +31.25 mV, code 16) through libngspice, with one or two transients as the trim runs them, read at the end of the sixth hold. With the ``phi1e_b`` drivers sized for their load (see Channels), samples 6 and 7 pass (``ref_zero`` happens to toggle at the first strobe), but the cause remains.

Search shortcut picking a worse code at tt
   With every search trial after the first read at +3Vref/8 alone against code 16's intercept, tt sample 6 read −0.004% at code 20 where its full line gave +0.064%, kept that bit, and ended at code 20 (+0.064%) where code 19 gave −0.037%. The auxiliary residue at zero input moved by about 20 µV a code in that sample. A trial whose estimate lies within 0.15% of zero now reads its full line before its bit is decided, and the review added the same for a trial more than 8 codes from a full line (W5). ``signoff sim signoff/hoksam.toml trim --corner tt`` then trimmed sample 6 to code 19.

Test stand-in stopping under KLU
   With ``.options klu`` in the trim's bench deck, the tests' behavioural stand-in stopped on "Timestep too small" at the first zero-input reading. The option now sits in ``calibration/trim_start.sp``, which only the transistor stage loads, and the stand-in keeps the default solver.

Own header at ss and ff simulating tt
   ``make trim CORNER=ss`` (and ``ff``, ``sf``, ``fs``) wrote its own header with ``corner_factor=0``, which leaves the kit at its typical models, so those runs gave tt's gains to six digits. The header now sets the factor to 1 for every named process, and a test checks it.

Test stand-in reading codes 0 and 4 with the main gain
   The stand-in for the stage gave codes 0 and 4 the main channel's gain and a reference of ±2 Vref when ``force_aux`` was low, so the decoder walk's first reading at −1 V came out at −988 mV. Codes 0 and 4 now take the auxiliary channel in either mode, as in the stage.

Test stand-in stopping on a small time step
   Hard steps in the stand-in's behavioural sources. They are smooth now.

Field recalibration
-------------------

The trim reads each channel's residue at zero input at 27 C and 1.8 V and keeps it as the baseline of the recalibration (``baseline_main_mv`` and ``baseline_aux_mv``). Where the stage works, the recalibration holds the input at zero differential and reads the main channel's residue with ``force_aux`` low and the auxiliary one's with ``force_aux`` high, both at code 2 (``zero_main_mv`` and ``zero_aux_mv``). A residue offset reaches the rebuilt input divided by its channel's gain, so the constants of codes 1 to 3 move by −1/2 of the main channel's change and those of codes 0 and 4 by −3/2 of the auxiliary one's (``recalibrated_0_mv`` to ``recalibrated_4_mv``). An inner step has the main channel on both sides and does not move. The step at −3Vref/4 moves by 3/2 of the auxiliary change less 1/2 of the main one, and the step at +3Vref/4 by the opposite. The steps left after the recalibration are ``step_recalibrated_m3_mv`` to ``step_recalibrated_p3_mv``, and their worst, ``step_recalibrated_error_mv``, is the project's row ``channel_step_recalibrated``.

``calibration/recal.py`` is the field procedure on its own (``make recal``, after ``make trim`` on the same corner and seed). It reads the trim's result from ``build/trim/result.txt``, refuses a result for another corner or seed, starts a session at ``TEMP`` and ``VDD``, takes the two readings, and prints the new constants. It then reads the channels' lines at the same conditions and prints the steps left, which a die in the field cannot see but a simulation can. In the sign-off's ``trim`` bench the same two readings and the same arithmetic follow the corner's lines in the trim's own session. On a die each reading is the mean of 1024 conversions. The auxiliary channel's 504 µV of input-referred noise is then 16 µV of rebuilt input at an outer boundary, the main channel's 168 µV adds 5 µV, and the baseline's own readings bring the step's σ to about 23 µV.

The baseline was first the intercept of the code-2 readings, the mean of the readings at +Vref/16 and −Vref/16, while the field reading is taken at zero input. The two differ by the channels' even-order error, which the trim's session at ss_cold's process and 27 C put at about 13 µV for the main channel and 3 µV for the auxiliary one (sample 4), and the auxiliary intercept was read at code 16 on the first trial. The trim now reads both baselines at zero input at the trimmed code, as the field does, for two more readings a session, and the tests hold a stand-in with a 13 µV even-order error to no step at the trim conditions.

Reference multiplexer
---------------------

Switch resistance of 2.9 kΩ at ss_cold
   Transmission gates of 4 µm and 8 µm low-Vt devices measured 2.9 kΩ at 0.9 V at ss_cold, where both devices are near threshold. In series with Cf and the OTA input that would put poles near 200 MHz and cost about 30 degrees of loop margin. The gates are now 12 µm and 24 µm (under 1 kΩ from 0.65 V to 1.15 V at ss_cold), with larger drivers for their gates.

Summing-node switches larger than their pole needs
   The switches between the summing nodes and the OTA inputs carry only the OTA's gate charge, and their own channel charge stays on the floating summing node through the hold phase, where it drifts with temperature apart in each channel (design review, Q6). They are now their own subcircuit, ``refmux_summing_switch``, of 4 µm and 8 µm low-Vt devices: about 2.9 kΩ at ss_cold against the OTA input's 0.27 pF, a pole near 200 MHz, 8 times the loop's crossover. The other refmux switches keep 12 µm and 24 µm. With the redrawn OTA at tt, ``signoff sim signoff/hoksam.toml noise --corner tt`` gave noise_main 167.36 µV against 167.45 µV before, and ``settle`` (the stretched-hold deck) 39.5 µV against 42.9 µV. Over the 8 samples of ``signoff sim signoff/hoksam.toml trim --corner ss_cold`` on commit 904b5fc, the drift of the auxiliary channel's zero-input residue less the main channel's, from the trim conditions to ss_cold, has a σ of 0.34 mV, against 0.45 mV with the 12/24 µm switches, 1.3 times less where about 1.8 times was expected. Each σ comes from 8 samples whose draws differ between the two drawings of the OTA, so each is uncertain by about a quarter. The recalibration removes this drift either way.

Model
-----

``model/hoksam_model.sv`` is the stage as its equations read, in SystemVerilog real numbers, with the decoder's RTL inside it. At the falling edge of ``phi1`` the pins take the source less the input loading, the main channel holds the pin voltage, and the auxiliary channel holds a third of it times the trim table's ratio at the trim code, sampled late by the channels' lag through the input's slope. The flash compares the pins, late by its own lag, with ±Vref/4 and ±3Vref/4 plus each comparator's offset. During ``phi2`` the chosen channel gives G·v + offset − D·Vref·(reference gain), where each channel has its own gain at each D, and G is the capacitor gain less the loop's finite gain and the two-pole settling left at the end of hold. The residue clips at the OTA's swing, and the chosen channel adds its input-referred noise, one draw a conversion from the run's own seed, when the run has one. ``model/hoksam_backend.sv`` quantizes the residue to 10 bits over ±Vref and rebuilds the input with the trim's correction for the code.

The parameters of a corner form one package, ``hoksam_corner``, which the ``model`` command writes from block decks run at that corner, never from the whole stage.

=================================  ==============================================================
Parameter                          Block deck
=================================  ==============================================================
input loading, trim table          ``scaler``: pins against source at code 16, ratio at every code
channels' and flash's lag          ``lag`` at code 16
comparator offsets                 ``flash``, its search refined to 12 µV in the command's copy
gains, offsets, reference gains    ``mdac``: both channels in hold with D forced, flash on the references
loop gain, β·GBW, phase margin     ``ota_loop``
input-referred noise               ``noise``
=================================  ==============================================================

The command then runs the whole stage at 33 DC inputs (the ``stage_dc`` deck) and the model at the same source voltages, and prints the largest difference of residue as ``residue_error_mv``. In the sign-off run on commit a09085b it was 0.280 mV at tt, 0.180 mV at ss_cold and 0.329 mV at ff_hot, each at −1.25 V, and every code agreed. The command on the schematics of this build at tt (``python3 model/parameters.py --corner tt --jobs 2``) gave 0.080 mV, also at −1.25 V. It fails at every corner when the ``lag`` deck finds the channels more than 50 ps apart at code 0, 16 or 31, or prints no lag. All decks get signoff's header and netlist, so the OTA is its extracted layout.

The model converts a multi-carrier record of 64 frames of 1024 samples at 5 MS/s, 65536 samples in all. Each frame carries fresh 64-QAM data from a fixed seed on 120 of 128 tone slots at bins 5 + 3k of the frame, with every sixteenth slot left empty. A frame is periodic in its 1024 samples, so each tone sits on a bin of the frame's own spectrum, and the slope that the model takes for its lags is each frame's own derivative. The bench holds the source at the specified ±1.25 V, flat, as the front end would clip it. SNDR takes the rebuilt record over all 64 frames against the unclipped input, scaled by the gain that fits best, so that clipping and distortion count as error. MTPR takes each frame's own 1024-point spectrum and sets the mean power of the loaded slots over all frames against that of the empty ones. Levels are in dBFS, where 0 dBFS is the power of a sine of 1.25 V peak (0.884 V rms). The record's crest factor is 4.31.

The stage runs at the trim code whose ratio is nearest 1/3, with the corrections that null its own steps and its noise on, and once more with the auxiliary channel disabled, a plain 1.5-bit stage whose outer comparators never pass. Every run draws its noise from the same seed, so that two levels differ by their level alone. A coarse pass on the first 16 frames steps the level by 2 dB from −26 dBFS to −2 dBFS and finds each mode's peak. A Fibonacci search on the whole record then places the peak on a 0.1 dB grid within 1.7 dB either side of a start that lies below the coarse peak by the ratio of the two records' largest samples (1.5 dB), because the longer record clips that much sooner. A search that ends at the edge of its bracket starts again about that edge. Each search takes about 7 levels of the whole record, and each run of the bench converts the levels of both modes together. The command fails when a coarse peak lies at either end of the coarse pass. Every figure that the command prints comes from the whole record. In the command's run on the schematics at tt the model's Icarus runs (the 33 points, the ramp, 26 coarse runs and 14 on the whole record) took 65 s with all eight cores of the machine busy. The sweep alone, ``python3 model/parameters.py --package model/corners/tt.sv``, took 78 s to 90 s in three later runs on the same machine, 75 s of it in the simulator, so a level of the whole record costs 3 s to 5 s there as the machine's load changes. The command prints both times. With ``--package FILE`` it converts the record with a corner package alone and runs no deck.

Hold bench without the flash
   The first ``mdac`` deck held the channels without the flash and gave a reference gain of 0.9987 at tt, where the stage subtracts 0.9973 of Vref. The flash's ladder and its sampled reference inputs load ``vrefp`` and ``vrefn`` through their 10 Ω, and the model missed the stage by about 0.7 mV at every code with D = ±1 (0.764 mV at tt, schematic OTA, ``python3 model/parameters.py --corner tt``). With the whole flash on the references in ``mdac``, the same run gave 0.287 mV.

One gain a channel
   With one gain a channel, taken at D = 0 from inputs of ±0.1 V at its input, the extracted OTA's sign-off run on commit 310b82a gave 0.614 mV at tt, 0.230 mV at ss_cold and 0.421 mV at ff_hot, growing towards both ends of the range (−0.614 mV at −1.25 V, +0.394 mV at +1.25 V). The auxiliary channel's gain changes over its inputs, which reach ±0.42 V there. ``mdac`` now takes each channel's gain and level at each D from two inputs that span that segment, and ``signoff sim signoff/hoksam.toml model --corner tt`` gave 0.280 mV, with the worst point still at −1.25 V.

Noise deck at ff_hot
   The ``noise`` deck had only run at tt, where its rows lie. At ff_hot its operating-point check failed by 38 mV: the summing nodes' junctions leak about 40 pA at 85 C through their 1 GΩ holds. They are held through 100 MΩ now, whose corner with the nodes' 0.5 pF is near 3 kHz, below the band of interest. ``signoff sim signoff/hoksam.toml noise --corner tt,ss_cold,ff_hot`` then held the operating point within 0.04 mV, 0.14 mV and 6.2 mV, and gave 168.21 µV, 154.42 µV and 193.02 µV for the main channel (168.06 µV at tt before).

Stage with no decoder and no error
   The command's first stage run gave residues within 8 mV of zero at every input, with code 0 everywhere. ngspice resolved ``$ROOT`` in include paths from the environment, but not in the decoder's ``d_cosim`` library name inside an included file, and only warned that it could not load it. The command now reads the project's includes in place, as signoff does, and fails on any line of ngspice that says it failed to load or cannot open a file.

Selects a period early in the hold bench
   The first ``mdac`` deck changed the selects of each period 95 ns into the period before it, so each period was held with the next period's D, and the main channel read a gain of 4.5. The selects now change 5 ns after ``phi1`` falls in their own period, as the flash and the decoder would change them.

Input loading lost between analyses
   The ``scaler`` deck first kept the loading as a vector made in one DC analysis, and the next analysis started a new plot without it, so the deck stopped with "no such variable". The loading is now kept in a variable, as the deck's other readings are.

Inputs file that the bench could not read
   NumPy 2 writes a float's repr as ``np.float64(...)``, so the first inputs file for the multi-carrier run held no number that the conversion bench could read. The command now writes plain floats, and the bench refuses any line without exactly two numbers.

Faults found in review
   The review of the model and the logic showed eight faults in the scripts and benches, among them an SNDR that counted distortion on the loaded bins as signal, a trim search that reused one noise draw at every code, and a reset test that could not see outputs before the first clock edge. Each case, its fix and the test that covers it stand in the design review, cases V1 to V8.

SNDR peak on a 1 dB grid
   The plain stage's peak lies at its clipping edge, where one dB moves its SNDR by up to 18 dB, so two runs of the same model whose parameters differed by tenths of a millivolt gave ``sndr_gain_db`` of 3.2 dB and 4.9 dB. Each peak is now placed in 0.1 dB steps.

One frame repeated
   The first record was one 1024-sample frame repeated eight times (8192 samples, bins 40 + 24k, all multiples of 8). Its crest factor was 3.18, an ideal stage's SNDR gain on it moved from 2.9 dB to 4.1 dB with the frame's seed, and its MTPR bins lay an eighth of the subcarrier spacing apart, about 9 dB above a figure per subcarrier. The record now holds 64 frames of fresh data, and MTPR is taken frame by frame.

Inputs beyond the specified range
   The dual stage's SNDR peak used source voltages up to 1.49 V, where the backend clips, beyond the specified ±1.25 V and beyond every transistor run. The bench now holds the source at ±1.25 V, and SNDR counts the clipping against the unclipped input.

Level in rms against a peak sine
   The sweep scaled the record to 1.25 V rms at 0 dB, while the datasheet called 0 dB the power of a 1.25 V peak sine, 3 dB lower. The command now scales to 0.884 V rms at 0 dBFS, and a test holds a full-scale sine at 0 dBFS.

Flash offsets at the centre of the last window
   The ``flash`` deck stops its search at a 0.75 mV window, so the model took ±0.375 mV at every corner, the centre of that window and not a measured offset. The command's own copy of the deck now halves the window fourteen times, to 12 µV, and fails when the deck no longer holds the lines that it changes. On the schematics at tt it gave +0.510 mV, +0.170 mV, −0.170 mV and −0.510 mV at −3Vref/4, −Vref/4, +Vref/4 and +3Vref/4, and the deck took 24.6 s against 18.7 s for the search of the rows.

Conversions too slow for 64 frames
   The first 64-frame run took 8.9 s in Icarus for one level, reading its inputs included. The model's own xorshift generator, two 64-bit draws for each channel's noise in every conversion, cost about as much as the rest of the model, and each conversion wrote seven columns. The model now draws once a conversion with ``$dist_normal``, for the chosen channel alone, works out its closed-loop share and its auxiliary division once, updates the four flash outputs in one assignment, and the sweep's runs write the rebuilt input alone. A level of the whole record now takes 3 s to 5 s on a busy machine.

Coarse pass that clips later
   The first coarse pass on 16 frames put both peaks 1.5 dB to 1.8 dB above those of the whole record, whose largest sample is 1.5 dB larger, so each search ran past the edge of its bracket and took 13 levels in place of 7. The search now starts lower by the ratio of the two records' largest samples.

Decoder flow
------------

``flow/decoder/`` takes ``rtl/decoder.sv`` through the stock OpenROAD flow on sky130hd to a routed block. ``make flow`` runs it in ``build/flow/decoder``, and the ``flow`` command bench of ``signoff/hoksam.toml`` runs the same script in signoff's own folder. The script prints the worst setup and hold slack over the slow and fast corners after routing, derated, and the routing and antenna violations together.

.. image:: decoder_layout.png
   :width: 50%

``make flow_png`` draws the picture from the routed GDS. The block is 40 µm square, with about 45 cells (367 µm², 42% of the core).

Corners
   The flow times two Liberty corners in one session, the kit's nearest to the stage's range of 1.62 V to 1.98 V and −40 C to 85 C. The slow one is ``ss_n40C_1v60``. At 1.60 V the cold library is slower for this logic than ``ss_100C_1v60`` (−1.45 ns against −1.07 ns of setup slack with the same constraints and flow settings). The fast one is ``ff_n40C_1v95``, the kit's highest voltage, where cold is faster. Both corners carry a 5% derate, early and late, set in the constraints.

Constraints
   ``flow/decoder/constraint.sdc`` follows the stage's clock phases. The table gives each constraint and its reason.

   ==========================  ========================================  ===========================================================
   Constraint                  Value                                     Reason
   ==========================  ========================================  ===========================================================
   ``phi1`` (``inputs[6]``)    200 ns period, high for 90 ns             the registers load at its rising edge
   virtual ``phi2``            rises at 100 ns, falls at 190 ns          the hold phase, whose switches the selects drive
   flash outputs, force_aux    3.329 ns after ``phi1`` falls, 0 ns min   the flash decides 3 ns after the strobe, plus the input bridge's buf_2 (below); its latches change no sooner than that edge
   selects                     due 1.339 ns before ``phi2`` rises        the clock phases leave the gap from the flash decision at 93 ns to the switch drivers' 1 ns before ``phi2``, less the output bridge's buf_2 (below)
   selects, hold               held until ``phi2`` falls                 the reference must stay through the hold phase
   code and flag               due 1 ns before ``phi2`` rises            the backend's alignment registers take them at that edge
   ``rst_n``                   10 ns after ``phi1`` falls, 0 ns min      released in the hold phase, away from the registers' edge
   drive                       sky130_fd_sc_hd__buf_2                    the bridge buffer beside the logic, from a 0.22 ns edge (0.5 ns on ``phi1`` and ``rst_n``)
   load                        12 fF                                     a buf_2 input (1.7 fF) and about 100 µm of wire
   derate                      0.95 early, 1.05 late                     5% on cells and nets at both corners
   ==========================  ========================================  ===========================================================

   The timer adds to an input only the driving cell's delay that grows with its load, so the input bridge's own delay goes into the input delay: 0.313 ns for a buf_2 at the slow corner with no load, 0.329 ns derated. The output bridge's buf_2 drives two gate inputs of the reference multiplexer and their wire (about 20 fF) in 0.323 ns at the slow corner, 0.339 ns derated. The flash latches' edge into the input bridge is 0.29 ns from 10% to 90% (about 0.22 ns in the library's 20% to 80%), from a transient of one ``flash_hold`` latch with its buf_2 load at ss, −40 C and 1.62 V. Both bridge delays are the slow corner's, so the fast corner's setup slack is pessimistic. Hold at either corner is far from binding, because every input changes only after ``phi1`` falls, 90 ns after the registers' edge and 100 ns after ``phi2`` falls.

Flow settings
   The flow keeps the platform's defaults except where ``flow/decoder/config.mk`` says otherwise. The flash count is mapped to gates, not to full adders, and with ABC's area script, whose small gates load the input bridges less. The flow adds no port buffers, because the stage's bridge buffers already drive and receive every port. The detailed router's seed is fixed, and the script caps ``NUM_CORES`` at 2.

Figures
   ``python3 flow/decoder/run.py`` (``make flow``) on this build, with the decoder written as sums of products (below), from the routed layout with parasitics extracted by the flow (OpenRCX), printed ``setup_slack_ns = 3.5864``, ``hold_slack_ns = 88.846`` and ``violations = 0``. The detailed router left no violation and ``check_antennas`` found no net. The run took 79 s on two cores. The sign-off's figures are in the README.

Plan's 1 ns for the decoder and its bridges
   The plan splits the 10 ns gap into 3 ns for the flash, 1 ns for the decoder and its bridges and 1 ns for the switch drivers, and keeps 5 ns in hand. The flow's row is held to the whole gap that the clock phases leave the selects. The plan's 1 ns share is not met, and it stands in ``signoff/pending`` as a plan budget. The two bridge buffers alone take 0.67 ns of it at ``ss_n40C_1v60``, derated, which leaves the logic 0.33 ns, less than two gates at that corner. The attempts below held the selects to the 1 ns share (due 6.339 ns before ``phi2`` rises), all at the slow corner.

   ===  ==============================================================  ==============
   No.  Attempt                                                         Setup slack
   ===  ==============================================================  ==============
   1    the platform's adder mapping and port buffers, 60 µm die        −3.179 ns
   2    count mapped to gates, no port buffers                          −1.463 ns
   3    as 2, with ABC's area script                                    −1.297 ns
   4    as 3, on a 40 µm die                                            −1.256 ns
   5    as 4, with the selects written as sums of products              −0.971 ns
   ===  ==============================================================  ==============

   In attempt 4 the worst path, from ``out_p3`` to ``sel_aux``, ran through nine gates in 1.59 ns from port to port. Attempt 5 writes each select as a threshold of the count (any one, any two, any three or all four flash outputs high) in place of the count's adder, with the same truth table (all 32 input patterns compared in Icarus against the former RTL, and the logic bench's 552008 checks). Its worst path, from ``out_p1`` to ``ref_zero``, runs through six gates in 1.30 ns, so the decoder and its bridges take 1.97 ns. With ABC's speed script in place of the area script it gave −1.505 ns.

   Other trials did not help. Timing-driven placement off (on attempt 2) gave −1.610 ns. The flash outputs and the selects on one edge of the die (on attempt 4) gave −1.269 ns. Synthesis with ``SYNTH_ARGS = -noabc`` (on attempt 4) gave −1.468 ns with the area script and −1.529 ns with the speed script. Before the slow corner moved to the cold library, letting the resizer leave each cell's footprint, a setup margin of 1 ns in repair and the last-gasp repair each left the slack unchanged. The resizer cannot shorten the logic's depth.

Clock tree timed without its wires
   The flow's final timing read the extracted parasitics but matched no name with brackets, and warned (STA-1648 and STA-1650) for the clock tree, named after ``inputs[6]``, and for the registers named after ``code[2:0]``. Those nets were timed with pin loads only. A hook after clock tree synthesis (``flow/decoder/plain_names.tcl``) now renames each bracketed cell and inner net, and the script fails whenever the final log holds one of those warnings.

Selects 3.2 ns late with the platform's adder mapping
   Yosys mapped the flash count to full and half adders, whose sum outputs took 1.24 ns and 0.54 ns at ``ss_100C_1v60`` in the first run. With the count mapped to gates and no port buffers, the worst setup slack went from −3.179 ns to −1.463 ns. The port buffers alone cost about 0.26 ns at that corner, after the repair that follows clock tree synthesis.

Power grid on a 34 µm die
   The platform's met4 straps need more width than a 34 µm die's core gives (PDN-0185). The die is 40 µm.

Benches
-------

Empty code column in the record
   In ngspice's control language ``>`` inside a ``let`` is taken as output redirection. The comparisons use ``gt``.

No reading from ``meas`` on a node pair
   ``meas tran ... find v(voutp,voutn)`` fails with "no such vector" in ngspice 45. The stage decks form each differential signal with ``let`` first and measure that vector.

OTA benches taking minutes a run
   Without a largest step, ngspice limits the transient step to the smaller of TSTEP and a fiftieth of the span, so ``tran 0.05n 4000n`` forced 80000 steps. Each OTA bench now gives an explicit largest step, and its figures moved by less than 0.01 dB, 0.01 degree and 0.01 µs at tt (ota_dc 118 s to 20 s, ota_start 380 s to 64 s a run). ``ota_start`` now caps its step at 5 ns (see Benches).

Shared fixture refused by signoff and by ngspice
   The first shared fixture gave each deck its part through ``.lib`` sections, which signoff refuses in a deck. ngspice's ``.if`` blocks then made the kit's parameters undefined (``rrdl``, ``cp1f`` and more) as soon as the deck held one. The fixture now holds the supply, references, clocks, input legs and static pins at the top level, where the trim procedure alters them by name, and the next-stage network and the register loads as the subcircuits ``next_stage`` and ``register_loads``. Each deck instantiates the stage and then those loads, so that a mismatch sample draws its devices in the same order as before. Before and after the change, ``python3 calibration/trim.py --corner tt --seed 1 --mismatch`` gave the same code 13, ratio error +0.0360% and untrimmed error +0.3385%, and ``settle`` at tt the same 44 µV.

Decks made lean for the sign-off's time
   The stage decks (``stage_sine``, ``stage_dc``, ``settle`` and ``power``, through ``benches/stage_under_test.inc``) and the block decks ``lag``, ``mdac``, ``flash``, ``ota_dc`` and ``noise`` solve their transients with KLU. ``noise`` switches back with ``option sparse`` before its operating point, because ngspice refuses ``.noise`` under KLU ("Noise simulation is not (yet) supported with 'option KLU'"), and its log then shows the default solver before each analysis. ``lag`` caps its step at 0.5 ns (it took the 0.05 ns TSTEP for 1800 steps), ``settle`` at 5 ns and ``ota_start`` at 5 ns. Each deck ran before and after the change with ``signoff sim`` at tt, and at ss_cold and ff_hot where its margin is smallest, and no row's figure moved by more than a tenth of its margin. Run alone at tt, ``stage_sine`` went from 426 s to 330 s, ``stage_dc`` from 431 s to 316 s (the same record at tt and ss_cold, residues within 4 µV at ff_hot), ``settle`` from about 350 s to 196 s (44.9 µV, 5.3 µV and 42.5 µV against 45.3 µV, 9.7 µV and 41.8 µV), ``power`` from 196 s to 122 s (0.880419 mW both), ``noise`` from 135 s to 116 s (168.211 µV against 168.21 µV), ``lag`` from 183 s to 46 s (lags within 0.025 ps), ``mdac`` from 188 s to 132 s (figures equal to six digits) and ``ota_start`` from 163 s to 116 s. A flash sample took 24.4 s against 29.0 s with the same offsets and timings. ``ota_loop`` and ``scaler`` keep the default solver, as KLU made ``ota_loop`` slower and moved its hold operating point by 0.3 mV, and gave ``scaler`` nothing.

   Three settings were tried and dropped. Device bypass (``bypass=1``) saved about 30% on ``stage_sine`` but moved end-of-hold residues by up to 1.16 mV. A 10 ns step in ``settle`` moved its ss_cold figure from 9.7 µV to 4.0 µV, as the residue still settles by about 4 µV a ns near 89 ns there, so the deck keeps 5 ns. Reading ``settle`` from its first two periods, to shorten it to 3.3 µs, gave 50.9 µV at ff_hot against 41.9 µV from the third, as start-up is not over by then. The sign-off run of ``.ci/run`` on commit a09b974 ran ``settle`` with the 10 ns step.

Settling at the conversion rate
   ``benches/settle.sp`` runs the whole stage at the 200 ns period and reads the residue 89.5 ns into a hold, at the end of the 90 ns hold phase. Each step's conversion is compared with a conversion at the same input after at least two quiet ones (the step down to −1.25 V with the warm-up's last period), so the figure holds everything that the previous conversion leaves behind: the OTA's internal state, the common-mode feedback's charge and the next stage's capacitors, which hold the previous residue until the next hold. The four steps cover both channels and both directions, with two of them from beyond full scale (±1.51 V at the source, ±1.5 V at the pins).

   .. list-table::
      :header-rows: 1

      * - Step (V at the source)
        - Channel after the step
        - Residue (V)
      * - −1.25 to +1.25
        - auxiliary, code 4
        - −0.333 to +0.333
      * - −1.51 to +0.35
        - main, code 3
        - −0.5 to +0.2
      * - +0.35 to −0.10
        - main, code 2
        - +0.2 to −0.2
      * - +1.51 to −1.25
        - auxiliary, code 0
        - +0.5 to −0.333

   The deck prints each step and the worst as ``error_uv``, the row's figure. Both readings are taken at the same instant of the period, so the OTA's own linear settling, which is the same in both, cancels. The deck therefore also keeps the former figure as ``stretched_error_uv``: two more conversions (−1.25 V to +1.25 V and back) hold ``phi2`` for 1090 ns, through ideal switches that clamp the clock pins from 50 ns into the hold, and the residue 89 ns into each of those holds is compared with its value at the end. The deck fails when any reading is missing.

   The run starts with 8 periods at −1.25 V. The common-mode feedback's sense capacitors start with the output common mode about 0.5 V high, and the excess halves each period (see the memory below), so 8 periods leave about 3 µV of residue. Reading after 5 would leave about 25 µV.

   With ``signoff sim signoff/hoksam.toml settle --corner CORNER`` on the OTA with mirrored pairs and the refmux's 4/8 µm summing-node switches (extracted OTA, the other blocks from their schematics) it gave:

   .. list-table::
      :header-rows: 1

      * - Corner
        - −1.25 to +1.25
        - −1.51 to +0.35
        - +0.35 to −0.10
        - +1.51 to −1.25
        - ``error_uv``
        - ``stretched_error_uv``
      * - tt
        - 2.4 µV
        - 9.5 µV
        - 2.4 µV
        - 0.4 µV
        - 9.5 µV
        - 40.5 µV
      * - ss_cold
        - 3.3 µV
        - 4.6 µV
        - 2.6 µV
        - 3.0 µV
        - 4.6 µV
        - 17.2 µV
      * - ff_hot
        - 0.6 µV
        - 10.3 µV
        - 1.1 µV
        - 0.7 µV
        - 10.3 µV
        - 37.7 µV

   The first version of the deck, on the OTA's first drawing, compared each step with the very next conversion, which still carries half of the step's memory (see below). It gave 3.4 µV, 16.4 µV and 9.5 µV, and took 336 s of CPU at tt, 420 s at ss_cold and 398 s at ff_hot (``/usr/bin/time`` on ``signoff sim``), against 188 s at tt for the former deck on the same machine. Each 200 ns period costs about 15 s at reltol 1e-4, nearly all of it at the four clock edges. The deck now has 21 periods at the conversion rate and the two stretched holds, three periods more than the first version.

Two conversions at one input 48 µV apart at the default reltol
   The first draft ran at reltol 1e-3 with 11 steps, 3 conversions a run and a 10-period warm-up, 61 periods in 367 s at tt. Its errors went up to 47.8 µV, where the same deck at reltol 1e-4 gave at most 5.6 µV (837 s). The difference between the two conversions moved sign from 180 ns to 185 ns into the hold, which is discretisation on the 5 ns steps, not the circuit. The deck now runs at reltol 1e-4 with four steps of two conversions each. Gear integration at reltol 1e-3 was stopped after 8.5 CPU-minutes on the first draft, already longer than trapezoidal integration's 367 s at the same reltol.

Transient stopped at 1 ps with the input legs as controlled sources
   The first draft drove the two legs from one differential source through E sources. The transient stopped at once ("Timestep too small; time = 1e-12"), with the clamps removed as well. The legs are now two PWL sources, as in ``stage_dc``.

Memory from one conversion to the next
   The experiments ran copies of signoff's settle deck with plain ngspice under ``SPICE_USERINIT_DIR`` on a copy of signoff's start-up file, at tt, with the extracted OTA of ``build/signoff/settle_base_tt`` and with ``spice/ota.spice`` in its place, and saved the OTA's internal nodes at the end of every hold.

   At a fixed input (+0.2 V, 40 periods at reltol 1e-5) the output common mode at the end of the holds went 1.157 V, 1.038 V, 0.978 V, 0.948 V and on to 0.918 V, its excess over the final level halving each period, in the extracted OTA and the schematic alike. That is the common-mode feedback's switched capacitors refreshing its sense capacitors, 150 fF each, so that half of the error is left each period (a time constant of 289 ns). The common-mode feedback node itself moved by only 0.4 mV, as its charge, not its voltage, is what settles. With the extracted OTA the residue followed the excess step for step, −239 µV, −99 µV, −48 µV, −24 µV, −12 µV and −6 µV from one period to the next, about 1.6 µV of residue for each mV of output common mode. With the schematic OTA the same steps were −9.4 µV and −2.5 µV, then under 0.5 µV, about 0.05 µV a mV. No other saved node had a tail of its own. The bias lines, the booster references, ``ncm``, ``vcm`` and the references stood within 0.01 mV from the second period on, and the boosters' outputs (``gate_*``), the fold, sink and tail nodes moved only with the common mode and settled with it. The tail is therefore the common-mode feedback's start seen through a conversion of common mode to differential residue in the drawn OTA, not a slow booster doublet.

   These experiments ran on the OTA's first drawing, whose coupling capacitors are unequal between the two halves in several pairs: ``gate_pp``–``outn`` 13.16 fF against ``gate_pn``–``outp`` 0.36 fF, ``gate_np``–``gate_pn`` 15.74 fF against ``gate_nn``–``gate_pp`` 0.25 fF, ``fold_p``–``gate_nn`` 10.38 fF against 0.25 fF, ``cm_bot_p``–``cm_top_n`` 10.45 fF against 0.34 fF, ``cmfb``–``inn`` 5.48 fF against 0.06 fF to ``inp``, and ``inp``–``nsink`` 5.20 fF against 0.06 fF. In a scratch copy of the extracted netlist with every such pair replaced by its mean (the devices unchanged), the same start (+1.25 V, reltol 1e-4) moved the residue by +13.9 µV, +9.1 µV and +6.8 µV over three periods against −85.1 µV, −38.8 µV and −18.5 µV with the netlist as extracted, about 0.2 to 0.45 µV a mV against 1.4 µV a mV. The asymmetric routing is therefore most of the conversion. The rest comes from the extracted devices themselves, whose fingers and junctions are not mirrored exactly. The OTA is now drawn with every pair mirrored about a quiet track (see OTA layout), and these pairs agree within 0.9 fF as extracted. The start-up experiments were not repeated on the new drawing.

   The same conversion also works the other way. With the extracted OTA the output common mode settles at 912.6 mV after conversions at +1.25 V and at 920.2 mV after conversions at −1.25 V, and after each change of sign it moves to its new level by halves, period by period. Through the 1.6 µV a mV that leaves a memory of the previous residue in the next conversions. Runs of four conversions at each input after every predecessor (−1.51 V to +1.51 V, reltol 1e-4, tt) put the first conversion within 8.5 µV of the fourth in the extracted OTA (worst +1.5 V to −1.25 V) and within 8.0 µV in the schematic one. At reltol 1e-4 two conversions differ by a few µV from the discretisation alone, so the memory is bounded at about 10 µV for a predecessor anywhere in ±1.5 V, against the 250 µV limit, and what the common mode carries falls by half each period.

Deck experiments without signoff's start-up file
   Copies of signoff's decks run with plain ``ngspice -b`` skip the start-up file that signoff writes (``ngbehavior=hsa``, ``ng_nomodcheck`` and more). Without it the lag deck gave −41.75 ps of flash lag against −48.83 ps, KLU seemed to move ``mdac``'s residues by 121 µV, and netlist expansion took 91 s in place of 11 s. Experiments now run with ``SPICE_USERINIT_DIR`` on a copy of that file, under which KLU moved none of those figures. ``make model`` ran its decks the same way outside signoff, so ``model/parameters.py`` now writes the same settings into each deck's folder when signoff has given none.

Noise deck with ideal clocks
   The noise deck drove its switches from ideal sources, unlike every other bench. It now takes its clocks through the fixture's 100 Ω, with hold-phase dc values for ``.op`` and ``.noise``. The transient's summing-node level moved from 0.8959 V to 0.9040 V and the main-channel noise at tt from 169.787 µV to 169.821 µV (auxiliary 509.003 µV to 509.103 µV).

Input readings lost between operating points
   The ``input`` bench first kept each reading as a vector, and the next ``op`` started a new plot without it. The readings are now kept in variables.

Lag and flash benches on ideal or lightly loaded clocks
   ``lag`` drove its samplers and flash from ideal pulses with ``phi1e`` and ``phi1e_b`` coincident, and ``flash`` loaded the clock generator with 150 fF a phase. Both set sizes and model parameters, so both now run on the stage's ``clkgen``, from ``phi1`` and ``phi2`` sources through 100 Ω with 0.5 ns edges as in the stage fixture. In ``lag`` each pair of samplers has a clock generator of its own (four in all, as the bench holds two copies of four samplers), loaded as in the stage by its two samplers, a real refmux whose switches also sit on the samplers' plates, and the OTA's common-mode switch gates with the extracted OTA's phase wiring. The main channel and the auxiliary one at code 16 share the pair that strobes the flash. The deck reads the channels 0.65 ns after the middle of ``phi1e``'s fall, fails when ``phi1d`` has started to fall by then or when the four generators' edges differ by more than 2 ps, and prints ``strobe_lead_ps``. ``flash`` loads its generator with ``benches/clock_loads.inc``: one kit device for each switch geometry on each phase (``m`` of them), channels at vcm, and the refmux's common-mode divider. The loads follow the flash in the netlist, so a mismatch sample draws the flash's devices as before.

   The stage's loads were measured as the charge that each phase draws from the clock generator over one edge in a stage transient at tt (0 V sources between ``clkgen`` and its loads). As an equivalent capacitance that charge is 263 fF on ``phi1e``, 555 fF on ``phi1e_b``, 141 fF on ``phi1d``, 292 fF on ``phi1d_b``, 26 fF on ``phi2i``, 29 fF on ``phi2i_b`` and 71 fF on the strobe. The gate areas give about 0.35, 1.6, 0.2 and 0.9 pF on the first four, but a switch's gate holds its channel charge only over part of the swing.

   The edges match a whole-stage transient at tt within a few ps. The table gives the middle of each edge after ``phi1`` starts to fall and its 10% to 90% time, for the stage (extracted OTA, reltol 1e-6), the ``lag`` bench and the ``flash`` bench. The stage's own decks run at the default reltol, which put these edges up to 13 ps later, so the comparison runs at 1e-6.

   ========  ===============  ===============  ===============
   Edge      Stage            lag              flash
   ========  ===============  ===============  ===============
   phi1e     769.4 ps, 211    770.9 ps, 212    769.5 ps, 211
   phi1e_b   757.9 ps, 125    755.4 ps, 120    755.4 ps, 119
   phi1d     1849.1 ps, 87    1849.3 ps, 87    1848.0 ps, 90
   phi1d_b   1906.6 ps, 268   1905.4 ps, 267   1912.5 ps, 260
   strobe    708.8 ps, 132    709.2 ps, 137    709.1 ps, 134
   ========  ===============  ===============  ===============

   The channels' lags before and after, from ``signoff sim signoff/hoksam.toml lag --corner CORNER -j 2`` on commit 06328aa and on this change (schematic, no OTA in the deck):

   ========  ==========================  ==========================  ==========================  ==================
   Corner    code 0 (ps)                 code 16 (ps)                code 31 (ps)                flash (ps)
   ========  ==========================  ==========================  ==========================  ==================
   tt        −11.4 to −27.5              +6.8 to −8.8                −8.7 to −24.1               −48.8 to −285.9
   ss_cold   −10.8 to −28.0              +32.8 to +18.8              +31.7 to +19.4              +114.7 to −136.0
   ff_hot    −22.9 to −34.1              −7.4 to −18.2               −20.5 to −31.5              −82.5 to −309.0
   ========  ==========================  ==========================  ==========================  ==================

   Two experiments at tt split the change. With the clock generators and switch-gate loads alone, and no refmux, the lags were −17.3, +1.5 and −14.2 ps and the flash −59.5 ps, so the clocks move the channels by about 6 ps and the flash by 11 ps. With the refmux's common-mode divider replaced by a stiff 0.9 V source the figures stayed within 0.5 ps of the refmux's. The rest comes from the refmux's switch junctions on the samplers' plates.

   On ``flash`` the refmux's divider draws 25 µA through the 10 Ω reference legs, as in the stage, which narrows the reference by 0.5 mV and moves the outer thresholds inward by about 0.4 mV. ``signoff sim signoff/hoksam.toml flash --corner tt -j 2 --samples 2`` gave the same two samples' offsets within one 0.75 mV search step before and after, the strobe 56 ps ahead of ``phi1e`` (11 ps behind before) and the slowest clock edge 0.29 ns (``phi1d_b``, 0.20 ns with 150 fF). The table gives the 30-sample rows on the new deck, the mean less and plus 3σ of each threshold's error in mV, from ``signoff sim signoff/hoksam.toml flash --corner CORNER -j 2`` on the schematic, against the least and greatest over the three corners in the sign-off run on commit a09b974. Every row meets ±60 mV. The runs took 1026 s, 822 s and 525 s of CPU at tt, ss_cold and ff_hot.

   ==========  ==================  ==================  ==================  ==================
   Threshold   tt                  ss_cold             ff_hot              a09b974, 3 corners
   ==========  ==================  ==================  ==================  ==================
   −3Vref/4    −21.71 to +23.26    −21.88 to +23.26    −19.87 to +21.67    −22.67 to +23.42
   −Vref/4     −15.27 to +17.27    −15.49 to +17.69    −15.51 to +17.76    −15.72 to +17.57
   +Vref/4     −14.98 to +13.58    −14.14 to +12.96    −15.59 to +14.14    −15.04 to +13.94
   +3Vref/4    −25.75 to +24.25    −27.13 to +25.71    −24.16 to +22.41    −26.83 to +26.28
   ==========  ==================  ==================  ==================  ==================

   ``lag`` took 67.6 s of CPU under ``signoff sim`` at tt before and 95.6 s after. A variant with a real sampler pair and refmux on the flash bench's phases took 91 s for one flash sample at tt against 38 s, so ``flash`` uses the switch-gate loads, which gave the same offsets, decision time and edges within 1 ps for 42 s (one sample without mismatch, run outside signoff with its start-up file).

Failures met while moving the benches
   ``meas tran t when v(node)=$&half`` fails in ngspice 45 ("vexprint1"), because the expansion is taken inside the token. The ``lag`` deck puts the level in a string variable first (``set half = "$&half"``). The flash's hold latches start at mid-rail in the operating point and resolved at about 14 ns, which cost the ``lag`` deck 78 time steps, so it starts them low with ``.ic``. A 0 V source inside a subcircuit has its current as ``v.xdut.name#branch``.

OTA loop in the stage's hold network
   ``ota_loop`` closed the loop with 4/8 µm switches and 0.256 pF, lighter than the stage. It now holds the extracted OTA in the stage's hold-phase network: ``clkgen``, both samplers on the pins, the refmux with the main channel selected at D = 0, the idle auxiliary channel on the OTA's inputs and outputs through its open switches, the fixture's next stage and the top level's wire loads. The samplers and the refmux come from signoff's netlist, so a size change in ``spice/sampler.spice`` or ``spice/refmux.spice`` reaches the bench by itself. As the deck now holds blocks that are not drawn, signoff reports its rows as met on the schematic.

   A draft of this deck landed its hold operating point 498 mV from the transient at ss_cold. That point was no solution at all. With gmin at 1e-18, Newton, gmin stepping and source stepping all failed, and ngspice fell back to a transient operating point, which takes the clocks' pulses at time zero, where ``phi1`` and ``phi2`` are both low. In its result ``phi2i`` sat at 0 V, the refmux's main switches were open, the OTA inputs floated at 0.43 V and the outputs went to 1.35 V and 1.40 V. An operating point alone on the same netlist, with the holds at the transient's values, gave the same figures in seconds, and converged within 0.2 mV of the transient at gmin 1e-15.

   In hold these nodes have no DC path: the main summing nodes, which reach only the OTA's gates through the closed refmux switches, the idle channel's summing nodes and plates, open on every side, the CMFB node, and the next stage's plates in track. The main plates sit on vcm and on the outputs through closed refmux switches. Cf carries no DC, so summing nodes held at fixed levels leave the OTA open-loop at DC, and its gain turns half a microvolt between the two summing nodes into 10 mV at the outputs. That was the draft's 5.3 mV at tt, and it is what Newton could not solve at ss_cold.

   The deck now makes three changes.

   - Each main summing node is held through 100 MΩ to its own output plus the step that the transient reached, so the holds close the differential loop at DC, as the CMFB hold closes the common-mode loop. With these holds the ss_cold point converged even at gmin 1e-18, but only by true gmin stepping, so the deck lowers gmin to 1e-15 instead.
   - The samplers' and the next stage's nodes are held through 100 MΩ, as in ``noise``. At ff_hot the samplers' wide switches leak 38 pA from each main summing node, 26 pA from an idle one and 11 pA to 19 pA from an idle plate, which moved a summing node by 34 mV through 1 GΩ. The hold corners stay below 6 kHz, and β is read at 1 MHz, above them.
   - The deck fails when an operating point is not in its phase (``phi2i`` high and ``phi1e`` low in hold, the reverse in track), so a fallback to a transient operating point cannot pass unseen.

   The transient took about 90% of the draft's time, with its clock edges and the wide switches. It now runs 2300 ns in place of 3300 ns, reading the floating nodes at the end of the tenth hold, as the output common mode halves its error each period and is then within 0.1 mV of its level five periods later (tt). It also runs at reltol 1e-3, while the operating points and AC sweeps keep 1e-4. On the same deck at tt that moved no margin by 0.001 degree and took the transient from about 150 s to 56 s of CPU. KLU made the whole deck slower (203 s against 128 s at tt). The ten AC sweeps and three operating points take about 25 s.

   The table compares the figures of ``signoff sim signoff/hoksam.toml ota_loop --corner CORNER -j 2`` on this change with those of the former deck, as it stood on commit 77a2227 (in brackets). The OTA is its extracted layout in both, on its first drawing, and the refmux has its 12/24 µm summing-node switches. The former deck read β at 1 kHz, the new one at 1 MHz. In the sign-off run of ``.ci/run`` on commit 38bfe4d, with the redrawn OTA and the 4/8 µm summing-node switches, the deck gave ``ota_loop_pm`` 84.44, 89.42 and 82.69 degrees, ``ota_cm_pm`` 73.51, 71.81 and 74.78 degrees, β 0.259, 0.275 and 0.244 and a crossover of 27.2, 23.9 and 34.9 MHz at tt, ss_cold and ff_hot, and ``ota_boost_pm`` 59.67 degrees at ff_hot.

   ===========================  ==================  ==================  ==================
   Figure                       tt                  ss_cold             ff_hot
   ===========================  ==================  ==================  ==================
   ``ota_loop_pm`` (deg)        85.86 (82.26)       93.04 (86.72)       84.22 (80.04)
   ``ota_cm_pm`` (deg)          73.07 (69.25)       71.53 (67.43)       74.12 (70.90)
   ``ota_boost_pm`` (deg)       64.12 (63.16)       64.56 (63.28)       59.17 (59.92)
   β                            0.2330 (0.2931)     0.2523 (0.3109)     0.2179 (0.2752)
   β at the crossover           0.2300              0.2481              0.2148
   Crossover, β·GBW (MHz)       24.43 (33.66)       21.70 (30.08)       31.07 (43.25)
   Hold point error (mV)        0.019 (1.31)        0.0015 (0.006)      2.60 (8.52)
   CPU time (s)                 80 (61)             90 (58)             74 (60)
   ===========================  ==================  ==================  ==================

   The crossover, which the model takes as β·GBW, is 27% to 28% lower than the former deck gave at every corner. The margins rise, as the crossover moves down and away from the OTA's higher poles. The booster margin at ff_hot falls by 0.75 degrees, to 59.2 degrees against its 45. The printed overshoot of the common-mode step in track (``cm_step_overshoot_pct``, no row) rose at ff_hot from 9.8% to 41.9%, with a track-phase common-mode margin of 74.1 degrees. Its cause has not been traced. CPU times come from ``/usr/bin/time`` on a shared machine, where the draft-length deck took 128 s and 178 s in two runs at tt.

   The model command reads ``dc_loop_gain``, ``pm_deg`` and ``beta_gbw_mhz`` from ``ota_loop``, and the deck still prints all three. ``signoff sim signoff/hoksam.toml model --corner tt -j 3`` on this change took them as 19508, 85.86 degrees and 24.43 MHz (33.66 MHz before) and gave ``residue_error_mv`` = 0.280 (0.280 in the sign-off run on commit a09b974), a peak SNDR of 58.27 dB at −9.8 dBFS against 54.46 dB without the auxiliary channel, an SNDR gain of 3.82 dB (3.84 dB, still below its 4 dB stretch row) and an MTPR of 64.8 dB (64.7 dB). At these crossovers the two-pole settling left after the 89.5 ns hold is about 1e-6, so the lower β·GBW hardly reaches the model's figures. ``dc_loop_gain`` is the OTA's forward gain with the stage's loads, not the loop gain A·β. The model divides the mdac gains by the gain delivered with that figure and multiplies them by it again, so the name does not change its result. The command's ``ota_loop`` deck took 64 s of wall time with three decks at a time.

   The draft's first run also lost its error figures without stopping. Vectors measured in the transient are not visible after the next ``op`` or ``ac``, so ``hold_op_error_mv`` stayed empty and the ``if`` that should fail passed. String variables and error figures started at 1e6 mended it.

Track operating point without a solution at ss_cold
   With the bootstrapped input gates the samplers' gate nodes have no DC path while they track, and at ss_cold the deck's track operating point failed in Newton, gmin stepping and source stepping. Its result put ``phi1e`` low, so the deck stopped, and the model command, which runs the same deck, gave no value there. The deck now holds each of the four gate nodes through 100 MΩ at the level that the transient reached at the end of a track phase (2.39 V, 2.54 V and 2.67 V at ss_cold, tt and ff_hot), and in the transient at 0.9 V + 0.9 vdd, near where the bootstraps put them. ``signoff sim signoff/hoksam.toml ota_loop --corner ss_cold,tt,ff_hot`` then gave ``ota_loop_pm`` 81.3 to 88.4 degrees, ``ota_cm_pm`` 73.6 to 76.3 degrees and ``ota_boost_pm`` 55.9 to 63.5 degrees, as on the commit before the bootstraps, with the track point within 0.84 mV of the transient.

Decoder bench
-------------

The decoder's bench, ``tb/decoder_tb.sv``, runs in Icarus Verilog around the stage's real-number model, so the decoder sees the flash decisions that the model makes at the falling edge of ``phi1``. It drives six slow ramps, from −1.375 V to +1.375 V and back in 1100 conversions each (2.5 mV a conversion), with ``force_aux`` low, with ``force_aux`` high and with the auxiliary channel disabled (a plain 1.5-bit stage). Then come 4000 conversions of random inputs over ±1.4 V with a fixed seed, with ``force_aux`` high in about a third of them and a reset pulse in about one in 25, and 18 placed resets in both modes: inside ``phi1``, in the gaps, inside ``phi2``, and across one or three rising edges of ``phi1``.

Five times a period (after ``phi1`` rises, in mid-``phi1``, after the sample, in mid-``phi2`` and before ``phi1`` rises again) and 1 ns after each reset edge, the bench checks every output against the Transfer table written out in the bench, never against the RTL.

- The code and ``aux_flag`` must give the decision registered at the last rising edge of ``phi1``, one conversion after its sample, and 0 from the moment reset falls.
- ``sel_main`` and ``sel_aux``, and ``ref_pos``, ``ref_zero`` and ``ref_neg``, must follow the flash outputs that the decoder sees, with exactly one high in each group.
- Where the input lies more than 75 mV from each of the mode's thresholds, beyond the 60 mV that the specification allows a threshold's error, every output must also follow the table's row for the input itself.
- Each ramp must give every code of its mode (0 to 4, then 0, 2 and 4, then 1 to 3).

It then walks all 16 flash patterns, bubbles included, in both modes on a bare decoder. For each it checks the selects and that the code still holds the last one before ``phi1`` rises, and the code and flag after. The rule is that the code counts the flash outputs, and with ``force_aux`` it is twice the count of the outer comparators. The walk also checks that reset clears the code and flag with no clock.

The reset test, ``tb/decoder_reset_tb.sv``, starts ``rst_n`` unknown, as at power-up, drives it low 1 ps later and holds it low for 8 periods while ``phi1`` runs and the flash inputs step through their 16 patterns, releases it in mid-``phi2``, and runs 40 more periods. It samples all 9 outputs every 10 ns before the first edge of ``phi1``, then 1 ps after each edge of ``phi1`` and in the middle of each of its phases, and counts each output that reads X or Z. A decoder with a synchronous reset or none shows unknown codes until its first clock edge, which the early samples catch (80 unknown outputs for a synchronous reset, run by hand in a scratch copy). A decoder whose reset did nothing at all would load a known code from the known flash inputs at the first edge, and the bench's checks of the reset values are what catch that.

``make logic`` runs both through ``benches/logic.sh``, as the ``logic`` bench of the sign-off does. On this build, with the model's nominal corner, it made 552008 checks and printed ``failures = 0``, and the reset test took 212 samples and printed ``unknown_outputs = 0``, both in about 3 s. ``signoff sim signoff/hoksam.toml logic --corner tt`` met both rows in 2.7 s. These are RTL runs, with no schematic or layout in them.

The planted fault ``tests/faults/decoder_ignores_force_aux.patch`` drops the decoder's ``force_aux`` branch, so the decoder counts all four flash outputs in either mode. In a scratch copy of the project with the patch applied, ``bash benches/logic.sh`` printed ``failures = 29282`` (``unknown_outputs = 0``), and ``signoff sim signoff/hoksam.toml logic --corner tt`` there gave the ``logic_failures`` row as missed.

Walk's first reset not taken
   The bare decoder's ``rst_n`` started low, so it never fell, and the code and flag stayed unknown until ``phi1`` first rose (2 failures). The walk now raises reset and drops it again before the first pattern, and checks that the code and flag clear with no clock.

Reset placements refused by Icarus 12
   The Icarus Verilog 12 in ``/usr/bin`` refused the placements' table of offsets ("Assignment to an entire array ... is not yet supported"), while version 13 on the path took it. Each placement is now a call of one task, which both versions compile.

Channel step
------------

The plan gives each of the four boundaries a budget of ±0.25 mV of rebuilt input after the trim's per-code correction, drift from the trim conditions included. The project's ``channel_step`` row holds the trim's ``step_error_mv`` to it for every sample at every corner. Three attempts are recorded here, each with 8 mismatch samples. At tt the corner's conditions are the trim conditions, so the corrected steps there are zero by construction.

Attempt 1, the per-code correction on the landed circuit
   The trim's own sessions (``calibration/trim.py --mismatch``, seeds 1 to 8, schematic OTA with its estimated wire loads) gave corrected steps from −2.27 mV to +0.51 mV at ss_cold and from −0.42 mV to +0.29 mV at ff_hot. At ss_cold the two inner steps moved alike, by −0.31 mV to −0.45 mV in every sample. That is the reference term of the main channel growing with the gain above its capacitor ratio (see Channels), as the inner steps depend on nothing else.

Attempt 2, the drawn OTA and a fresh decoder state in each transient
   ``signoff sim signoff/hoksam.toml trim --corner ff_hot`` on the extracted OTA gave −0.78 mV to −0.08 mV, with 4 samples outside. The inner steps stayed within −0.17 mV to +0.01 mV, and the outer ones carried the rest.

Attempt 3, the summing switches' complement sized to open with phi1e
   With the sampler change of Channels (the same command at ss_cold, extracted OTA) the ratio's drift fell to ±0.046% and the inner steps to +0.02 mV to +0.19 mV, but the outer steps stayed between −1.13 mV and +1.36 mV, all 8 samples outside. In each sample the steps at −3Vref/4 and +3Vref/4 have opposite signs and nearly equal size, so what drifts is an offset between the two channels. The row stays in ``signoff/pending`` with its best figure.

   An earlier version of this note compared the OTA's offset drift in ``ota_dc``'s sample N with the trim's sample N. A mismatch sample draws its values device by device in netlist order, so the two benches draw different values for the same OTA, and that comparison attributed nothing.

What the step is made of
   Four drifts from the trim conditions add at each outer boundary: a residue offset common to both channels (the OTA's offset over β and common charge) with weight 1, each channel's own residue offset with weights 3/2 (auxiliary) and 1/2 (main), the ratio's drift times 375 mV, and the part by which the reference term moves apart from the signal gain, the same in both channels. A signal gain that both channels share rebuilds alike on both sides of a threshold and makes no step.

   Trim sessions on the schematic at ss_cold (``calibration/trim.py --corner ss_cold --temp T --vdd V --seed N --mismatch``) and ``signoff sim signoff/hoksam.toml trim --corner ss_cold --schematic`` gave 6 of 8 samples outside and a worst of +1.399 mV, like the extracted OTA, so the steps are not a layout effect. In all 8 samples at ss_cold the odd part of the outer steps, (p3 − m3)/2, equals 3/2 of the auxiliary channel's drift of its zero-input residue less 1/2 of the main channel's, within 0.08 mV. Those drifts are random. Over the 8 samples the main channel's moves from −0.75 mV to +1.16 mV and the auxiliary one's from −1.01 mV to +1.22 mV, a common σ of about 0.7 mV and a σ between the channels of 0.45 mV. Holding the common part within 0.1 mV in every sample would need σ under about 0.04 mV, 17 times less, and a random drift falls only as the square root of area. Auto-zeroing the OTA in ``phi1`` would sample its noise a second time (about 110 µV) and take noise_main to its 200 µV limit.

   The part between the channels comes from the refmux switches between the summing nodes and the OTA inputs (12/24 µm transmission gates), which keep their channel charge on the floating summing node through the hold phase. With those switches ideal (the devices kept on their clocks with their channels on vcm, so that loads and mismatch draws stay), both channels' offsets move alike, from −0.65 mV and −1.15 mV to −0.60 mV and −0.60 mV (main and auxiliary) in sample 2, and from −0.42 mV and −0.92 mV to −0.59 mV and −0.52 mV in sample 7. The samplers' own summing-node switches and bridge are not a source: with them ideal the steps grow.

   The offsets are therefore read again where the stage works (see Field recalibration), and the 27 C step stays printed as unmet.

The field recalibration
   In the sign-off run of ``.ci/run`` on commit a09b974 (extracted OTA, 8 samples a corner) the steps after the 27 C trim alone reach +0.52 mV to +1.41 mV at ss_cold (all 8 samples outside ±0.25 mV) and −1.03 mV to −0.09 mV at ff_hot (4 outside). After the recalibration they lie within +0.07 mV to +0.31 mV at ss_cold (4 outside) and −0.26 mV to −0.04 mV at ff_hot (1 outside), and at tt they are zero by construction. At ss_cold both outer steps are positive in every sample and the inner steps are about +0.1 mV, the reference term of Q13 with one sign, and the ratio's drift (−0.040% to +0.017% at ss_cold) adds its part. The row ``channel_step_recalibrated`` stands in ``signoff/pending`` with +0.309 mV at ss_cold sample 5 until the reference term's circuit work removes that part.

The term left after the recalibration
   The steps that the recalibration leaves are even: both outer steps carry one sign, and the inner steps carry the same sign at about half the size. In the trim's frame that is a drift of the reference that both channels subtract against their signal gain, or a gain of the whole residue. The term has one sign in every sample, so it was split by experiment on a die without mismatch. Each run below is ``calibration/trim.py --corner ss_cold --temp T --vdd V`` (schematic OTA, no ``--mismatch``) on a copy of the tree with one change. It trims at 27 C and 1.8 V on the ss process and measures with temperature and supply apart. The figures are the four recalibrated steps m3, m1, p1 and p3, in mV.

   ===============================================  ==========================  ==========================  ==========================
   Change from commit 06328aa                       −40 C, 1.8 V                27 C, 1.62 V                −40 C, 1.62 V (ss_cold)
   ===============================================  ==========================  ==========================  ==========================
   none                                             −0.53, −0.04, −0.04, −0.56  +0.33, +0.17, +0.15, +0.40  +0.10, +0.04, +0.03, +0.16
   references without their 10 Ω source resistance                                                          +0.08, +0.04, +0.04, +0.11
   hold phase stretched to 290 ns                   −0.53, −0.07, −0.05, −0.54  +0.31, +0.16, +0.16, +0.30
   common-mode divider replaced by a stiff 0.9 V    −0.44, −0.02, −0.02, −0.45
   phi1d's delay capacitor twice as large           −0.53, −0.05, −0.04, −0.55
   refmux reference switches ideal                  −0.63, −0.11, −0.12, −0.67                              +0.28, +0.11, +0.29, +0.10
   sampler input switches ideal                     −0.01, +0.01, +0.02, −0.04  +0.09, +0.03, +0.03, +0.07  +0.08, +0.03, +0.02, +0.07
   sampler summing-node switches and bridge ideal   −0.03, +0.04, +0.03, −0.04                              +0.01, −0.01, −0.01, −0.02
   ===============================================  ==========================  ==========================  ==========================

   Ideal switches are ngspice's voltage-controlled switches of 50 Ω, in the copies only. The settling of the hold, the phase spacing, the reference path through the refmux and the common-mode divider are not the cause. The references' own share is small. The stage draws about 60 µA from them (35 µA in the flash ladder and 25 µA in the common-mode divider), which through the source's 10 Ω takes 0.25% from the reference at the trim conditions. That is 1.26 mV of step at each outer boundary before the correction, and 0.22 mV without the 10 Ω. The poly's body coefficient of +0.51e-3/K moves it by about 0.03 mV at ss_cold.

   The term comes from the samplers' summing-node transmission gates. When ``phi1e`` opens them, part of their channel charge lands on the floating summing node, and the share that lands there depends on the input switches' resistance, which moves with the input on each side. The charge therefore scales the signal and not the reference. The NMOS and PMOS halves inject charge of opposite sign and open at nearly the same instant, so the term is the small difference of two large parts. Which part wins moves with temperature, supply and the speed of the edges. Temperature alone and supply alone give −0.55 mV and +0.37 mV at the outer boundaries, and at ss_cold the two nearly cancel.

Attempts on the recalibrated step
   Each sizing below was first tried on the die without mismatch, as in the table above, with ``--corner ff_hot --temp 85 --vdd 1.98`` for ff_hot (outer steps m3 and p3, in mV). A change that moved the term the wrong way there was not carried on to the 8 mismatch samples.

   ==================================================  ============  ============  ============  ============
   Change                                              −40 C, 1.8 V  27 C, 1.62 V  ss_cold       ff_hot
   ==================================================  ============  ============  ============  ============
   summing-node switches and bridge at half width      −0.43, −0.46  +0.21, +0.26
   their PMOS halves at half width                     −0.76, −0.69
   NMOS-only summing-node switches at twice the width  −1.49, −1.49
   input switches at twice the width                   −0.35, −0.36  +0.25, +0.26
   input switches at three times the width             −0.25, −0.24  +0.24, +0.22
   input switches' PMOS at three times the width       −0.12, −0.14  +0.14, +0.14  +0.32, +0.32  −0.12, −0.12
   input switches' PMOS at four times the width        −0.08, +0.04  +0.07, +0.05
   refmux summing-node switches of 4/8 µm (kept)                                   +0.15, +0.17  −0.04, −0.04
   with those, phi1e drivers a third as wide                                       +1.49, +1.48  +0.08, +0.09
   with those, phi1e drivers twice as wide                                         −1.00, −1.33  −0.10, −0.10
   with those, phi1e drivers three times as wide                                   −1.41, −1.40  −0.42, −0.40
   with those, summing-node PMOS halves twice as wide                              +1.42, +1.44  +0.12, +0.12
   with those, input switches ideal (not a circuit)                                +0.07, +0.08  −0.05, −0.02
   ==================================================  ============  ============  ============  ============

   Wider input switches take the temperature part and the supply part down together, but at ss_cold the two no longer cancel and the step grows. The edge speed and the balance of the two halves move the term by more than a millivolt either way. The landed sizes therefore sit close to a balance at ss_cold, and no sizing holds that balance over the crossings. With ideal input switches the term falls to about the references' share at every condition tried, so the route is an input switch whose resistance does not move with the input: a bootstrapped switch that holds each gate a fixed voltage above its input. The bootstrapped input gates of Channels are that switch (next note).

The redrawn OTA and the smaller summing-node switches, on 8 samples
   ``signoff sim signoff/hoksam.toml trim --corner ss_cold,ff_hot,tt`` on the OTA with mirrored pairs and the refmux's 4/8 µm summing-node switches (extracted OTA, the rest on its schematic, commit 904b5fc) left recalibrated steps of +0.015 mV to +0.343 mV at ss_cold and −0.183 mV to +0.091 mV at ff_hot, with one sample outside ±0.25 mV of 16 (ss_cold sample 5, +0.343 mV at m3 and +0.299 mV at p3). The even part of the outer steps at ss_cold is +0.04 mV to +0.32 mV, +0.16 mV on average, and the inner steps are +0.02 mV to +0.15 mV. On the die without mismatch the smaller switches moved the ss_cold steps from +0.10 mV and +0.16 mV to +0.15 mV and +0.17 mV. The ratio's drift lies within −0.029% and +0.011% at ss_cold and −0.068% and +0.030% at ff_hot. After the 27 C trim alone the worst step is +1.634 mV (ss_cold sample 8, 14 of 24 outside), and the trimmed ratio is met at every corner (−0.077% to +0.050%).

The bootstrapped input gates, on 8 samples
   In the sign-off run of ``.ci/run`` on commit d019a64 (extracted OTA, bootstrapped input gates, the rest on its schematic) the recalibrated steps lie within −0.273 mV and −0.114 mV at ss_cold and within −0.176 mV and +0.063 mV at ff_hot, with one sample outside ±0.25 mV of 16 (ss_cold sample 8, −0.273 mV at m3 and −0.233 mV at p3). The even part of the outer steps at ss_cold is now −0.00 mV to −0.25 mV, −0.16 mV on average, against +0.04 mV to +0.32 mV with the gates on ``phi1d``, and the inner steps lie within −0.15 mV and +0.01 mV. The term changed its sign but not its size, so the input switches' resistance was not all of it, and what is left has not been traced. The ratio's drift lies within −0.029% and +0.037% at ss_cold and −0.017% and +0.016% at ff_hot. After the 27 C trim alone the worst step is −1.651 mV (ss_cold sample 1, 10 of 24 outside).

   In the sign-off run on commit d457775, whose trim reads its own conditions at reltol 3e-4, the recalibrated steps lie within −0.288 mV and −0.202 mV at ss_cold and within −0.083 mV and +0.068 mV at ff_hot, with three samples outside ±0.25 mV of 16 (ss_cold samples 3, 4 and 8, −0.288 mV, −0.266 mV and −0.274 mV). Sample 4 kept its code 12 and moved from −0.114 mV, so the readings at reltol 1e-3 had moved the constants as well as the codes. The ratio's drift lies within −0.001% and +0.035% at ss_cold and −0.034% and +0.027% at ff_hot. After the 27 C trim alone the worst step is −1.685 mV (ss_cold sample 1, 10 of 24 outside).

Sign-off time
-------------

``.ci/run`` on commit d457775, in a fresh clone with an empty home and nothing else on the 8-core machine, took 64 min 52 s of wall time and passed with SIGNOFF OPEN for the stage (only ``channel_step`` and ``channel_step_recalibrated`` open, both pending) and SIGNOFF PASS for the OTA. It printed 491.35 CPU-minutes of user time and 3.66 of system time, 495.0 CPU-minutes in all, against 454.6 on commit c4e91f1 (59 min 42 s, which failed ``gain_ratio_trimmed_low_supply`` with the trim conditions at reltol 1e-3, see Trim) and 294.6 on commit 38bfe4d. ``make test`` took 64 min 17 s. The table gives each bench's run-minutes in the runs on c4e91f1 and d457775, from the run folders' file times.

==========  ====  ====================  ====================  ===========
Bench       Runs  Run-minutes, c4e91f1  Run-minutes, d457775  Longest run
==========  ====  ====================  ====================  ===========
trim        24    239.0                 262.8                 11.9
flash       90    40.8                  42.0                  0.7
model       3     26.8                  32.3                  11.5
stage_dc    3     24.5                  29.3                  9.9
settle      3     27.4                  24.3                  8.2
ota_dc      15    14.3                  15.7                  1.8
stage_sine  1     8.6                   10.3                  10.3
ota_start   3     8.3                   7.7                   2.7
ota_loop    3     9.0                   7.6                   2.8
flow        1     2.8                   3.7                   3.7
power       1     3.0                   3.3                   3.3
noise       1     2.5                   3.0                   3.0
logic       1     0.1                   0.2                   0.2
==========  ====  ====================  ====================  ===========

The trim's 24 sessions still take the largest share. Against 112.3 run-minutes on commit 38bfe4d they now read the ends of the ranges in the tt sessions, read away from the trim conditions at reltol 1e-4 and at them at 3e-4, and step more densely around the bootstraps' edges. No cut elsewhere pays for this, and ``ci_wall_time`` and ``trim_run_minutes`` in ``signoff/pending`` carry these figures.

``.ci/run`` on commit d019a64, with the bootstrapped input gates, took 55 min 7 s of wall time and 412.4 CPU-minutes (user and system) on the 8-core machine, with two trim sessions outside CI sharing it at low priority, and failed only on the model command at ss_cold (see Benches). Its 24 trim sessions took 217.3 run-minutes, 7.9 to 10.3 minutes each, against 112.3 on commit 38bfe4d: the tt sessions read two more sets of conditions at reltol 1e-4, the readings away from the trim conditions run at 1e-4, and the stage's transients take denser steps around the bootstraps' edges.

``.ci/run`` on commit a09085b, in a fresh clone with an empty home on the 8-core machine and nothing else running, took 40 min 22 s of wall time. ``make sim`` took 4 min 53 s of it and ``make test`` 35 min 25 s, in which the two configurations ran side by side: ``signoff/hoksam.toml`` for 35 min 10 s (29 min 24 s of spec rows and 5 min 46 s of planted faults) and ``signoff/ota.toml`` for 1 min 32 s. The stage's runs took about 300 run-minutes in all (256 for the rows and 42 for the faults), counted from the run folders' file times and, inside the model command, from the times that it prints for each deck. Each simulation runs on one thread, so that is close to the CPU time. The run before the model and the logic, on commit 3706aa8, took 34.7 minutes of wall time with 256 run-minutes for its rows. A second ``.ci/run`` on commit 1f9bea1, which adds only the datasheet, the plots, the corner packages and notes, took 40 min 8 s (``signoff/hoksam.toml`` 35 min 3 s) and gave the same table figure for figure. The CI limit is 120 minutes, and the project aims at 30, which these runs miss by about 10 minutes.

The model command at ss_cold took 488 s of wall time within that run, with three decks at a time. Its seven decks ran for 1140 s in all: the whole stage at 33 inputs 431 s, ``lag`` 287 s, ``mdac`` 219 s, ``noise`` 107 s, ``ota_loop`` 39 s, ``scaler`` 31 s and ``flash`` 26 s. The model's own runs in Icarus (the 33 points, the ramp and the multi-carrier sweep) took about 60 s after the last deck. The commands at tt and ff_hot took 518 s and 477 s. The planted fault on ``model_agreement`` runs the command again at every corner, which with the decoder's fault makes up most of the 5 min 46 s of faults.

The 24 trim sessions still take the largest share, with the longest at ss_cold samples 1 and 2 (431 s and 401 s). The whole-stage decks ``stage_sine`` at tt and ``stage_dc`` at each corner took 456 s to 495 s, as the model's lag, hold and stage decks shared the machine with them.

``.ci/run`` on commit a09b974, in a fresh clone with an empty home and ``../shared`` beside it, took 54 min 27 s of wall time and passed. It now runs ``make sim`` beside ``make test``. ``signoff/hoksam.toml`` took 52 min 31 s (45.3 min of spec rows and 7.1 min of planted faults), and ``signoff/ota.toml`` 4 min 50 s beside it. One further simulation outside CI shared the machine for most of the run. The table gives each bench's run-minutes, each run's wall time added up from the run folders' file times, and its place in the run.

==============  ======  ===========  =============  ==================
Bench           Runs    Run-minutes  Longest run    Minutes in the run
==============  ======  ===========  =============  ==================
trim            24      178.5        9.2            2.1 to 29.3
flash           90      45.6         0.7            25.6 to 33.4
model           3       29.8         10.6           33.3 to 45.3
stage_dc        3       28.3         9.5            33.1 to 42.7
settle          3       16.0         5.5            2.0 to 7.6
ota_start       3       12.6         4.5            0.0 to 5.9
stage_sine      1       9.9          9.9            33.1 to 43.0
ota_loop        3       6.3          2.1            0.0 to 2.1
ota_dc          3       6.0          2.1            0.0 to 2.1
flow            1       4.1          4.1            37.2 to 41.3
power           1       4.0          4.0            33.0 to 37.1
noise           1       3.8          3.8            32.9 to 36.6
logic           1       0.1          0.1            37.1 to 37.2
==============  ======  ===========  =============  ==================

The spec rows came to 345 run-minutes, against 256 in the run of a09085b, and the faults took 7.1 minutes of wall time, most of it the model command again at three corners. The model command runs its decks three at a time, so its three corners and the run's other jobs held more simulations than the machine has cores, and its decks ran up to seven times slower than alone (``scaler`` 94 s against 13 s at ss_cold). The trim holds the run for its first 29 minutes: each of its 24 sessions takes about 5 CPU-minutes at ss_cold and ff_hot, so three rounds of 8 sessions need about 15 minutes on 8 cores even when nothing else runs. The 30 minutes that CI aims at is therefore missed by the trim alone, and every run-minute budget of the plan but the faults' stands in ``signoff/pending`` with its figure (``trim_run_minutes``, ``model_run_minutes``, ``stage_transient_minutes`` and ``ci_wall_time``).

CPU time of this build
   ``.ci/run`` now prints the CPU time of everything that it ran (user and system, from the shell's ``times``) and the core count. On commit 38bfe4d, in a fresh clone with an empty home, ``../shared`` beside it and nothing else on the 8-core machine, it took 39 min 53 s of wall time and printed 291.95 CPU-minutes of user time and 2.64 of system time, 294.6 CPU-minutes in all (``/usr/bin/time`` around it gave the same). ``signoff/hoksam.toml`` took 38 min 55 s (1958 s of spec rows and 376 s of planted faults) and ``signoff/ota.toml`` 2 min 30 s beside it. The commit before this build, 06328aa, run the same way on the same machine right after it, took 43 min 6 s of wall time and 305.6 CPU-minutes (302.7 of user time and 2.9 of system time, from ``/usr/bin/time``, as that commit's ``.ci/run`` prints no CPU time), while two trim sessions outside CI ran one after the other beside it for about 12 minutes. This build therefore costs 3.6% less CPU than the commit before it on the same machine. An earlier run on commit 41f6b4e, with three settle runs outside CI sharing the machine for part of it, took 44 min 13 s and 302.4 CPU-minutes.

   The table gives each bench's run-minutes in both runs, from the run folders' file times. A run-minute is the wall time of one run, close to its CPU time as each simulation runs on one thread, but it grows when the machine holds more simulations than cores. The longest run and the minutes in the run are those of 38bfe4d.

   ==========  ====  ====================  ====================  ===========  ==================
   Bench       Runs  Run-minutes, 06328aa  Run-minutes, 38bfe4d  Longest run  Minutes in the run
   ==========  ====  ====================  ====================  ===========  ==================
   trim        24    139.3                 112.3                 6.1          2.0 to 19.8
   flash       90    44.3                  38.1                  0.7          16.8 to 23.5
   model       3     24.6                  24.3                  8.6          23.4 to 32.6
   stage_dc    3     23.5                  23.1                  7.9          23.3 to 31.2
   settle      3     12.6                  20.2                  7.0          1.0 to 8.2
   stage_sine  1     8.2                   8.1                   8.1          23.3 to 31.4
   ota_start   3     8.1                   6.9                   2.4          0.0 to 3.2
   ota_loop    3     3.9                   6.1                   2.3          0.0 to 2.3
   flow        1     3.2                   3.2                   3.2          26.2 to 29.4
   ota_dc      3     4.3                   3.1                   1.1          0.0 to 1.1
   power       1     3.3                   2.8                   2.8          23.3 to 26.1
   noise       1     2.5                   2.1                   2.1          23.2 to 25.2
   logic       1     0.1                   0.1                   0.1          26.1 to 26.2
   all               277.9                 250.4
   ==========  ====  ====================  ====================  ===========  ==================

   The build adds CPU time in three benches, and the trim's sessions took less in this run. ``settle`` now runs 21 periods at the conversion rate at reltol 1e-4 besides the two stretched holds, about twice the former deck's CPU. ``ota_loop`` carries the clock generator, both samplers and the refmux, and ``lag`` and ``flash`` carry the stage's clock generator and phase loads (``lag`` runs inside the model command and again in its planted fault). The cut of CI's CPU time to three quarters that the plan's Verification section asks for is not part of this build, so ``ci_wall_time`` in ``signoff/pending`` keeps this run's figures.

Model command over its 40 run-minutes
   The plan gives the model command and its planted fault 40 run-minutes. Its decks ran for 1140 s a corner in the run of a09085b. With KLU and capped steps in its block decks and stage deck (see Benches) they come to about 690 s alone at tt, and the model's own Icarus runs on the 64-frame record take about 80 s with one noise draw a conversion and only the rebuilt input written. In the run of a09b974 the command took 29.8 run-minutes at its three corners and about as much again for the fault, as the machine was oversubscribed.

Trim sessions over their 50 run-minutes
   The plan gives the 24 trim sessions 50 run-minutes on this machine, against about 178 in the sign-off run of a09085b. Three attempts are recorded, each with ``signoff sim signoff/hoksam.toml trim --corner CORNER`` running the corner's 8 sessions side by side on the extracted OTA, with other simulations on the machine.

   Attempt 1, KLU. The trim's session deck solves its transients with KLU (``.options klu`` in ``calibration/trim_start.sp``). On one ss_cold session deck at 27 C and 1.8 V, seven readings took 92 s against 173 s with the default solver, and the readings agreed within 8 µV on the first one after the warm-up and within 1 µV on the others. The first reading differs most because the warm-up's tail is still decaying there (see below).

   Attempt 2, fewer readings. Search trials far from the answer read +3Vref/8 alone against the nearest full line, which saves three readings a session, and the recalibration adds two zero-input readings at each set of conditions. ss_cold then took 6 min 23 s of wall time and 37.6 CPU-minutes for its 8 sessions, against 11 min 25 s and 74.1 CPU-minutes before attempt 1, with the same trimmed codes in every sample and ratio errors within 0.006%. ff_hot took 41.0 CPU-minutes and tt 27.8, about 106 CPU-minutes for the 24 sessions.

   Attempt 3, a shorter start or a coarser step. With the decoder walk alone as the warm-up (3 periods in place of 5), a main reading at +Vref/16 still fell by 84 µV over the next six periods at ss_cold's conditions and by 98 µV at ff_hot's (sample 4, KLU), while the CMFB node moved by only 1.1 mV and 1.0 mV, so the warm-up stays at 5 periods. A 10 ns largest step in place of 2 ns took 5% to 10% less time and moved auxiliary readings by up to 12 µV, and reltol 2e-3 moved them by 300 µV. Neither was kept.

   A trim session now reads about 25 conversions at ss_cold and ff_hot and 16 at tt, and each new transient costs 5 periods of start. The best figure stands in ``signoff/pending`` as ``trim_run_minutes``.
