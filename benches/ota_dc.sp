OTA DC gain over the output range
* The OTA closes a flip-around network (Cs = Cf = 0.25 pF per side) clocked at
* 5 MS/s. Each input level is held for two periods, and the OTA's own output and
* input are read at the end of the second hold. The gain between neighbouring
* levels is the change of differential output over the change of differential
* input at the OTA pins, so the floating summing and CMFB nodes stay where the
* clocks put them (no .op).

* Supply and clocks
vsupply vdd 0 {vdd}
vphi1 phi1_src 0 pulse(0 {vdd} 0 0.5n 0.5n 89.5n 200n)
vphi1b phi1b_src 0 pulse({vdd} 0 0 0.5n 0.5n 89.5n 200n)
vphi2 phi2_src 0 pulse(0 {vdd} 100n 0.5n 0.5n 89.5n 200n)
vphi2b phi2b_src 0 pulse({vdd} 0 100n 0.5n 0.5n 89.5n 200n)
rphi1 phi1_src phi1 100
rphi1b phi1b_src phi1_b 100
rphi2 phi2_src phi2 100
rphi2b phi2b_src phi2_b 100

* Common mode, 0.9 V through 2 kOhm with decoupling
vcm_src vcm_src 0 0.9
rcm vcm_src vcm 2k
xcm_decouple vcm 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* Input levels, 50 Ohm per leg, 1 ns edges
vin_a in_a_src 0 pwl(0 0.9 2005n 0.9000 2006n 0.7750 2405n 0.7750 2406n 0.8375 2805n 0.8375 2806n 0.9000 3205n 0.9000 3206n 0.9625 3605n 0.9625 3606n 1.0250)
vin_b in_b_src 0 pwl(0 0.9 2005n 0.9000 2006n 1.0250 2405n 1.0250 2406n 0.9625 2805n 0.9625 2806n 0.9000 3205n 0.9000 3206n 0.8375 3605n 0.8375 3606n 0.7750)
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

.options reltol=1e-5 vntol=1e-8 abstol=1e-13
.options klu
.control
set num_threads=1
save outp outn inp inn vsupply#branch
* Cap the step at 1 ns, as TSTEP alone would force 80000 steps.
tran 0.05n 4000n 0 1n
let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
let voc = (v(outp)+v(outn))/2

* Read each level at the end of its second hold
let nlev = 5
let od = vector(5)
let id = vector(5)
let k = 0
while k < nlev
  let tm = 2388e-9 + 400e-9*k
  meas tran od_k find vod at=$&tm
  meas tran id_k find vid at=$&tm
  let od[k] = od_k
  let id[k] = id_k
  unlet od_k id_k
  let k = k + 1
end
echo "Levels read, differential output and input:"
print od id

* Gain between neighbouring levels
* A flat or inverted segment counts as a gain of 1e-6 (-120 dB), so a broken OTA
* prints a failing figure instead of none.
let gfloor = 1e-6
let gmin = 1e30
let k = 0
while k < nlev - 1
  let dod = od[k+1] - od[k]
  let did = id[k+1] - id[k]
  let g = gfloor
  if abs(did) > 0
    let g = dod/did
  end
  echo "segment $&k gain $&g"
  if g < gfloor
    let g = gfloor
  end
  if g < gmin
    let gmin = g
  end
  let k = k + 1
end
meas tran ocm find voc at=2788e-9
meas tran isupply avg i(vsupply) from=2600e-9 to=2800e-9
let gain_min_db = 20*log10(gmin)
let supply_ma = -1000*isupply
echo "gain_min_db = $&gain_min_db"
echo "output_cm_v = $&ocm"
echo "supply_ma = $&supply_ma"
* Offset from the middle segments' gain, where that gain is positive
let amid_in = id[3]-id[1]
let amid = gfloor
if abs(amid_in) > 0
  let amid = (od[3]-od[1])/amid_in
end
if amid > gfloor
  let offset_mv = 1000*(id[2] - od[2]/amid)
  echo "offset_mv = $&offset_mv"
else
  echo "No offset: the middle segments have no positive gain"
end
.endc
.end
