Hoksam input-referred noise
* ngspice has no periodic noise analysis, so this is an estimate from .noise on two
* static networks: the channels in track, whose integrated noise is the charge they
* sample, and the OTA in the hold network, whose integrated output noise the next
* stage samples.

* Supply, references, clocks and pins
.include $ROOT/benches/stage_fixture.inc
vhigh high 0 {vdd}
* Add the complement of phi1 that the clock generator makes in the stage, with a hold-phase dc value.
vphi1b phi1_source_b 0 dc {vdd} pulse({vdd} 0 0 0.5n 0.5n 89.5n 200n)
rphi1b phi1_source_b phi1_b 100

* Main channel in track
vtrack_main_p track_main_source_p 0 dc 0.9 ac 1
vtrack_main_n track_main_source_n 0 dc 0.9
rtrack_main_p track_main_source_p track_main_p 50
rtrack_main_n track_main_source_n track_main_n 50
xtrack_scale_main 0 track_main_p track_main_n track_main_inp track_main_inn scaler_main
xtrack_sample_main vdd 0 track_main_inp track_main_inn high 0 high 0 vrefmid
+ track_main_sump track_main_sumn track_main_csp track_main_csn track_main_cfp track_main_cfn sampler

* Auxiliary channel in track, at the middle trim code
vtrack_aux_p track_aux_source_p 0 dc 0.9 ac 1
vtrack_aux_n track_aux_source_n 0 dc 0.9
rtrack_aux_p track_aux_source_p track_aux_p 50
rtrack_aux_n track_aux_source_n track_aux_n 50
xtrack_scale_aux vdd 0 track_aux_p track_aux_n track_aux_inp track_aux_inn trim4 trim3 trim2 trim1 trim0 scaler_aux
xtrack_sample_aux vdd 0 track_aux_inp track_aux_inn high 0 high 0 vrefmid
+ track_aux_sump track_aux_sumn track_aux_csp track_aux_csn track_aux_cfp track_aux_cfn sampler
* Bootstrapped gates of the track networks
* Tracking for good, the bootstraps leave their gate nodes with no DC path, and at ss_cold the
* operating point found no solution. Hold each through 100 MOhm at about where the bootstrap
* puts it, 0.9 vdd above the 0.9 V input.
vhold_track_gates hold_track_gates 0 {0.9 + 0.9*vdd}
rhold_track_main_gate_p xtrack_sample_main.gate_p hold_track_gates 1e8 noisy=0
rhold_track_main_gate_n xtrack_sample_main.gate_n hold_track_gates 1e8 noisy=0
rhold_track_aux_gate_p xtrack_sample_aux.gate_p hold_track_gates 1e8 noisy=0
rhold_track_aux_gate_n xtrack_sample_aux.gate_n hold_track_gates 1e8 noisy=0

* Common mode for the track networks
xrefmid_top vrefp vrefmid 0 sky130_fd_pr__res_high_po w=1 l=30
xrefmid_bottom vrefmid vrefn 0 sky130_fd_pr__res_high_po w=1 l=30
xrefmid_decouple vrefmid 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* Probes of the sampled charge
* Take the mean voltage across Cs and Cf of each side, which is the charge over Cs + Cf.
e_main_1 main_probe_1 0 track_main_csp track_main_sump 0.5
e_main_2 main_probe_2 main_probe_1 track_main_cfp track_main_sump 0.5
e_main_3 main_probe_3 main_probe_2 track_main_csn track_main_sumn -0.5
e_main_4 main_sampled main_probe_3 track_main_cfn track_main_sumn -0.5
e_aux_1 aux_probe_1 0 track_aux_csp track_aux_sump 0.5
e_aux_2 aux_probe_2 aux_probe_1 track_aux_cfp track_aux_sump 0.5
e_aux_3 aux_probe_3 aux_probe_2 track_aux_csn track_aux_sumn -0.5
e_aux_4 aux_sampled aux_probe_3 track_aux_cfn track_aux_sumn -0.5

* Hold network: main channel selected, D = 0, input at 0.9 V through the 50 ohm legs
vinp_source vinp_source 0 0.9
vinn_source vinn_source 0 0.9
xscale_main 0 vinp vinn main_inp main_inn scaler_main
xsample_main vdd 0 main_inp main_inn phi1 phi1_b phi1 phi1_b vcm
+ main_sump main_sumn main_csp main_csn main_cfp main_cfn sampler
xscale_aux vdd 0 vinp vinn aux_inp aux_inn trim4 trim3 trim2 trim1 trim0 scaler_aux
xsample_aux vdd 0 aux_inp aux_inn phi1 phi1_b phi1 phi1_b vcm
+ aux_sump aux_sumn aux_csp aux_csn aux_cfp aux_cfn sampler
vsel_main sel_main 0 {vdd}
vsel_aux sel_aux 0 0
vref_pos ref_pos 0 0
vref_zero ref_zero 0 {vdd}
vref_neg ref_neg 0 0
xmux vdd 0 vrefp vrefn vcm phi1 phi1_b phi2 phi2b sel_main sel_aux ref_pos ref_zero ref_neg
+ main_sump main_sumn main_csp main_csn main_cfp main_cfn
+ aux_sump aux_sumn aux_csp aux_csn aux_cfp aux_cfn ota_inp ota_inn voutp voutn refmux
xamp vdd 0 ota_inp ota_inn voutp voutn vcm phi1 phi1_b phi2 phi2b ota

* Next-stage sampling network
xnext voutp voutn phi2 phi2b vdd 0 next_stage

* Holds for the floating nodes
* Hold them through 1 GOhm at transient values: switch junctions leak about 0.5 pA,
* which through 1 TOhm would move them by up to 0.5 V. The summing nodes take 100 MOhm,
* as their junctions leak about 40 pA at 85 C, 38 mV through 1 GOhm. With 0.5 pF on them
* that puts the hold's corner near 3 kHz, at the bottom of the band that the noise
* integrates. The CMFB node is held at its step below the output common mode, as a fixed
* level would open the common-mode loop.
* The holds are bench parts, so their own noise is switched off. Through Cf it would add
* about 116 uV at the output from 1 kHz up.
vhold_cmfb hold_shift 0 -0.2
ehold_cmfb_p hold_mid hold_shift voutp 0 0.5
ehold_cmfb_n hold_cmfb hold_mid voutn 0 0.5
rhold_cmfb xamp.cmfb hold_cmfb 1e9 noisy=0
vhold_sump hold_sump 0 0.9
rhold_sump main_sump hold_sump 1e8 noisy=0
vhold_sumn hold_sumn 0 0.9
rhold_sumn main_sumn hold_sumn 1e8 noisy=0
* The idle auxiliary channel floats in hold; its level does not reach the noise.
rhold_aux_sump aux_sump vcm 1e9 noisy=0
rhold_aux_sumn aux_sumn vcm 1e9 noisy=0
rhold_aux_csp aux_csp vcm 1e9 noisy=0
rhold_aux_csn aux_csn vcm 1e9 noisy=0
rhold_aux_cfp aux_cfp vcm 1e9 noisy=0
rhold_aux_cfn aux_cfn vcm 1e9 noisy=0

* Solver
* Solve the clocked transient with KLU. The deck goes back to the default solver before the
* operating point, because KLU breaks .noise.
.options klu

.control
set num_threads=1
save voutp voutn main_sump main_sumn xamp.cmfb vdd

* Clocked transient for the floating nodes
tran 1n 2000n 0 2n
let hold_end = 1789n
meas tran level_cmfb find v(xamp.cmfb) at=hold_end
meas tran level_sump find v(main_sump) at=hold_end
meas tran level_sumn find v(main_sumn) at=hold_end
meas tran level_outp find v(voutp) at=hold_end
meas tran level_outn find v(voutn) at=hold_end
meas tran vdd_level find v(vdd) at=100n
set level_cmfb = "$&level_cmfb"
set level_sump = "$&level_sump"
set level_sumn = "$&level_sumn"
set level_outp = "$&level_outp"
set level_outn = "$&level_outn"

* Hold operating point
* Lower gmin, as its 1e-12 S on every junction would rival the 1 GOhm holds.
option gmin=1e-18
* Return to the default solver for the operating point and the noise analyses.
option sparse
let shift = $level_cmfb - ($level_outp + $level_outn)/2
alter vhold_cmfb dc = shift
* Hold the summing nodes at the measured vectors, not at their six-digit strings:
* the open-loop gain turns half a microvolt of rounding into 10 mV at the outputs.
alter vhold_sump dc = level_sump
alter vhold_sumn dc = level_sumn
op
echo "transient: cmfb $level_cmfb sump $level_sump sumn $level_sumn outp $level_outp outn $level_outn"
print v(xamp.cmfb) v(main_sump) v(main_sumn) v(voutp) v(voutn)
let miss_cmfb = abs(v(xamp.cmfb) - $level_cmfb)
let miss_sump = abs(v(main_sump) - $level_sump)
let miss_sumn = abs(v(main_sumn) - $level_sumn)
let miss_outp = abs(v(voutp) - $level_outp)
let miss_outn = abs(v(voutn) - $level_outn)
let op_error_mv = 1000*max(max(max(miss_cmfb, miss_sump), max(miss_sumn, miss_outp)), miss_outn)
echo "op_error_mv = $&op_error_mv"
if op_error_mv > 10
  echo "error: the hold operating point differs from the transient by over 10 mV"
  quit 1
end

* OTA noise at the residue
* Drop the transient's save list, which would leave the noise analysis nothing to keep.
delete all
noise v(voutp,voutn) vtrack_main_p dec 20 1k 10g
setplot noise2
let ota_output_uv = onoise_total*1e6
setplot const

* Charge sampled by each channel
noise v(main_sampled) vtrack_main_p dec 20 1k 100g
setplot noise4
let main_sampled_uv = onoise_total*1e6
setplot const
noise v(aux_sampled) vtrack_aux_p dec 20 1k 100g
setplot noise6
let aux_sampled_uv = onoise_total*1e6

* Refer to the input
* The main channel has unity input gain and a residue gain of 2. The auxiliary channel
* divides by 3 and has a residue gain of 2/3, and shares the OTA and its hold network.
let main_uv = sqrt(noise4.main_sampled_uv^2 + (noise2.ota_output_uv/2)^2)
let aux_uv = sqrt((3*aux_sampled_uv)^2 + (noise2.ota_output_uv*1.5)^2)
echo "ota_output_uv = $&noise2.ota_output_uv"
echo "main_sampled_uv = $&noise4.main_sampled_uv"
echo "aux_sampled_uv = $&aux_sampled_uv"
echo "main_uv = $&main_uv"
echo "aux_uv = $&aux_uv"
.endc
.end
