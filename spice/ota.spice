* Hoksam OTA

* Transmission gate
.subckt ota_switch a b on on_b vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ low-Vt so mid-rail passes at ss_cold
xp a on_b b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ shortest low-Vt PMOS, twice the n width
.ends

* Booster for an NMOS cascode
* Senses the cascode source (in, near 0.3 V) with a PMOS pair and drives its gate (out).
* Single-ended current-mirror amplifier, out = A*(ref - in).
.subckt ota_booster_n vdd vss in ref out pbias
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ copies the 10 uA reference
xin d_in in tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ low-Vt pair so 0.3 V inputs leave tail headroom
xref d_ref ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ matches xin
xload_in d_in d_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ small diode keeps the mirror pole near 1 GHz
xload_ref d_ref d_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches xload_in
xturn turn d_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ mirrors the sense side upward
xturn_load turn turn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ small diode for the push device
xpush out turn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ pushes out when in falls
xpull out d_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ pulls out when in rises
xcomp out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5   $ sets the booster bandwidth
.ends

* Booster for a PMOS cascode
* Senses the cascode source (in, near vdd - 0.3 V) with an NMOS pair and drives its gate (out).
.subckt ota_booster_p vdd vss in ref out nbias
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ copies the 10 uA reference
xin d_in in tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ wide low-Vt pair keeps its drain in saturation at 1.62 V
xref d_ref ref tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ matches xin
xload_in d_in d_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ long mirror for output resistance, the booster's gain
xload_ref d_ref d_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matches xload_in
xturn turn d_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ mirrors the sense side downward
xturn_load turn turn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ diode for the pull device, long like the mirror
xpull out turn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ pulls out when in rises, long for output resistance
xpush out d_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ pushes out when in falls, long for output resistance
xcomp out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ sets the booster bandwidth
.ends

* OTA
.subckt ota vdd vss inp inn outp outn vcm phi1 phi1_b phi2 phi2_b

* Constant-gm reference
xref_n1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ unit NMOS of the beta multiplier
xref_n2 pbias nbias ref_src vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ four units, K = 4
xref_r ref_src vss vss sky130_fd_pr__res_high_po w=1 l=30   $ sets 10 uA, gm = 1/R
xref_p1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ low-Vt mirror keeps 1.62 V headroom
xref_p2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches xref_p1

* Start-up
xstart_pull start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak pull-up, about 1 uA
xstart_sense start nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ turns the kick off once the reference runs
xstart_kick pbias start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ pulls pbias low from the zero-current state

* Bias distribution
xbias_tail ntail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 10 uA to the tail diode
xtail_diode ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=6.0 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 1/16 of the tail, one finger

* Booster references
* Each reference carries 10 uA through a resistor, so I*R tracks the constant-gm
* current. A low-Vt diode on each gives the gate level for the cascoded mirrors below.
xbias_refn ncas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 10 uA into the NMOS reference
xrefn_diode ncas ncas vref_n vss sky130_fd_pr__nfet_01v8_lvt w=5.0 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 1/8 of an NMOS cascode
xrefn_r vref_n vss vss sky130_fd_pr__res_high_po w=1 l=120   $ about 0.36 V for the sink drains at tt, the rest of the bottom headroom to the NMOS cascodes
xrefp_r vdd vref_p vss sky130_fd_pr__res_high_po w=1 l=85   $ about vdd - 0.26 V for the fold nodes at tt, 0.11 V over the fold sources' saturation voltage
xrefp_diode pcas pcas vref_p vdd sky130_fd_pr__pfet_01v8_lvt w=10.0 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 1/8 of a PMOS cascode
xbias_refp pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 uA through the PMOS reference

* Cascoded mirror diodes
* The series low-Vt devices hold each diode's drain at the level the boosters
* hold on the matching core device, so the copies are exact.
xbias_fold pfold nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 uA from the fold diode
xfold_diode fold_ref pfold vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 1/16 of a fold source, one finger
xfold_series pfold pcas fold_ref vdd sky130_fd_pr__pfet_01v8_lvt w=10.0 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ holds fold_ref at vref_p
xbias_sink nsink pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 10 uA to the sink diode
xsink_series nsink ncas sink_ref vss sky130_fd_pr__nfet_01v8_lvt w=5.0 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ holds sink_ref at vref_n
xsink_diode sink_ref nsink vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=2 ad=0.6525 as=0.6525 pd=5.08 ps=5.08   $ 10 uA copied to the 32 uA fixed sinks, one finger
xbias_cm ncm pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 10 uA to the common-mode level diode
xcm_series ncm ncas cm_ref vss sky130_fd_pr__nfet_01v8_lvt w=5.0 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ holds cm_ref at vref_n
xcm_diode cm_ref ncm vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=2 ad=0.6525 as=0.6525 pd=5.08 ps=5.08   $ 1/4 of a control sink, sets the CMFB level

* Input pair and tail
xtail tail ntail vss vss sky130_fd_pr__nfet_01v8 w=96 l=2 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58   $ 160 uA, sets slew and gm
xin_p fold_n inp tail vss sky130_fd_pr__nfet_01v8_lvt w=144 l=0.3 ad=41.76 as=41.76 pd=288.58 ps=288.58   $ 73 uA in weak inversion, short for a small gate load (beta 0.30)
xin_n fold_p inn tail vss sky130_fd_pr__nfet_01v8_lvt w=144 l=0.3 ad=41.76 as=41.76 pd=288.58 ps=288.58   $ matches xin_p

* Fold sources
xfold_p fold_p pfold vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=2 nf=16 ad=92.8 as=92.8 pd=640.58 ps=640.58   $ 160 uA, wide for a 0.15 V saturation voltage, which leaves the cascodes room at 1.62 V
xfold_n fold_n pfold vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=2 nf=16 ad=92.8 as=92.8 pd=640.58 ps=640.58   $ matches xfold_p

* PMOS cascodes
xcas_pp outp gate_pp fold_p vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58   $ wide for a small saturation voltage at the top of the swing
xcas_pn outn gate_pn fold_n vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58   $ matches xcas_pp
xboost_pp vdd vss fold_p vref_p gate_pp nbias ota_booster_p
xboost_pn vdd vss fold_n vref_p gate_pn nbias ota_booster_p

* NMOS cascodes
xcas_np outp gate_np sink_p vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ low-Vt, 80 uA
xcas_nn outn gate_nn sink_n vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ matches xcas_np
xboost_np vdd vss sink_p vref_n gate_np pbias ota_booster_n
xboost_nn vdd vss sink_n vref_n gate_nn pbias ota_booster_n

* Current sinks
xsink_p sink_p nsink vss vss sky130_fd_pr__nfet_01v8 w=8.2 l=2 nf=2 ad=2.378 as=2.378 pd=16.98 ps=16.98   $ 36 uA fixed, so the controlled half carries its replica's share and the outputs sit near vcm, narrow for low gm
xsink_n sink_n nsink vss vss sky130_fd_pr__nfet_01v8 w=8.2 l=2 nf=2 ad=2.378 as=2.378 pd=16.98 ps=16.98   $ matches xsink_p
xctl_p sink_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=9 l=2 nf=2 ad=2.61 as=2.61 pd=18.58 ps=18.58   $ 40 uA under common-mode control, narrow for low gm
xctl_n sink_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=9 l=2 nf=2 ad=2.61 as=2.61 pd=18.58 ps=18.58   $ matches xctl_p

* Common-mode feedback
* Sense capacitors hold outp/outn to cmfb continuously. In phi1 the switched
* capacitors are charged to vcm - ncm, and in phi2 they join the sense capacitors.
xsense_p cmfb outp sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66   $ 150 fF, bottom plate on the output
xsense_n cmfb outn sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66   $ matches xsense_p
xswitched_p cm_top_p cm_bot_p sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66   $ 150 fF, equal to the sense capacitor for a fast refresh
xswitched_n cm_top_n cm_bot_n sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66   $ matches xswitched_p
xsw_p1 cm_bot_p vcm phi1 phi1_b vdd vss ota_switch
xsw_p2 cm_top_p ncm phi1 phi1_b vdd vss ota_switch
xsw_p3 cm_bot_p outp phi2 phi2_b vdd vss ota_switch
xsw_p4 cm_top_p cmfb phi2 phi2_b vdd vss ota_switch
xsw_n1 cm_bot_n vcm phi1 phi1_b vdd vss ota_switch
xsw_n2 cm_top_n ncm phi1 phi1_b vdd vss ota_switch
xsw_n3 cm_bot_n outn phi2 phi2_b vdd vss ota_switch
xsw_n4 cm_top_n cmfb phi2 phi2_b vdd vss ota_switch

* Output noise capacitors
* About 0.4 pF a side of differential load, which sets the noise bandwidth and
* leaves the common-mode loop alone. The plates are crossed so each output
* carries one bottom plate.
xout_cap_p outp outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7   $ 0.1 pF, beta*GBW has room above 22 MHz
xout_cap_n outn outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7   $ matches xout_cap_p

.ends
