* Main channel scaler
* One resistor per leg that gives the main channel the auxiliary channel's
* time constant, so both channels sample at the same instant. The auxiliary
* tap's Thevenin resistance is 10k in parallel with 5k (3.33 kohm, 10.67
* units); the string's and injectors' distributed capacitance adds about
* 0.4 units of delay, so the leg has 11 units, the last one 0.055 um short
* (3.43 kohm), set on the lag bench. Built of the string's own 312.5 ohm
* units so that corners, temperature and heads track the auxiliary string.

.subckt scaler_main vss vinp vinn outp outn

* Positive leg, 11 units in series, 3.43 kohm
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
* Shorten the last unit to 1.43 um (306 ohm), which centres the lag over the corners and codes
* with the samplers' bootstrapped input switches.
xrp11 np10  outp  vss sky130_fd_pr__res_high_po w=2.85 l=1.43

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
xrn11 nn10  outn  vss sky130_fd_pr__res_high_po w=2.85 l=1.43

.ends scaler_main
