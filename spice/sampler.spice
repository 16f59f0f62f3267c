* Flip-around sampler
* One channel's sampling network: per side Cs = Cf = 0.25 pF, both bottom
* plates tracking the input through a transmission gate on phi1d, the top
* plates (summing nodes) held at vcm through switches on phi1e, which opens
* first and so sets the sampling instant (bottom-plate sampling).
*
* The refmux connects the bottom plates to the references and the OTA in phi2.
*
* Switch sizes
* At ss_cold (1.62 V, -40 C) an nfet_01v8_lvt with its source at 0.9 V and
* its body at vss sits near threshold, and so does the pfet, so mid-rail
* sets the size. Each side's input gates (two in parallel) give 77 to
* 317 ohm over 0.69 to 1.11 V at ss_cold, 35 to 98 ohm at tt and 26 to
* 44 ohm at ff_hot. The flatness that the plan asks at ss_cold (100 ohm)
* would need about 2.5 times this width; half of it gave 150 to 640 ohm.

.subckt sampler vdd vss inp inn phi1d phi1d_b phi1e phi1e_b vcm sump sumn csp csn cfp cfn

* Sampling capacitors, 0.25 pF each, top plate on the summing node
* Size 11.03 um square for 0.25 pF at about 2.05 fF/um2.
xcsp sump csp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfp sump cfp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn sumn csn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfn sumn cfn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Input switches, positive side
* Split per plate so each bottom plate tracks through its own gate.
xmn_csp inp phi1d csp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmp_csp inp phi1d_b csp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=8.7 as=8.7 pd=83.48 ps=83.48
xmn_cfp inp phi1d cfp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmp_cfp inp phi1d_b cfp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=8.7 as=8.7 pd=83.48 ps=83.48

* Input switches, negative side
xmn_csn inn phi1d csn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmp_csn inn phi1d_b csn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=8.7 as=8.7 pd=83.48 ps=83.48
xmn_cfn inn phi1d cfn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmp_cfn inn phi1d_b cfn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=8.7 as=8.7 pd=83.48 ps=83.48

* Summing-node switches to vcm
xmn_sump sump phi1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=8.7 as=8.7 pd=83.48 ps=83.48
xmp_sump sump phi1e_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=14.5 as=14.5 pd=165.8 ps=165.8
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
