* Reference and channel multiplexer

* Inverter for switch drive
* Sized to drive up to four switches (about 0.4 pF) with sub-nanosecond edges
.subckt refmux_inverter vdd vss in out
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends refmux_inverter

* Phase and select gate
* out is high and out_b low while both inputs are high. Both outputs are buffered, as each drives switch gates.
.subckt refmux_and vdd vss a b out out_b
xpa nand a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb nand b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Series pair twice as wide to match the single pull-up
xna nand a mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout vdd vss nand out refmux_inverter
xout_b vdd vss out out_b refmux_inverter
.ends refmux_and

* Low-Vt transmission gate, signal switch
* Under 1 kohm from 0.65 V to 1.15 V at ss_cold, where a standard NMOS is off at mid-rail.
* In series with Cf and the OTA input that puts its pole near 600 MHz, far above the loop's crossover.
.subckt refmux_switch a b on on_b vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* P wider for its lower mobility, at the lvt PMOS minimum length
xp a on_b b vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends refmux_switch

* Low-Vt transmission gate, summing node to OTA input
* It carries only the OTA's gate charge, so it is sized for that pole and no larger: about 2.9 kohm
* at ss_cold against the OTA input's 0.27 pF puts the pole near 200 MHz, 8 times the loop's
* crossover. Its channel charge stays on the floating summing node through the hold phase.
.subckt refmux_summing_switch a b on on_b vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp a on_b b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends refmux_summing_switch

* Channel multiplexer
.subckt refmux vdd vss vrefp vrefn vcm phi1e phi1e_b phi2i phi2i_b
+ sel_main sel_aux ref_pos ref_zero ref_neg
+ main_sump main_sumn main_csp main_csn main_cfp main_cfn
+ aux_sump aux_sumn aux_csp aux_csn aux_cfp aux_cfn
+ ota_inp ota_inn ota_outp ota_outn

* Common-mode divider
* Two 10 kohm halves draw 25 uA from the references and give vcm 5 kohm of source resistance.
xrcm_top vrefp vcm vss sky130_fd_pr__res_high_po w=1 l=30
xrcm_bottom vcm vrefn vss sky130_fd_pr__res_high_po w=1 l=30
* Decouple vcm, 5 kohm x 4 pF gives 20 ns against the summing-node kicks
xcdecouple vcm vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* Channel gates
xgate_main vdd vss phi2i sel_main main_on main_on_b refmux_and
xgate_aux vdd vss phi2i sel_aux aux_on aux_on_b refmux_and

* Reference gates
xgate_main_pos vdd vss main_on ref_pos main_pos main_pos_b refmux_and
xgate_main_zero vdd vss main_on ref_zero main_zero main_zero_b refmux_and
xgate_main_neg vdd vss main_on ref_neg main_neg main_neg_b refmux_and
xgate_aux_pos vdd vss aux_on ref_pos aux_pos aux_pos_b refmux_and
xgate_aux_zero vdd vss aux_on ref_zero aux_zero aux_zero_b refmux_and
xgate_aux_neg vdd vss aux_on ref_neg aux_neg aux_neg_b refmux_and

* Main channel to the OTA
* Cross the summing nodes to the OTA inputs, because ota_inp drives ota_outp without inversion.
xmain_sump main_sump ota_inn main_on main_on_b vdd vss refmux_summing_switch
xmain_sumn main_sumn ota_inp main_on main_on_b vdd vss refmux_summing_switch
xmain_cfp main_cfp ota_outp main_on main_on_b vdd vss refmux_switch
xmain_cfn main_cfn ota_outn main_on main_on_b vdd vss refmux_switch

* Main channel references
xmain_csp_pos main_csp vrefp main_pos main_pos_b vdd vss refmux_switch
xmain_csn_pos main_csn vrefn main_pos main_pos_b vdd vss refmux_switch
xmain_csp_zero main_csp vcm main_zero main_zero_b vdd vss refmux_switch
xmain_csn_zero main_csn vcm main_zero main_zero_b vdd vss refmux_switch
xmain_csp_neg main_csp vrefn main_neg main_neg_b vdd vss refmux_switch
xmain_csn_neg main_csn vrefp main_neg main_neg_b vdd vss refmux_switch

* Auxiliary channel to the OTA
xaux_sump aux_sump ota_inn aux_on aux_on_b vdd vss refmux_summing_switch
xaux_sumn aux_sumn ota_inp aux_on aux_on_b vdd vss refmux_summing_switch
xaux_cfp aux_cfp ota_outp aux_on aux_on_b vdd vss refmux_switch
xaux_cfn aux_cfn ota_outn aux_on aux_on_b vdd vss refmux_switch

* Auxiliary channel references
xaux_csp_pos aux_csp vrefp aux_pos aux_pos_b vdd vss refmux_switch
xaux_csn_pos aux_csn vrefn aux_pos aux_pos_b vdd vss refmux_switch
xaux_csp_zero aux_csp vcm aux_zero aux_zero_b vdd vss refmux_switch
xaux_csn_zero aux_csn vcm aux_zero aux_zero_b vdd vss refmux_switch
xaux_csp_neg aux_csp vrefn aux_neg aux_neg_b vdd vss refmux_switch
xaux_csn_neg aux_csn vrefp aux_neg aux_neg_b vdd vss refmux_switch

* OTA reset in track
* Hold the OTA inputs at vcm and short its outputs while the channels sample.
xreset_inp ota_inp vcm phi1e phi1e_b vdd vss refmux_switch
xreset_inn ota_inn vcm phi1e phi1e_b vdd vss refmux_switch
xreset_out ota_outp ota_outn phi1e phi1e_b vdd vss refmux_switch

* Wire loads (estimated)
c_wire_ota_inp ota_inp vss 10f
c_wire_ota_inn ota_inn vss 10f
c_wire_vcm vcm vss 30f
c_wire_main_on main_on vss 5f
c_wire_aux_on aux_on vss 5f
.ends refmux
