* Stage clock loads

* Switch gates on the clock generator's phases
* Each device stands for the stage's switches of one geometry (m of them), with its channel
* at vcm as in track: both samplers, the refmux's reset switches and channel gates, and the
* OTA's common-mode switches. At tt the clock generator's edges under them match the
* stage's within a few ps (design notes, Benches).
.subckt stage_clock_loads vdd vss vcm phi1e phi1e_b phi1d phi1d_b phi2i phi2i_b

* Summing-node switches and bridges of both samplers
xsum_n vcm phi1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=8.7 as=8.7 pd=83.48 ps=83.48 m=6
xsum_p vcm phi1e_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=14.5 as=14.5 pd=165.8 ps=165.8 m=6

* Input switches of both samplers
* The NMOS halves take their gates from the bootstraps, so phi1d carries only the bootstraps' controls.
xinput_p vcm phi1d_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=8.7 as=8.7 pd=83.48 ps=83.48 m=8

* Bootstraps of both samplers, two a sampler
xboot_start vcm phi1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xboot_off_p vdd phi1d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xboot_enable vdd phi1d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xboot_charge vss phi1d_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xboot_off_n vss phi1d_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4

* Refmux reset switches
xreset_n vcm phi1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=3
xreset_p vcm phi1e_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=3

* Refmux channel gates, the phi2i inputs of their two NAND gates
xgate_p gate_out phi2i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xgate_n gate_out phi2i vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

* OTA common-mode switches, four on each phase pair
xota_track_n vcm phi1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xota_track_p vcm phi1e_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xota_hold_n vcm phi2i vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xota_hold_p vcm phi2i_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4

* OTA wiring on each phase, from its extracted layout
c_wire_phi1e phi1e vss 18f
c_wire_phi1e_b phi1e_b vss 15f
c_wire_phi2i phi2i vss 17f
c_wire_phi2i_b phi2i_b vss 17f

.ends stage_clock_loads
