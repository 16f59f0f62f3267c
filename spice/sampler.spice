* Flip-around sampler

* Bootstrapped gate of the input NMOS
* While phi1d is high the capacitor, charged to vdd, sits between the input and the NMOS gates, so
* those gates stay about 0.85 vdd above the input. The NMOS halves then keep their resistance and
* channel charge when the input or its common mode moves, which at 1.62 V near threshold they did not.
.subckt sampler_bootstrap vdd vss in gate phi1d phi1d_b
* Bootstrap capacitor, top plate on the boosted node
xboot top bottom sky130_fd_pr__cap_mim_m3_1 w=22.06 l=22.06   $ 1 pF, ten times the gate node's load, which takes a share that moves with the input
* Charge it to vdd while phi1d is low
* The PMOS well rides on the top plate, the highest node, and the gate shuts it when boosted. A low
* input leaves the top plate below vdd, so the series PMOS on phi1d keeps vdd off it while it
* tracks, or the plate would gain charge by the input at the start of the track phase.
xcharge_enable charge_supply phi1d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcharge_top top gate charge_supply top sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ twice as wide for the two in series
xcharge_bottom bottom phi1d_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Lift it onto the input while phi1d is high
xlift bottom gate in vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ keeps the bottom plate on a moving input
xconnect top control gate top sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Hold the connecting PMOS's gate at the bottom plate, so its gate sees vdd and no more
xcontrol_start control phi1d bottom vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ starts the lift
xcontrol_hold control gate bottom vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ holds it once the gate is up
xcontrol_off control phi1d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Pull the gate down when phi1d falls
* The cascode keeps the boosted gate's vdd plus input off the pull-down's drain.
xoff_cascode gate vdd off_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff off_mid phi1d_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Wire loads (estimated)
* Bottom-plate parasitic is 5% of 1 pF.
c_bottom bottom vss 50f
c_wire_gate gate vss 5f
c_wire_top top vss 5f
.ends sampler_bootstrap

* Sampler
.subckt sampler vdd vss inp inn phi1d phi1d_b phi1e phi1e_b vcm sump sumn csp csn cfp cfn

* Sampling capacitors
xcsp sump csp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 0.25 pF at about 2.05 fF/um2, top plate on the summing node
xcfp sump cfp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn sumn csn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfn sumn cfn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Input switches, positive side
* Split per plate so each bottom plate tracks through its own gate.
xmn_csp inp gate_p csp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32   $ low-Vt for the least resistance from its bootstrapped gate
xmp_csp inp phi1d_b csp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=8.7 as=8.7 pd=83.48 ps=83.48   $ twice the NMOS width
xmn_cfp inp gate_p cfp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmp_cfp inp phi1d_b cfp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=8.7 as=8.7 pd=83.48 ps=83.48

* Input switches, negative side
xmn_csn inn gate_n csn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmp_csn inn phi1d_b csn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=8.7 as=8.7 pd=83.48 ps=83.48
xmn_cfn inn gate_n cfn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmp_cfn inn phi1d_b cfn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=8.7 as=8.7 pd=83.48 ps=83.48

* Gate drive of the input NMOS, one for each side
xboot_p vdd vss inp gate_p phi1d phi1d_b sampler_bootstrap
xboot_n vdd vss inn gate_n phi1d phi1d_b sampler_bootstrap

* Summing-node switches to vcm
* phi1e opens them first and sets the sampling instant. Their two halves must open together (see the phi1e_b drivers).
xmn_sump sump phi1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=8.7 as=8.7 pd=83.48 ps=83.48   $ 80 ohm at tt, 3.6 kohm at ss_cold
xmp_sump sump phi1e_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=14.5 as=14.5 pd=165.8 ps=165.8   $ 190 ohm at tt, 320 ohm at ss_cold, where it carries the node
xmn_sumn sumn phi1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=8.7 as=8.7 pd=83.48 ps=83.48
xmp_sumn sumn phi1e_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=14.5 as=14.5 pd=165.8 ps=165.8

* Bridge between the summing nodes
* Carry the differential sampling current directly, which lowers the
* differential switch resistance to a third of one vcm switch's.
xmn_bridge sump phi1e sumn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=8.7 as=8.7 pd=83.48 ps=83.48
xmp_bridge sump phi1e_b sumn vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=14.5 as=14.5 pd=165.8 ps=165.8

* Wire loads (estimated)
* Bottom-plate parasitic is 5% of 0.25 pF, which the MIM model lacks.
c_bottom_csp csp vss 12.5f
c_bottom_cfp cfp vss 12.5f
c_bottom_csn csn vss 12.5f
c_bottom_cfn cfn vss 12.5f
c_wire_sump sump vss 5f
c_wire_sumn sumn vss 5f
c_wire_inp inp vss 10f
c_wire_inn inn vss 10f

.ends sampler
