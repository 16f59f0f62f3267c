* Trim test fixture
* A stand-in for the stage with its ports, whose auxiliary gain follows
* from resistor values, so that the trimmed code is known in advance.
* Each case file sets the fx_ parameters below and is loaded after this one.
*
* Transfer
*   main (force_aux low): residue = 2 vd - D Vref + fx_off_main + fx_drift_main (T - 27)
*                         + fx_even_main (vd / 31.25 mV)^2 + fx_off_main_neg or _pos at D = -1 or +1
*   aux (force_aux high, or codes 0 and 4): residue = 2 va (1 + fx_step (code - 16)) - D Vref + fx_off_aux
*                         + fx_drift_aux (T - 27) + fx_off_aux_code (code - 16) + fx_off_aux_neg at D = -1,
*                         + fx_off_aux_pos + fx_drift_aux_pos (T - 27) at D = +1
*   va = vd rb/(ra + rb), from the divider below
* so the ratio's error against 1/3 is 3 rb/(ra + rb) (1 + fx_step (code - 16)) - 1.

.subckt hoksam vdd vss vinp vinn vrefp vrefn phi1 phi2
+ trim4 trim3 trim2 trim1 trim0 force_aux rst_n
+ voutp voutn code2 code1 code0 aux_flag

* Input load, like the auxiliary string
rload vinp vinn 30k

* Auxiliary divider, ra with a temperature coefficient
ra_p vinp auxp {fx_ra} tc1={fx_tc}
rb_p auxp mid {fx_rb}
rb_n mid auxn {fx_rb}
ra_n auxn vinn {fx_ra} tc1={fx_tc}

* Differential input, reference, trim code, mode
bvd vd vss v = v(vinp) - v(vinn)
bvr vr vss v = v(vrefp) - v(vrefn)
bva va vss v = v(auxp) - v(auxn)
bcode code vss v = (v(trim0) > v(vdd)/2 ? 1 : 0) + (v(trim1) > v(vdd)/2 ? 2 : 0)
+ + (v(trim2) > v(vdd)/2 ? 4 : 0) + (v(trim3) > v(vdd)/2 ? 8 : 0) + (v(trim4) > v(vdd)/2 ? 16 : 0)
bforce force vss v = v(force_aux) > v(vdd)/2 ? 1 : 0

* Flash decision, with the inner thresholds movable
bmain decision_main vss v = (v(vd) > -0.75*v(vr) ? 1 : 0) + (v(vd) > -0.25*v(vr) + fx_shift_m1 ? 1 : 0)
+ + (v(vd) > 0.25*v(vr) + fx_shift_p1 ? 1 : 0) + (v(vd) > 0.75*v(vr) ? 1 : 0)
baux decision_aux vss v = v(vd) < -0.75*v(vr) ? 0 : (v(vd) > 0.75*v(vr) ? 4 : 2)
bdecision decision vss v = v(force) > 0.5 ? v(decision_aux) : v(decision_main)

* Residue in hold, zero with the outputs shorted in track
* Codes 0 and 4 take the auxiliary channel in either mode, as in the stage.
bchannel channel vss v = v(force) > 0.5 || v(decision) < 0.5 || v(decision) > 3.5 ? 1 : 0
bresidue residue vss v = v(channel) > 0.5
+ ? 2*v(va)*(1 + fx_step*(v(code) - 16)) - (v(decision) - 2)/2*v(vr) + fx_off_aux + fx_drift_aux*(temper - 27)
+   + fx_off_aux_code*(v(code) - 16)
+   + (v(decision) < 1 ? fx_off_aux_neg : 0)
+   + (v(decision) > 3 ? fx_off_aux_pos + fx_drift_aux_pos*(temper - 27) : 0)
+ : 2*v(vd) - (v(decision) - 2)*v(vr) + fx_off_main + fx_drift_main*(temper - 27)
+   + fx_even_main*(v(vd)/0.03125)**2
+   + (v(decision) < 1.5 ? fx_off_main_neg : 0) + (v(decision) > 2.5 ? fx_off_main_pos : 0)
* Use smooth steps on the clocked inputs, which keep the time step finite.
bhold hold vss v = 1/(1 + exp(-(v(phi2) - v(vdd)/2)/0.02))
boutp outp_ideal vss v = 0.9 + v(hold)*v(residue)/2
boutn outn_ideal vss v = 0.9 - v(hold)*v(residue)/2
routp outp_ideal voutp 100
routn outn_ideal voutn 100

* Code outputs, cleared by rst_n; fx_garble, or a temperature below fx_garble_below, leaves code1 at mid-supply
bon on vss v = 1/(1 + exp(-(v(rst_n) - v(vdd)/2)/0.02))
bcode2 code2 vss v = v(on)*(v(decision) > 3.5 ? v(vdd) : 0)
bcode1 code1 vss v = fx_garble > 0 || temper < fx_garble_below ? v(vdd)/2 : v(on)*(v(decision) > 1.5 && v(decision) < 3.5 ? v(vdd) : 0)
bcode0 code0 vss v = v(on)*((v(decision) > 0.5 && v(decision) < 1.5) || (v(decision) > 2.5 && v(decision) < 3.5) ? v(vdd) : 0)
bflag aux_flag vss v = v(on)*(v(force) > 0.5 || v(decision) < 0.5 || v(decision) > 3.5 ? v(vdd) : 0)

* Failure after fx_fail_time, which stops the transient
bfail broken vss v = time < fx_fail_time ? 0 : sqrt(-1)
rbroken broken vss 1k

.ends hoksam

* Defaults
.param fx_ra=20k fx_rb=10k fx_tc=0 fx_step=0.001
.param fx_shift_m1=0 fx_shift_p1=0 fx_off_main=0 fx_off_aux=0
.param fx_off_main_neg=0 fx_off_main_pos=0 fx_off_aux_neg=0 fx_off_aux_pos=0 fx_drift_aux_pos=0
.param fx_drift_main=0 fx_drift_aux=0 fx_off_aux_code=0 fx_even_main=0
.param fx_garble=0 fx_garble_below=-273 fx_fail_time=1
