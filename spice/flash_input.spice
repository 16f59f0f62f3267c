* Flash input network

.subckt flash_input vss vinp vinn outp outn

* Positive leg, 11 units in series, 3.47 kohm
* Follow the main scaler's leg, so the flash sees about the channels' time constant. The last
* unit here is 1.8 um, 0.37 um longer than the main leg's, which leaves the flash 70 ps to
* 340 ps ahead of the main channel, inside the plan's 0.5 ns.
* Use the string's unit (w=2.85 l=1.485, 312.5 ohm) so corners track it.
xrp1  vinp  np1   vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrp2  np1   np2   vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrp3  np2   np3   vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrp4  np3   np4   vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrp5  np4   np5   vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrp6  np5   np6   vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrp7  np6   np7   vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrp8  np7   np8   vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrp9  np8   np9   vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrp10 np9   np10  vss sky130_fd_pr__res_high_po w=2.85 l=1.485
* Lengthen the last unit by 0.3 um (+36 ohm), set on the lag bench.
xrp11 np10  outp  vss sky130_fd_pr__res_high_po w=2.85 l=1.8

* Negative leg, the same
xrn1  vinn  nn1   vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrn2  nn1   nn2   vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrn3  nn2   nn3   vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrn4  nn3   nn4   vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrn5  nn4   nn5   vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrn6  nn5   nn6   vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrn7  nn6   nn7   vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrn8  nn7   nn8   vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrn9  nn8   nn9   vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrn10 nn9   nn10  vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrn11 nn10  outn  vss sky130_fd_pr__res_high_po w=2.85 l=1.8

* Hold capacitors, top plate on the signal
* Size 20.3 um square for 0.85 pF at about 2.05 fF/um2, which with the comparator's
* input matches a sampler's Cs + Cf with its switches and junctions (set on the lag bench).
xcp outp vss sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
xcn outn vss sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3

* Wire loads (estimated)
c_wire_outp outp vss 10f
c_wire_outn outn vss 10f

.ends flash_input
