OTA loop margins in the stage's hold and track networks
* The OTA sits in the stage's hold-phase network with zero input: the clock
* generator, both samplers and the refmux as in the stage, the main channel
* selected with D = 0, the idle auxiliary channel on the OTA's nodes through its
* open switches, and the next-stage load of the stage fixture.
* A clocked transient sets the floating nodes (CMFB node, summing nodes, the
* idle channel's plates, the next-stage plates). Each is then held through
* 1 GOhm or 100 MOhm at the level the transient reached, the clocks are frozen
* in one phase and .op must land within 10 mV of it.
* Loops are broken with large capacitors (1 F) that force a node from an AC
* source: the forward part is read with one node forced and the return part with
* the other node forced, and the loop gain is minus their product. Each part sees
* its real loads.

.include $ROOT/benches/stage_fixture.inc

* Zero input on the fixture's 50 Ohm legs
vinp_source vinp_source 0 0.9
vinn_source vinn_source 0 0.9

* Stage network around the OTA
* Both samplers take the pins, as their input switches are open in hold. The
* selects are those of a code-2 decision on the main channel.
xclocks vdd 0 phi1 phi2 phi1e phi1e_b phi1d phi1d_b phi2i phi2i_b strobe clkgen
xsample_main vdd 0 vinp vinn phi1d phi1d_b phi1e phi1e_b vcm
+ main_sump main_sumn main_csp main_csn main_cfp main_cfn sampler
xsample_aux vdd 0 vinp vinn phi1d phi1d_b phi1e phi1e_b vcm
+ aux_sump aux_sumn aux_csp aux_csn aux_cfp aux_cfn sampler
xmux vdd 0 vrefp vrefn vcm phi1e phi1e_b phi2i phi2i_b
+ vdd 0 0 vdd 0
+ main_sump main_sumn main_csp main_csn main_cfp main_cfn
+ aux_sump aux_sumn aux_csp aux_csn aux_cfp aux_cfn
+ inp inn outp outn refmux
xdut vdd 0 inp inn outp outn vcm phi1e phi1e_b phi2i phi2i_b ota
xnext outp outn phi2 phi2b vdd 0 next_stage

* Wire loads of the stage's top level (estimated)
c_wire_outp outp 0 30f
c_wire_outn outn 0 30f
c_wire_inp inp 0 15f
c_wire_inn inn 0 15f
* Strobe load of the flash, which this deck leaves out
c_load_strobe strobe 0 100f

* Holds for the floating nodes (values set after the transient)
* The CMFB node is held through 1 GOhm, not 1 TOhm: its switch junctions leak about
* 0.2 pA at 27 C and 0.5 pA at 85 C, which would pull it 0.2 to 0.5 V through
* 1 TOhm. The samplers' nodes take 100 MOhm, as their wide switches leak 10 pA to
* 40 pA at ff_hot, 34 mV on a summing node through 1 GOhm. The hold corners sit
* below 6 kHz, far under the loop crossovers.
* The CMFB node is held at a fixed step below the output common mode, the step
* that the transient reached. A fixed level would open the common-mode loop at DC
* and send the outputs to a rail on a 1 mV error.
vhold_cmfb hold_shift 0 -0.2
ehold_p hold_mid hold_shift outp 0 0.5
ehold_n hold_cmfb hold_mid outn 0 0.5
rhold_cmfb xdut.cmfb hold_cmfb 1e9
* The main summing nodes, which the closed refmux switches join to the OTA inputs
* Each follows its own output at the step that the transient reached, so the holds
* close the differential loop at DC as the CMFB hold closes the common-mode one.
* Holds at fixed levels leave the OTA open-loop at DC, where half a microvolt of
* leakage between the sides moves the outputs by 10 mV, and at ss_cold .op then
* found no solution.
vhold_sump hold_sump_shift 0 0
ehold_sump hold_sump hold_sump_shift outp 0 1
rhold_sump main_sump hold_sump 1e8
vhold_sumn hold_sumn_shift 0 0
ehold_sumn hold_sumn hold_sumn_shift outn 0 1
rhold_sumn main_sumn hold_sumn 1e8
* The idle channel's summing nodes and plates, open on every side in hold
vhold_aux_sump hold_aux_sump 0 0.9
rhold_aux_sump aux_sump hold_aux_sump 1e8
vhold_aux_sumn hold_aux_sumn 0 0.9
rhold_aux_sumn aux_sumn hold_aux_sumn 1e8
vhold_aux_csp hold_aux_csp 0 0.9
rhold_aux_csp aux_csp hold_aux_csp 1e8
vhold_aux_csn hold_aux_csn 0 0.9
rhold_aux_csn aux_csn hold_aux_csn 1e8
vhold_aux_cfp hold_aux_cfp 0 0.9
rhold_aux_cfp aux_cfp hold_aux_cfp 1e8
vhold_aux_cfn hold_aux_cfn 0 0.9
rhold_aux_cfn aux_cfn hold_aux_cfn 1e8
* The next-stage plates, open in track
vhold_next_p hold_next_p 0 0.9
rhold_next_p xnext.next_p hold_next_p 1e8
vhold_next_n hold_next_n 0 0.9
rhold_next_n xnext.next_n hold_next_n 1e8

* The samplers' bootstrapped gates, which float while they track
* Without a hold the track operating point has no DC path to them, and at ss_cold it found
* no solution. Each takes 100 MOhm to the level that the transient reached, and in the
* transient to about where the bootstrap puts it in track, so that it draws no charge there.
vhold_gates hold_gates 0 {0.9 + 0.9*vdd}
rhold_main_gate_p xsample_main.gate_p hold_gates 1e8
rhold_main_gate_n xsample_main.gate_n hold_gates 1e8
rhold_aux_gate_p xsample_aux.gate_p hold_gates 1e8
rhold_aux_gate_n xsample_aux.gate_n hold_gates 1e8

* Common-mode step in phi1, 2 uA into each output
istep_p 0 outp pulse(0 2u 2210n 1n 1n 100n 1)
istep_n 0 outn pulse(0 2u 2210n 1n 1n 100n 1)

* Loop breakers, open (1e-21 F) until a run closes them
vf_inp f_inp 0 dc 0 ac 0
cf_inp f_inp inp 1e-21
vf_inn f_inn 0 dc 0 ac 0
cf_inn f_inn inn 1e-21
vf_outp f_outp 0 dc 0 ac 0
cf_outp f_outp outp 1e-21
vf_outn f_outn 0 dc 0 ac 0
cf_outn f_outn outn 1e-21
vf_cmfb f_cmfb 0 dc 0 ac 0
cf_cmfb f_cmfb xdut.cmfb 1e-21
vf_gnp f_gnp 0 dc 0 ac 0
cf_gnp f_gnp xdut.gate_np 1e-21
vf_snp f_snp 0 dc 0 ac 0
cf_snp f_snp xdut.sink_p 1e-21
vf_gpp f_gpp 0 dc 0 ac 0
cf_gpp f_gpp xdut.gate_pp 1e-21
vf_fpp f_fpp 0 dc 0 ac 0
cf_fpp f_fpp xdut.fold_p 1e-21

.options reltol=1e-4
.control
set num_threads=1
save vdd outp outn inp inn main_sump main_sumn aux_sump aux_sumn aux_csp aux_csn aux_cfp aux_cfn
save phi1e phi2i xnext.next_p xnext.next_n xdut.cmfb xdut.gate_np xdut.sink_p xdut.gate_pp xdut.fold_p xsample_main.gate_p
* Cap the step at 1 ns, as TSTEP alone would force 23000 steps.
* Run ten periods before the readings, as the output common mode halves its error
* each period and is then within 0.1 mV of its level five periods later at tt.
* The transient takes reltol 1e-3, which moved no margin by 0.001 degree at tt and
* took a third of the time.
option reltol=1e-3
tran 0.1n 2300n 0 1n
option reltol=1e-4

* Floating-node values at the end of a hold and of a track phase
meas tran t_cmfb2 find v(xdut.cmfb) at=1988n
meas tran t_sump find v(main_sump) at=1988n
meas tran t_sumn find v(main_sumn) at=1988n
meas tran t_aux_sump find v(aux_sump) at=1988n
meas tran t_aux_sumn find v(aux_sumn) at=1988n
meas tran t_aux_csp find v(aux_csp) at=1988n
meas tran t_aux_csn find v(aux_csn) at=1988n
meas tran t_aux_cfp find v(aux_cfp) at=1988n
meas tran t_aux_cfn find v(aux_cfn) at=1988n
meas tran t_next_p find v(xnext.next_p) at=1988n
meas tran t_next_n find v(xnext.next_n) at=1988n
meas tran t_outp find v(outp) at=1988n
meas tran t_outn find v(outn) at=1988n
meas tran t_cmfb1 find v(xdut.cmfb) at=2088n
meas tran t_outp1 find v(outp) at=2088n
meas tran t_next_p1 find v(xnext.next_p) at=2088n
meas tran t_next_n1 find v(xnext.next_n) at=2088n
meas tran t_gates1 find v(xsample_main.gate_p) at=2088n

meas tran vdd_level find v(vdd) at=100n
set vdd_level = "$&vdd_level"
set t_cmfb2 = "$&t_cmfb2"
set t_sump = "$&t_sump"
set t_sumn = "$&t_sumn"
set t_outp = "$&t_outp"
set t_outn = "$&t_outn"
set t_cmfb1 = "$&t_cmfb1"
set t_outp1 = "$&t_outp1"
set t_aux_sump = "$&t_aux_sump"
set t_aux_sumn = "$&t_aux_sumn"
set t_aux_csp = "$&t_aux_csp"
set t_aux_csn = "$&t_aux_csn"
set t_aux_cfp = "$&t_aux_cfp"
set t_aux_cfn = "$&t_aux_cfn"
set t_next_p1 = "$&t_next_p1"
set t_next_n1 = "$&t_next_n1"
set t_gates1 = "$&t_gates1"

* Common-mode step in phi1
let voc = (v(outp)+v(outn))/2
meas tran cm_before avg voc from=2200n to=2209n
meas tran cm_peak max voc from=2210n to=2289n
meas tran cm_final avg voc from=2286n to=2289n
let cm_step_overshoot_pct = 100*(cm_peak - cm_final)/(cm_final - cm_before)
let cm_step_mv = 1000*(cm_final - cm_before)
set cm_step_overshoot_pct = "$&cm_step_overshoot_pct"
set cm_step_mv = "$&cm_step_mv"

* Hold phase operating point
* Lower gmin, as its 1e-12 S on every junction would rival the holds. At 1e-18 the
* ss_cold operating point converged only by true gmin stepping, and a failed one
* silently becomes a transient one, which takes the clocks' pulses at time zero.
option gmin=1e-15
let shift2 = $t_cmfb2 - ($t_outp + $t_outn)/2
alter vhold_cmfb dc = shift2
let shift_sump = t_sump - t_outp
let shift_sumn = t_sumn - t_outn
alter vhold_sump dc = shift_sump
alter vhold_sumn dc = shift_sumn
alter vhold_aux_sump dc = t_aux_sump
alter vhold_aux_sumn dc = t_aux_sumn
alter vhold_aux_csp dc = t_aux_csp
alter vhold_aux_csn dc = t_aux_csn
alter vhold_aux_cfp dc = t_aux_cfp
alter vhold_aux_cfn dc = t_aux_cfn
alter vhold_next_p dc = t_next_p
alter vhold_next_n dc = t_next_n
* Start the errors failing, so that a reading that cannot be made fails the check.
let hold_error_mv = 1e6
let track_error_mv = 1e6
op
let e1 = abs(v(xdut.cmfb) - $t_cmfb2)
let e2 = abs(v(main_sump) - $t_sump)
let e3 = abs(v(main_sumn) - $t_sumn)
let e4 = abs(v(outp) - $t_outp)
let e5 = abs(v(outn) - $t_outn)
let e6 = abs(v(aux_sump) - $t_aux_sump)
let e7 = abs(v(aux_sumn) - $t_aux_sumn)
let e8 = abs(v(aux_csp) - $t_aux_csp)
let e9 = abs(v(aux_csn) - $t_aux_csn)
let e10 = abs(v(aux_cfp) - $t_aux_cfp)
let e11 = abs(v(aux_cfn) - $t_aux_cfn)
let e_idle = max(max(max(e6, e7), max(e8, e9)), max(e10, e11))
echo "hold: transient cmfb $t_cmfb2 sump $t_sump sumn $t_sumn outp $t_outp outn $t_outn"
print v(xdut.cmfb) v(main_sump) v(main_sumn) v(outp) v(outn)
* Check the phase, which a transient operating point would have lost
let wrong_phase = (v(phi2i) lt $vdd_level/2) or (v(phi1e) gt $vdd_level/2)
if wrong_phase
  echo "ERROR: the hold operating point is not in the hold phase"
  quit 1
end
let hold_error_mv = 1000*max(max(max(max(e1, e2), max(e3, e4)), e5), e_idle)
echo "hold_op_error_mv = $&hold_error_mv"
if hold_error_mv > 10
  echo "ERROR: hold operating point differs from the transient by over 10 mV"
  quit 1
end

* Differential loop: forward with the inputs forced, return with the outputs forced
alter cf_inp = 1
alter cf_inn = 1
alter vf_inp acmag = 0.5
alter vf_inn acmag = -0.5
ac dec 20 1e3 1e10
let fwd = (v(outp)-v(outn))/(v(inp)-v(inn))
alter cf_inp = 1e-21
alter cf_inn = 1e-21
alter vf_inp acmag = 0
alter vf_inn acmag = 0
alter cf_outp = 1
alter cf_outn = 1
alter vf_outp acmag = 0.5
alter vf_outn acmag = -0.5
ac dec 20 1e3 1e10
let ret = (v(inp)-v(inn))/(v(outp)-v(outn))
let loop = -1*ac1.fwd*ret
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf when loop_db=0
meas ac ph_u find loop_ph at=ugf
let ret_mag = mag(ret)
meas ac beta_crossover find ret_mag at=ugf
let pm_deg = 180 + ph_u
let ugf_mhz = ugf/1e6
let dcgain = mag(ac1.fwd[0])
* Read beta at 1 MHz, where the holds' 1 GOhm no longer counts.
meas ac beta find ret_mag at=1e6
let beta_gbw_mhz = ugf_mhz
set pm_deg = "$&pm_deg"
set ugf_mhz = "$&ugf_mhz"
set dcgain = "$&dcgain"
set beta = "$&beta"
set beta_crossover = "$&beta_crossover"
set beta_gbw_mhz = "$&beta_gbw_mhz"

* Common-mode loop in hold: forward with cmfb forced, return with outputs forced
alter vf_outn acmag = 0.5
ac dec 20 1e3 1e10
let cmret = v(xdut.cmfb)/((v(outp)+v(outn))/2)
alter cf_outp = 1e-21
alter cf_outn = 1e-21
alter vf_outp acmag = 0
alter vf_outn acmag = 0
alter cf_cmfb = 1
alter vf_cmfb acmag = 1
ac dec 20 1e3 1e10
let cmloop = -1*ac3.cmret*(v(outp)+v(outn))/2/v(xdut.cmfb)
let cm_db = db(cmloop)
let cm_ph = 180/pi*cph(cmloop)
meas ac cm_ugf when cm_db=0
meas ac cm_phu find cm_ph at=cm_ugf
let cm_pm_phi2_deg = 180 + cm_phu
let cm_ugf_mhz = cm_ugf/1e6
set cm_pm_phi2_deg = "$&cm_pm_phi2_deg"
set cm_ugf_mhz = "$&cm_ugf_mhz"
alter cf_cmfb = 1e-21
alter vf_cmfb acmag = 0

* NMOS booster loop on the outp side
alter cf_snp = 1
alter vf_snp acmag = 1
ac dec 20 1e3 1e10
let bret = v(xdut.gate_np)/v(xdut.sink_p)
alter cf_snp = 1e-21
alter vf_snp acmag = 0
alter cf_gnp = 1
alter vf_gnp acmag = 1
ac dec 20 1e3 1e10
let bnloop = -1*ac5.bret*v(xdut.sink_p)/v(xdut.gate_np)
let bn_db = db(bnloop)
let bn_ph = 180/pi*cph(bnloop)
meas ac bn_ugf when bn_db=0
meas ac bn_phu find bn_ph at=bn_ugf
let boost_n_pm_deg = 180 + bn_phu
let bn_ugf_mhz = bn_ugf/1e6
set boost_n_pm_deg = "$&boost_n_pm_deg"
set bn_ugf_mhz = "$&bn_ugf_mhz"
alter cf_gnp = 1e-21
alter vf_gnp acmag = 0

* PMOS booster loop on the outp side
alter cf_fpp = 1
alter vf_fpp acmag = 1
ac dec 20 1e3 1e10
let pret = v(xdut.gate_pp)/v(xdut.fold_p)
alter cf_fpp = 1e-21
alter vf_fpp acmag = 0
alter cf_gpp = 1
alter vf_gpp acmag = 1
ac dec 20 1e3 1e10
let bploop = -1*ac7.pret*v(xdut.fold_p)/v(xdut.gate_pp)
let bp_db = db(bploop)
let bp_ph = 180/pi*cph(bploop)
meas ac bp_ugf when bp_db=0
meas ac bp_phu find bp_ph at=bp_ugf
let boost_p_pm_deg = 180 + bp_phu
let bp_ugf_mhz = bp_ugf/1e6
set boost_p_pm_deg = "$&boost_p_pm_deg"
set bp_ugf_mhz = "$&bp_ugf_mhz"
alter cf_gpp = 1e-21
alter vf_gpp acmag = 0

* Track phase: outputs shorted, inputs at vcm, next stage open
alter vphi1_source dc = $vdd_level
alter vphi2_source dc = 0
alter vphi2b_source dc = $vdd_level
let shift1 = $t_cmfb1 - $t_outp1
alter vhold_cmfb dc = shift1
alter vhold_next_p dc = $t_next_p1
alter vhold_next_n dc = $t_next_n1
alter vhold_gates dc = $t_gates1
op
let e12 = 1000*abs(v(xdut.cmfb) - $t_cmfb1)
let e13 = 1000*abs(v(outp) - $t_outp1)
echo "track: transient cmfb $t_cmfb1 outp $t_outp1"
print v(xdut.cmfb) v(outp)
let wrong_phase = (v(phi1e) lt $vdd_level/2) or (v(phi2i) gt $vdd_level/2)
if wrong_phase
  echo "ERROR: the track operating point is not in the track phase"
  quit 1
end
let track_error_mv = max(e12, e13)
echo "track_op_error_mv = $&track_error_mv"
if track_error_mv > 10
  echo "ERROR: track operating point differs from the transient by over 10 mV"
  quit 1
end
alter cf_outp = 1
alter cf_outn = 1
alter vf_outp acmag = 0.5
alter vf_outn acmag = 0.5
ac dec 20 1e3 1e10
let cmret1 = v(xdut.cmfb)/((v(outp)+v(outn))/2)
alter cf_outp = 1e-21
alter cf_outn = 1e-21
alter vf_outp acmag = 0
alter vf_outn acmag = 0
alter cf_cmfb = 1
alter vf_cmfb acmag = 1
ac dec 20 1e3 1e10
let cmloop1 = -1*ac9.cmret1*(v(outp)+v(outn))/2/v(xdut.cmfb)
let cm1_db = db(cmloop1)
let cm1_ph = 180/pi*cph(cmloop1)
meas ac cm1_ugf when cm1_db=0
meas ac cm1_phu find cm1_ph at=cm1_ugf
let cm_pm_phi1_deg = 180 + cm1_phu
let cm1_ugf_mhz = cm1_ugf/1e6

let cm_pm_deg = min(cm_pm_phi1_deg, $cm_pm_phi2_deg)
let boost_pm_deg = min($boost_n_pm_deg, $boost_p_pm_deg)
echo "dc_loop_gain = $dcgain"
echo "beta = $beta"
echo "beta_crossover = $beta_crossover"
echo "pm_deg = $pm_deg"
echo "ugf_mhz = $ugf_mhz"
echo "beta_gbw_mhz = $beta_gbw_mhz"
echo "cm_pm_phi1_deg = $&cm_pm_phi1_deg"
echo "cm_pm_phi2_deg = $cm_pm_phi2_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_ugf_phi2_mhz = $cm_ugf_mhz"
echo "cm_ugf_phi1_mhz = $&cm1_ugf_mhz"
echo "boost_n_pm_deg = $boost_n_pm_deg"
echo "boost_p_pm_deg = $boost_p_pm_deg"
echo "boost_n_ugf_mhz = $bn_ugf_mhz"
echo "boost_p_ugf_mhz = $bp_ugf_mhz"
echo "boost_pm_deg = $&boost_pm_deg"
echo "cm_step_mv = $cm_step_mv"
echo "cm_step_overshoot_pct = $cm_step_overshoot_pct"
.endc
.end
