* Stage bench fixture

* Restore the default truncation tolerance, which ngspice cuts to 1 for XSPICE devices.
* The decoder's events keep their own breakpoints, and the analog time step is then about half as dense.
.option xtrtol=7

* Supply and references through 10 ohm
vsupply vdd 0 {vdd}
vrefp_source vrefp_source 0 1.15
vrefn_source vrefn_source 0 0.65
rrefp vrefp_source vrefp 10
rrefn vrefn_source vrefn 10

* Clocks through 100 ohm
* Give them hold-phase dc values for .op and .noise. A transient starts from the pulses.
.param period=200n hold=89.5n
vphi1_source phi1_source 0 dc 0 pulse(0 {vdd} 0 0.5n 0.5n 89.5n {period})
vphi2_source phi2_source 0 dc {vdd} pulse(0 {vdd} 100n 0.5n 0.5n {hold} {period})
vphi2b_source phi2b_source 0 dc 0 pulse({vdd} 0 100n 0.5n 0.5n {hold} {period})
rphi1 phi1_source phi1 100
rphi2 phi2_source phi2 100
rphi2b phi2b_source phi2b 100

* Input legs of 50 ohm
* The deck defines vinp_source and vinn_source.
rinp vinp_source vinp 50
rinn vinn_source vinn 50

* Static pins
* Hold the decoder in reset for the first period, then release it.
vrst rst_n 0 pwl(0 0 150n 0 151n {vdd})
vtrim4 trim4 0 {trim4*vdd}
vtrim3 trim3 0 {trim3*vdd}
vtrim2 trim2 0 {trim2*vdd}
vtrim1 trim1 0 {trim1*vdd}
vtrim0 trim0 0 {trim0*vdd}
vforce force_aux 0 {force*vdd}
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0 force=0

* Next-stage sampling network
* Close a transmission gate in phi2 onto 1 pF per side, as the next stage samples the residue.
.subckt next_stage voutp voutn phi2 phi2b vdd vss
xnext_np voutp phi2 next_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnext_pp voutp phi2b next_p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnext_nn voutn phi2 next_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnext_pn voutn phi2b next_n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Bottom plates face the switch, as in a bottom-plate sampler
xnext_cp next_cm next_p sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xnext_cn next_cm next_n sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
vnext_cm next_cm vss 0.9
* Bottom-plate parasitic of the next-stage capacitors
c_bottom_next_p next_p vss 50f
c_bottom_next_n next_n vss 50f
.ends next_stage

* Register loads
.subckt register_loads code2 code1 code0 aux_flag vss
c_load_code2 code2 vss 5f
c_load_code1 code1 vss 5f
c_load_code0 code0 vss 5f
c_load_aux_flag aux_flag vss 5f
.ends register_loads
