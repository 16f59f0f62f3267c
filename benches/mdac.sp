Channels in hold with D forced
* Both channels with their scalers, the flash, the multiplexer and the OTA, as in the stage,
* with the selects driven from sources through buf_2 cells in place of the decoder.
* Each period holds one channel at one reference D, and the residue is read at the end of
* hold against the channel's input. Each channel's gain and level at each D come from two
* inputs that span the inputs where the stage uses that channel and D.
.include $ROOT/spice/flash.spice
.include $ROOT/benches/stage_fixture.inc

* Channels
xclocks vdd 0 phi1 phi2 phi1e phi1e_b phi1d phi1d_b phi2i phi2i_b strobe clkgen
xscale_main 0 vinp vinn main_inp main_inn scaler_main
xsample_main vdd 0 main_inp main_inn phi1d phi1d_b phi1e phi1e_b vcm
+ main_sump main_sumn main_csp main_csn main_cfp main_cfn sampler
xscale_aux vdd 0 vinp vinn aux_inp aux_inn trim4 trim3 trim2 trim1 trim0 scaler_aux
xsample_aux vdd 0 aux_inp aux_inn phi1d phi1d_b phi1e phi1e_b vcm
+ aux_sump aux_sumn aux_csp aux_csn aux_cfp aux_cfn sampler
* Keep the flash on the references. Its ladder and its sampled reference networks take 0.15%
* from the reference that the channels subtract.
xflash vdd 0 vinp vinn vrefp vrefn strobe out_m3 out_m1 out_p1 out_p3 flash
xmux vdd 0 vrefp vrefn vcm phi1e phi1e_b phi2i phi2i_b
+ sel_main sel_aux ref_pos ref_zero ref_neg
+ main_sump main_sumn main_csp main_csn main_cfp main_cfn
+ aux_sump aux_sumn aux_csp aux_csn aux_cfp aux_cfn
+ ota_inp ota_inn voutp voutn refmux
xamp vdd 0 ota_inp ota_inn voutp voutn vcm phi1e phi1e_b phi2i phi2i_b ota
xnext voutp voutn phi2 phi2b vdd 0 next_stage

* Wire loads of the stage
c_wire_voutp voutp 0 30f
c_wire_voutn voutn 0 30f
c_wire_ota_inp ota_inp 0 15f
c_wire_ota_inn ota_inn 0 15f

* Start the CMFB node near its settled level
.ic v(xamp.cmfb)=0.7

* Sequence of periods
* 0 and 1 main, D = 0, 0 V (start-up)
* 2 and 3 main, D = 0, -0.1 V and +0.1 V
* 4 and 5 main, D = -1, -0.35 V and -0.15 V
* 6 and 7 main, D = +1, +0.15 V and +0.35 V
* 8 and 9 aux, D = 0, -0.3 V and +0.3 V
* 10 and 11 aux, D = -1, -1.2 V and -0.45 V
* 12 and 13 aux, D = +1, +0.45 V and +1.2 V
* Inputs change 10 ns into phi1, selects 5 ns after phi1 falls, as the flash and decoder would.
vinp_source vinp_source 0 pwl(0n 0.9 410n 0.9 411n 0.85 610n 0.85 611n 0.95 810n 0.95
+ 811n 0.725 1010n 0.725 1011n 0.825 1210n 0.825 1211n 0.975 1410n 0.975 1411n 1.075
+ 1610n 1.075 1611n 0.75 1810n 0.75 1811n 1.05 2010n 1.05 2011n 0.3 2210n 0.3 2211n 0.675
+ 2410n 0.675 2411n 1.125 2610n 1.125 2611n 1.5)
vinn_source vinn_source 0 pwl(0n 0.9 410n 0.9 411n 0.95 610n 0.95 611n 0.85 810n 0.85
+ 811n 1.075 1010n 1.075 1011n 0.975 1210n 0.975 1211n 0.825 1410n 0.825 1411n 0.725
+ 1610n 0.725 1611n 1.05 1810n 1.05 1811n 0.75 2010n 0.75 2011n 1.5 2210n 1.5 2211n 1.125
+ 2410n 1.125 2411n 0.675 2610n 0.675 2611n 0.3)
vsel_main sel_main_source 0 pwl(0n {vdd} 1695n {vdd} 1695.1n 0)
vsel_aux sel_aux_source 0 pwl(0n 0 1695n 0 1695.1n {vdd})
vref_pos ref_pos_source 0 pwl(0n 0 1295n 0 1295.1n {vdd} 1695n {vdd} 1695.1n 0 2495n 0
+ 2495.1n {vdd})
vref_zero ref_zero_source 0 pwl(0n {vdd} 895n {vdd} 895.1n 0 1695n 0 1695.1n {vdd} 2095n {vdd}
+ 2095.1n 0)
vref_neg ref_neg_source 0 pwl(0n 0 895n 0 895.1n {vdd} 1295n {vdd} 1295.1n 0 2095n 0
+ 2095.1n {vdd} 2495n {vdd} 2495.1n 0)

* Select drivers, the decoder's output cells
xdrive_sel_main sel_main_source 0 0 vdd vdd sel_main sky130_fd_sc_hd__buf_2
xdrive_sel_aux sel_aux_source 0 0 vdd vdd sel_aux sky130_fd_sc_hd__buf_2
xdrive_ref_pos ref_pos_source 0 0 vdd vdd ref_pos sky130_fd_sc_hd__buf_2
xdrive_ref_zero ref_zero_source 0 0 vdd vdd ref_zero sky130_fd_sc_hd__buf_2
xdrive_ref_neg ref_neg_source 0 0 vdd vdd ref_neg sky130_fd_sc_hd__buf_2

* Solver
.options klu

.control
set num_threads=1
save v(voutp) v(voutn) v(main_inp) v(main_inn) v(aux_inp) v(aux_inn) v(vinp) v(vinn)
tran 0.1n 2.8u 0 2n

* Form the differential signals
let residue_output = v(voutp) - v(voutn)
let main_input = v(main_inp) - v(main_inn)
let aux_input = v(aux_inp) - v(aux_inn)
let pin_input = v(vinp) - v(vinn)

* Read each period
* Residue at 189.5 ns, just before phi2 falls, and inputs at 85 ns, settled in track.
let residue = vector(14)
let channel = vector(14)
let pins = vector(14)
let missing = 0
let k = 2
while k < 14
  let t_hold = k*200n + 189.5n
  let t_track = k*200n + 85n
  let r = 999
  let vm = 999
  let va = 999
  let vp = 999
  meas tran r find residue_output at=t_hold
  meas tran vm find main_input at=t_track
  meas tran va find aux_input at=t_track
  meas tran vp find pin_input at=t_track
  if r = 999 | vm = 999 | va = 999 | vp = 999
    let missing = missing + 1
  end
  let residue[k] = r
  let pins[k] = vp
  let held = va
  if k < 8
    let held = vm
  end
  let channel[k] = held
  echo "progress: period $&k residue $&r V, channel input $&held V"
  let k = k + 1
end
if missing > 0
  echo "error: $&missing periods have no reading"
  quit 1
end

* Gains, offsets and reference gains
* A channel gives r = G v + offset - D Vref times its reference gain on that side, with its
* own G at each D. The offset is the D = 0 line's, and each side's reference gain is its
* line's distance from that one at zero input.
let vref = 0.5
let main_gain = (residue[3] - residue[2])/(channel[3] - channel[2])
let main_offset = residue[2] - main_gain*channel[2]
let main_gain_neg = (residue[5] - residue[4])/(channel[5] - channel[4])
let main_reference_neg = (residue[4] - main_gain_neg*channel[4] - main_offset)/vref
let main_gain_pos = (residue[7] - residue[6])/(channel[7] - channel[6])
let main_reference_pos = (main_offset - residue[6] + main_gain_pos*channel[6])/vref
let aux_gain = (residue[9] - residue[8])/(channel[9] - channel[8])
let aux_offset = residue[8] - aux_gain*channel[8]
let aux_gain_neg = (residue[11] - residue[10])/(channel[11] - channel[10])
let aux_reference_neg = (residue[10] - aux_gain_neg*channel[10] - aux_offset)/vref
let aux_gain_pos = (residue[13] - residue[12])/(channel[13] - channel[12])
let aux_reference_pos = (aux_offset - residue[12] + aux_gain_pos*channel[12])/vref
let aux_division = channel[9]/pins[9]
let main_offset_mv = main_offset*1e3
let aux_offset_mv = aux_offset*1e3
echo "main_gain = $&main_gain"
echo "main_gain_neg = $&main_gain_neg"
echo "main_gain_pos = $&main_gain_pos"
echo "main_offset_mv = $&main_offset_mv"
echo "main_reference_neg = $&main_reference_neg"
echo "main_reference_pos = $&main_reference_pos"
echo "aux_gain = $&aux_gain"
echo "aux_gain_neg = $&aux_gain_neg"
echo "aux_gain_pos = $&aux_gain_pos"
echo "aux_offset_mv = $&aux_offset_mv"
echo "aux_reference_neg = $&aux_reference_neg"
echo "aux_reference_pos = $&aux_reference_pos"
echo "aux_division = $&aux_division"
.endc
.end
