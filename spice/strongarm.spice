* StrongARM comparator

.subckt strongarm vdd vss inp inn refp refn clk outp outn

* Tail switch
* Sets the integration current, kept short so that it turns on fast
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Input pairs
* Low-Vt for headroom at 0.7 V gates at ss_cold, 6 um2 each for 2.2 mV of Vt sigma
xinp left inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrefn left refn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn right inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrefp right refp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Latch
* Long devices, so that their mismatch divided by the input gain stays small
xlatchnp latchp latchn left vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatchnn latchn latchp right vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatchpp latchp latchn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatchpn latchn latchp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Precharge
* Resets the input pair drains too, so that both sides start alike and kick back alike
xresetp latchp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetn latchn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetl left clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetr right clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output buffers
* The left side falls when inp-inn exceeds refp-refn, so its inverter drives outp
xbufpn outp latchp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufpp outp latchp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufnn outn latchn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufnp outn latchn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Wire loads (estimated)
c_wire_tail tail vss 2f
c_wire_left left vss 2f
c_wire_right right vss 2f
c_wire_latchp latchp vss 2f
c_wire_latchn latchn vss 2f
c_wire_outp outp vss 2f
c_wire_outn outn vss 2f

.ends strongarm
