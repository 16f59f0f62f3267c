* Flip-around sampler

.subckt sampler vdd vss inp inn phi1d phi1d_b phi1e phi1e_b vcm sump sumn csp csn cfp cfn

* Sampling capacitors
xcsp sump csp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 0.25 pF at about 2.05 fF/um2, top plate on the summing node
xcfp sump cfp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn sumn csn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfn sumn cfn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Input switches, positive side
* Split per plate so each bottom plate tracks through its own gate.
xmn_csp inp phi1d csp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32   $ low-Vt, as a standard NMOS is off at mid-rail at ss_cold
xmp_csp inp phi1d_b csp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=8.7 as=8.7 pd=83.48 ps=83.48   $ twice the NMOS width, each side 77 to 317 ohm over 0.69 to 1.11 V at ss_cold
xmn_cfp inp phi1d cfp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmp_cfp inp phi1d_b cfp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=8.7 as=8.7 pd=83.48 ps=83.48

* Input switches, negative side
xmn_csn inn phi1d csn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmp_csn inn phi1d_b csn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=8.7 as=8.7 pd=83.48 ps=83.48
xmn_cfn inn phi1d cfn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmp_cfn inn phi1d_b cfn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=8.7 as=8.7 pd=83.48 ps=83.48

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
