OTA loop margins in the hold and track networks
* The OTA sits in the flip-around network of the DC deck with zero input.
* A clocked transient sets the floating nodes (CMFB node, summing nodes, load
* plates). Each is then held through 1 TOhm at the value the transient reached,
* the clocks are frozen in one phase and .op must land within 10 mV of it.
* Loops are broken with large capacitors (1 F) that force a node from an AC
* source: the forward part is read with one node forced and the return part with
* the other node forced, and the loop gain is minus their product. Each part sees
* its real loads.

* Supply and clocks (dc values give the hold phase for .op and .ac)
vsupply vdd 0 {vdd}
vphi1 phi1_src 0 dc 0 pulse(0 {vdd} 0 0.5n 0.5n 89.5n 200n)
vphi1b phi1b_src 0 dc {vdd} pulse({vdd} 0 0 0.5n 0.5n 89.5n 200n)
vphi2 phi2_src 0 dc {vdd} pulse(0 {vdd} 100n 0.5n 0.5n 89.5n 200n)
vphi2b phi2b_src 0 dc 0 pulse({vdd} 0 100n 0.5n 0.5n 89.5n 200n)
rphi1 phi1_src phi1 100
rphi1b phi1b_src phi1_b 100
rphi2 phi2_src phi2 100
rphi2b phi2b_src phi2_b 100

* Common mode, 0.9 V through 2 kOhm with decoupling
vcm_src vcm_src 0 0.9
rcm vcm_src vcm 2k
xcm_decouple vcm 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* Zero input, 50 Ohm per leg
vin_a in_a_src 0 0.9
vin_b in_b_src 0 0.9
rin_a in_a_src in_a 50
rin_b in_b_src in_b 50

* Transmission gate
.subckt bench_switch a b on on_b vdd
xn a on b 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp a on_b b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

* Hold network, side a (summing node on inn, Cf to outp)
xcs_a sum_a cs_a sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcf_a sum_a cf_a sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xsum_a sum_a vcm phi1 phi1_b vdd bench_switch
xsample_cs_a cs_a in_a phi1 phi1_b vdd bench_switch
xsample_cf_a cf_a in_a phi1 phi1_b vdd bench_switch
xhold_cs_a cs_a vcm phi2 phi2_b vdd bench_switch
xhold_cf_a cf_a outp phi2 phi2_b vdd bench_switch
xhold_sum_a sum_a inn phi2 phi2_b vdd bench_switch
xreset_a inn vcm phi1 phi1_b vdd bench_switch
xload_switch_a outp load_a phi2 phi2_b vdd bench_switch
xload_a load_a 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* Hold network, side b (summing node on inp, Cf to outn)
xcs_b sum_b cs_b sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcf_b sum_b cf_b sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xsum_b sum_b vcm phi1 phi1_b vdd bench_switch
xsample_cs_b cs_b in_b phi1 phi1_b vdd bench_switch
xsample_cf_b cf_b in_b phi1 phi1_b vdd bench_switch
xhold_cs_b cs_b vcm phi2 phi2_b vdd bench_switch
xhold_cf_b cf_b outn phi2 phi2_b vdd bench_switch
xhold_sum_b sum_b inp phi2 phi2_b vdd bench_switch
xreset_b inp vcm phi1 phi1_b vdd bench_switch
xload_switch_b outn load_b phi2 phi2_b vdd bench_switch
xload_b load_b 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xshort outp outn phi1 phi1_b vdd bench_switch

* Wire loads (estimated) and bottom plates
c_wire_sum_a sum_a 0 10f
c_wire_sum_b sum_b 0 10f
c_wire_outp outp 0 20f
c_wire_outn outn 0 20f
c_bottom_cs_a cs_a 0 12.5f
c_bottom_cs_b cs_b 0 12.5f
c_bottom_cf_a cf_a 0 12.5f
c_bottom_cf_b cf_b 0 12.5f

xdut vdd 0 inp inn outp outn vcm phi1 phi1_b phi2 phi2_b ota

* Holds for the floating nodes (values set after the transient)
* The nodes are held through 1 GOhm, not 1 TOhm: their switch junctions leak about
* 0.2 pA at 27 C and 0.5 pA at 85 C, which would pull them 0.2 to 0.5 V through
* 1 TOhm. The hold corners sit below 300 Hz, far under the loop crossovers.
* The CMFB node is held at a fixed step below the output common mode, the step
* that the transient reached. A fixed level would open the common-mode loop at DC
* and send the outputs to a rail on a 1 mV error.
vhold_cmfb hold_shift 0 -0.2
ehold_p hold_mid hold_shift outp 0 0.5
ehold_n hold_cmfb hold_mid outn 0 0.5
rhold_cmfb xdut.cmfb hold_cmfb 1e9
vhold_sum_a hold_sum_a 0 0.9
rhold_sum_a sum_a hold_sum_a 1e9
vhold_sum_b hold_sum_b 0 0.9
rhold_sum_b sum_b hold_sum_b 1e9
vhold_load_a hold_load_a 0 0.9
rhold_load_a load_a hold_load_a 1e9
vhold_load_b hold_load_b 0 0.9
rhold_load_b load_b hold_load_b 1e9

* Common-mode step in phi1, 2 uA into each output
istep_p 0 outp pulse(0 2u 3210n 1n 1n 100n 1)
istep_n 0 outn pulse(0 2u 3210n 1n 1n 100n 1)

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
save vdd outp outn inp inn sum_a sum_b load_a load_b xdut.cmfb xdut.gate_np xdut.sink_p xdut.gate_pp xdut.fold_p
* Cap the step at 1 ns, as TSTEP alone would force 33000 steps.
tran 0.1n 3300n 0 1n

* Floating-node values at the end of a hold and of a track phase
meas tran t_cmfb2 find v(xdut.cmfb) at=2988n
meas tran t_sum_a find v(sum_a) at=2988n
meas tran t_sum_b find v(sum_b) at=2988n
meas tran t_load_a find v(load_a) at=2988n
meas tran t_load_b find v(load_b) at=2988n
meas tran t_outp find v(outp) at=2988n
meas tran t_outn find v(outn) at=2988n
meas tran t_cmfb1 find v(xdut.cmfb) at=3088n
meas tran t_outp1 find v(outp) at=3088n

meas tran vdd_level find v(vdd) at=100n
set vdd_level = "$&vdd_level"
set t_cmfb2 = "$&t_cmfb2"
set t_sum_a = "$&t_sum_a"
set t_sum_b = "$&t_sum_b"
set t_load_a = "$&t_load_a"
set t_load_b = "$&t_load_b"
set t_outp = "$&t_outp"
set t_outn = "$&t_outn"
set t_cmfb1 = "$&t_cmfb1"
set t_outp1 = "$&t_outp1"

* Common-mode step in phi1
let voc = (v(outp)+v(outn))/2
meas tran cm_before avg voc from=3200n to=3209n
meas tran cm_peak max voc from=3210n to=3289n
meas tran cm_final avg voc from=3286n to=3289n
let cm_step_overshoot_pct = 100*(cm_peak - cm_final)/(cm_final - cm_before)
let cm_step_mv = 1000*(cm_final - cm_before)
set cm_step_overshoot_pct = "$&cm_step_overshoot_pct"
set cm_step_mv = "$&cm_step_mv"

* Hold phase operating point
* Device gmin (1e-12 S on every junction) would rival the holds.
option gmin=1e-18
let shift2 = $t_cmfb2 - ($t_outp + $t_outn)/2
alter vhold_cmfb dc = shift2
* Hold the summing nodes at the measured vectors, not at their six-digit strings:
* the open-loop gain turns half a microvolt of rounding into 10 mV at the outputs.
alter vhold_sum_a dc = t_sum_a
alter vhold_sum_b dc = t_sum_b
alter vhold_load_a dc = $t_load_a
alter vhold_load_b dc = $t_load_b
op
let e1 = abs(v(xdut.cmfb) - $t_cmfb2)
let e2 = abs(v(sum_a) - $t_sum_a)
let e3 = abs(v(sum_b) - $t_sum_b)
let e4 = abs(v(outp) - $t_outp)
let e5 = abs(v(outn) - $t_outn)
echo "hold: transient cmfb $t_cmfb2 sum_a $t_sum_a sum_b $t_sum_b outp $t_outp outn $t_outn"
print v(xdut.cmfb) v(sum_a) v(sum_b) v(outp) v(outn)
let hold_error_mv = 1000*max(max(max(e1, e2), max(e3, e4)), e5)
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
let pm_deg = 180 + ph_u
let ugf_mhz = ugf/1e6
let dcgain = mag(ac1.fwd[0])
let beta = mag(ret[0])
let beta_gbw_mhz = ugf_mhz
set pm_deg = "$&pm_deg"
set ugf_mhz = "$&ugf_mhz"
set dcgain = "$&dcgain"
set beta = "$&beta"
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

* Track phase: outputs shorted, inputs at vcm, light load
alter vphi1 dc = $vdd_level
alter vphi1b dc = 0
alter vphi2 dc = 0
alter vphi2b dc = $vdd_level
let shift1 = $t_cmfb1 - $t_outp1
alter vhold_cmfb dc = shift1
alter vhold_load_a dc = $t_load_a
alter vhold_load_b dc = $t_load_b
op
let e6 = 1000*abs(v(xdut.cmfb) - $t_cmfb1)
let e7 = 1000*abs(v(outp) - $t_outp1)
echo "track: transient cmfb $t_cmfb1 outp $t_outp1"
print v(xdut.cmfb) v(outp)
let track_error_mv = max(e6, e7)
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
