* Trim bench around the stage
* The trim procedure (benches/trim.py) loads this once with the kit's header
* and the stage, then alters the sources between readings. Every source that
* follows the supply is altered with it.

* Restore the default truncation tolerance, which ngspice cuts to 1 for XSPICE devices.
.option xtrtol=7

* Supply
vsupply vdd 0 {vdd}

* Input through 50 ohm legs, DC at 0.9 V common mode
vinp_source vinp_source 0 dc 0.9
vinn_source vinn_source 0 dc 0.9
rinp vinp_source vinp 50
rinn vinn_source vinn 50

* References through 10 ohm
vrefp_source vrefp_source 0 dc 1.15
vrefn_source vrefn_source 0 dc 0.65
rrefp vrefp_source vrefp 10
rrefn vrefn_source vrefn 10

* Clocks through 100 ohm, period 200 ns
* Track 0 to 90 ns, hold 100 to 190 ns, 0.5 ns edges.
vphi1_source phi1_source 0 pulse(0 {vdd} 0 0.5n 0.5n 89.5n 200n)
vphi2_source phi2_source 0 pulse(0 {vdd} 100n 0.5n 0.5n 89.5n 200n)
vphi2b_source phi2b_source 0 pulse({vdd} 0 100n 0.5n 0.5n 89.5n 200n)
rphi1 phi1_source phi1 100
rphi2 phi2_source phi2 100
rphi2b phi2b_source phi2b 100

* Static pins
* Hold the decoder in reset until the first hold phase, then release it.
vrst rst_n 0 pwl(0 0 150n 0 151n {vdd})
vtrim4 trim4 0 dc 0
vtrim3 trim3 0 dc 0
vtrim2 trim2 0 dc 0
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0
vforce force_aux 0 dc 0

* Stage under trim
xdut vdd 0 vinp vinn vrefp vrefn phi1 phi2 trim4 trim3 trim2 trim1 trim0 force_aux rst_n
+ voutp voutn code2 code1 code0 aux_flag hoksam

* Next-stage sampling network
* Close a transmission gate in phi2 onto 1 pF per side, as the next stage samples the residue.
xnext_np voutp phi2 next_p 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnext_pp voutp phi2b next_p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnext_nn voutn phi2 next_n 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnext_pn voutn phi2b next_n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnext_cp next_cm next_p sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xnext_cn next_cm next_n sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
vnext_cm next_cm 0 dc 0.9
c_bottom_next_p next_p 0 50f
c_bottom_next_n next_n 0 50f

* Register loads
c_load_code2 code2 0 5f
c_load_code1 code1 0 5f
c_load_code0 code0 0 5f
c_load_aux_flag aux_flag 0 5f

* Nodes the readings need
.save v(voutp) v(voutn) v(code2) v(code1) v(code0) v(aux_flag)
