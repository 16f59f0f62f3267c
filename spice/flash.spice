* Four-comparator flash

.subckt flash vdd vss vinp vinn vrefp vrefn strobe out_m3 out_m1 out_p1 out_p3

* Reference ladder
* Units of 1.8 kohm, wide and long so that each tap is within about 1 mV, at 35 uA
xladder1 vrefp tap1 vss sky130_fd_pr__res_high_po w=2 l=10
xladder2 tap1 tap2 vss sky130_fd_pr__res_high_po w=2 l=10
xladder3 tap2 tap3 vss sky130_fd_pr__res_high_po w=2 l=10
xladder4 tap3 tap4 vss sky130_fd_pr__res_high_po w=2 l=10
xladder5 tap4 tap5 vss sky130_fd_pr__res_high_po w=2 l=10
xladder6 tap5 tap6 vss sky130_fd_pr__res_high_po w=2 l=10
xladder7 tap6 tap7 vss sky130_fd_pr__res_high_po w=2 l=10
xladder8 tap7 vrefn vss sky130_fd_pr__res_high_po w=2 l=10

* Tap decoupling
* Holds the taps while the reference networks recover from kickback
xcapacitor1 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcapacitor3 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcapacitor5 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcapacitor7 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

* Input and reference networks
* Every comparator input has a network of its own, the same for signal and reference. At a
* threshold both sides of a comparator carry the same gate voltages, so its kickback (about
* 100 mV common mode at 1.1 V gates) moves the signal and the reference pair alike and cancels.
xsignal_p3 vss vinp vinn sense_p3_p sense_p3_n flash_input
xsignal_p1 vss vinp vinn sense_p1_p sense_p1_n flash_input
xsignal_m1 vss vinp vinn sense_m1_p sense_m1_n flash_input
xsignal_m3 vss vinp vinn sense_m3_p sense_m3_n flash_input
xreference_p3 vss tap1 tap7 ref_p3_p ref_p3_n flash_input
xreference_p1 vss tap3 tap5 ref_p1_p ref_p1_n flash_input
xreference_m1 vss tap5 tap3 ref_m1_p ref_m1_n flash_input
xreference_m3 vss tap7 tap1 ref_m3_p ref_m3_n flash_input

* Comparators
* Thresholds +-3Vref/4 use taps 1 and 7, +-Vref/4 use taps 3 and 5
xcomp_p3 vdd vss sense_p3_p sense_p3_n ref_p3_p ref_p3_n strobe set_p3 reset_p3 strongarm
xcomp_p1 vdd vss sense_p1_p sense_p1_n ref_p1_p ref_p1_n strobe set_p1 reset_p1 strongarm
xcomp_m1 vdd vss sense_m1_p sense_m1_n ref_m1_p ref_m1_n strobe set_m1 reset_m1 strongarm
xcomp_m3 vdd vss sense_m3_p sense_m3_n ref_m3_p ref_m3_n strobe set_m3 reset_m3 strongarm

* Hold latches
* NOR latches keep each decision while the comparators are reset
xhold_p3 vdd vss set_p3 reset_p3 out_p3 flash_hold
xhold_p1 vdd vss set_p1 reset_p1 out_p1 flash_hold
xhold_m1 vdd vss set_m1 reset_m1 out_m1 flash_hold
xhold_m3 vdd vss set_m3 reset_m3 out_m3 flash_hold

* Wire loads (estimated)
c_wire_strobe strobe vss 20f
c_wire_tap1 tap1 vss 5f
c_wire_tap3 tap3 vss 5f
c_wire_tap5 tap5 vss 5f
c_wire_tap7 tap7 vss 5f

.ends flash

* Set-reset hold latch

.subckt flash_hold vdd vss set reset out

* Output side
xon1 out reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xon2 out out_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xop1 omid reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xop2 out out_b omid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Complement side
xbn1 out_b set vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbn2 out_b out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbp1 bmid set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp2 out_b out bmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Wire loads (estimated)
c_wire_out out vss 10f
c_wire_out_b out_b vss 2f

.ends flash_hold
