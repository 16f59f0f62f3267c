Channel lag at 2.5 MHz
* A full-scale 2.5 MHz differential sine through 50 ohm legs drives the main
* channel (scaler_main and a sampler), the auxiliary channel at codes 0, 16
* and 31 (scaler_aux and a sampler each) and the flash with its input network
* and comparators, all on the same pins. Two copies run side by side, one
* whose sine crosses zero at the sampling instant and one whose sine peaks
* there, so each path's held value gives its gain and phase:
* delay = -atan(held_sine/held_cosine)/w.
* Each pair of samplers runs on a clock generator of its own, loaded as in the
* stage: the two samplers, the refmux and the OTA's switch gates. The main
* channel and the auxiliary one at code 16 share the pair that also strobes
* the flash, as in the stage.
* The channels hold the charge that phi1e freezes on the summing nodes. Their
* capacitor voltages are read 0.65 ns after the middle of phi1e's falling
* edge, after phi1e has opened and before phi1d opens: the input switches'
* charge, injected later, would move the capacitor voltages but not the held
* charge. The flash is read at the input network of its +Vref/4 comparator at
* the middle of the strobe's rising edge.

.include $ROOT/spice/flash.spice

* Supply
vsupply vdd 0 {vdd}
vground vss 0 0

* Sampling instant, the middle of phi1e's falling edge in the stage at tt
.param t_sample=90.77e-9
.param f_signal=2.5e6
.param phase_zero={-360*f_signal*t_sample}

* Clocks through 100 ohm with 0.5 ns edges, as the stage fixture gives them
* Rise phi1 at 0 and let it fall at 90 ns, as in the fixture's first period. The operating point
* then has phi1d low, which charges the samplers' bootstrap capacitors before the first track phase.
vphi1_source phi1_source 0 pulse(0 {vdd} 0 0.5n 0.5n 89.5n 200n)
vphi2_source phi2_source 0 pulse(0 {vdd} 100n 0.5n 0.5n 89.5n 200n)

* Sampler pair on its own clock generator, loaded as in the stage
.subckt sampler_pair vdd vss phi1_source phi2_source vrefp vrefn
+ first_p first_n second_p second_n strobe
rphi1 phi1_source phi1 100
rphi2 phi2_source phi2 100
xclocks vdd vss phi1 phi2 phi1e phi1e_b phi1d phi1d_b phi2i phi2i_b strobe clkgen
xfirst vdd vss first_p first_n phi1d phi1d_b phi1e phi1e_b vcm
+ first_sump first_sumn first_csp first_csn first_cfp first_cfn sampler
xsecond vdd vss second_p second_n phi1d phi1d_b phi1e phi1e_b vcm
+ second_sump second_sumn second_csp second_csn second_cfp second_cfn sampler
* Hold the selects of a code-2 decision, which phi2i gates off in track.
xmux vdd vss vrefp vrefn vcm phi1e phi1e_b phi2i phi2i_b
+ vdd vss vss vdd vss
+ first_sump first_sumn first_csp first_csn first_cfp first_cfn
+ second_sump second_sumn second_csp second_csn second_cfp second_cfn
+ ota_inp ota_inn ota_outp ota_outn refmux
* Stand in for the OTA's outputs, which its common-mode loop holds near vcm in track.
rota_outp ota_outp vcm 10k
rota_outn ota_outn vcm 10k
* OTA's switch gates
* The OTA's common-mode feedback has four switches on each phase pair. Their wiring
* is the extracted OTA's, about 17 fF a phase.
xota_n1 vcm phi1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xota_p1 vcm phi1e_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xota_n2 vcm phi2i vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xota_p2 vcm phi2i_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
c_wire_phi1e phi1e vss 18f
c_wire_phi1e_b phi1e_b vss 15f
c_wire_phi2i phi2i vss 17f
c_wire_phi2i_b phi2i_b vss 17f
.ends sampler_pair

* References through their source resistances
vrefp_source vrefp_source 0 1.15
vrefn_source vrefn_source 0 0.65

* Copy s: zero crossing at the sampling instant
vsps srcps 0 sin(0.9 0.625 {f_signal} 0 0 {phase_zero + 0.0})
vsns srcns 0 sin(0.9 -0.625 {f_signal} 0 0 {phase_zero + 0.0})
rsps srcps inps 50
rsns srcns inns 50
rrefps vrefp_source vrefps 10
rrefns vrefn_source vrefns 10
xms vss inps inns mps mns scaler_main
xa16s vdd vss inps inns a16ps a16ns vdd vss vss vss vss scaler_aux
xa0s vdd vss inps inns a0ps a0ns vss vss vss vss vss scaler_aux
xa31s vdd vss inps inns a31ps a31ns vdd vdd vdd vdd vdd scaler_aux
xpms vdd vss phi1_source phi2_source vrefps vrefns mps mns a16ps a16ns strobes sampler_pair
xpes vdd vss phi1_source phi2_source vrefps vrefns a0ps a0ns a31ps a31ns spare_strobes sampler_pair
xfs vdd vss inps inns vrefps vrefns strobes f_m3s f_m1s f_p1s f_p3s flash

* Copy c: peak at the sampling instant
vspc srcpc 0 sin(0.9 0.625 {f_signal} 0 0 {phase_zero + 90.0})
vsnc srcnc 0 sin(0.9 -0.625 {f_signal} 0 0 {phase_zero + 90.0})
rspc srcpc inpc 50
rsnc srcnc innc 50
rrefpc vrefp_source vrefpc 10
rrefnc vrefn_source vrefnc 10
xmc vss inpc innc mpc mnc scaler_main
xa16c vdd vss inpc innc a16pc a16nc vdd vss vss vss vss scaler_aux
xa0c vdd vss inpc innc a0pc a0nc vss vss vss vss vss scaler_aux
xa31c vdd vss inpc innc a31pc a31nc vdd vdd vdd vdd vdd scaler_aux
xpmc vdd vss phi1_source phi2_source vrefpc vrefnc mpc mnc a16pc a16nc strobec sampler_pair
xpec vdd vss phi1_source phi2_source vrefpc vrefnc a0pc a0nc a31pc a31nc spare_strobec sampler_pair
xfc vdd vss inpc innc vrefpc vrefnc strobec f_m3c f_m1c f_p1c f_p3c flash

* Spare strobes
* Load the strobes that no flash reads with the flash's clock input, 71 fF of switching
* charge in the stage at tt, so that every clock generator carries the stage's loads.
c_spare_strobes spare_strobes vss 70f
c_spare_strobec spare_strobec vss 70f

* Start the flash's hold latches in a state, as the operating point leaves them at mid-rail
.ic v(f_m3s)=0 v(f_m1s)=0 v(f_p1s)=0 v(f_p3s)=0 v(f_m3c)=0 v(f_m1c)=0 v(f_p1c)=0 v(f_p3c)=0

* Solver
.options klu

.control
set num_threads=1
save v(xpms.first_csp) v(xpms.first_cfp) v(xpms.first_csn) v(xpms.first_cfn) v(xpms.first_sump) v(xpms.first_sumn)
save v(xpmc.first_csp) v(xpmc.first_cfp) v(xpmc.first_csn) v(xpmc.first_cfn) v(xpmc.first_sump) v(xpmc.first_sumn)
save v(xpms.second_csp) v(xpms.second_cfp) v(xpms.second_csn) v(xpms.second_cfn) v(xpms.second_sump) v(xpms.second_sumn)
save v(xpmc.second_csp) v(xpmc.second_cfp) v(xpmc.second_csn) v(xpmc.second_cfn) v(xpmc.second_sump) v(xpmc.second_sumn)
save v(xpes.first_csp) v(xpes.first_cfp) v(xpes.first_csn) v(xpes.first_cfn) v(xpes.first_sump) v(xpes.first_sumn)
save v(xpec.first_csp) v(xpec.first_cfp) v(xpec.first_csn) v(xpec.first_cfn) v(xpec.first_sump) v(xpec.first_sumn)
save v(xpes.second_csp) v(xpes.second_cfp) v(xpes.second_csn) v(xpes.second_cfn) v(xpes.second_sump) v(xpes.second_sumn)
save v(xpec.second_csp) v(xpec.second_cfp) v(xpec.second_csn) v(xpec.second_cfn) v(xpec.second_sump) v(xpec.second_sumn)
save v(xfs.sense_p1_p) v(xfs.sense_p1_n) v(xfc.sense_p1_p) v(xfc.sense_p1_n)
save vdd v(xpms.phi1e) v(xpms.phi1e_b) v(xpms.phi1d) v(xpms.phi1d_b) v(strobes)
save v(xpes.phi1e) v(xpmc.phi1e) v(xpec.phi1e)
* Resolve 1 ps, which is 20 uV at the zero crossing.
option reltol=1e-6
* Cap the step at 0.5 ns. Without a cap ngspice takes TSTEP, and the sine needs no
* finer step. reltol refines the clock edges by itself.
tran 0.05n 92n 0 0.5n

* Clock instants
let half = 0.5*v(vdd)[0]
let high90 = 0.9*v(vdd)[0]
set half = "$&half"
let t_edge = -1
let t_edge_other = -1
let t_edge_c = -1
let t_edge_c_other = -1
let input_level = -1
let t_strobe = -1
meas tran t_edge when v(xpms.phi1e)=$half fall=1
meas tran t_edge_other when v(xpes.phi1e)=$half fall=1
meas tran t_edge_c when v(xpmc.phi1e)=$half fall=1
meas tran t_edge_c_other when v(xpec.phi1e)=$half fall=1
meas tran t_strobe when v(strobes)=$half rise=1
let t_read = t_edge + 0.65e-9
meas tran input_level find v(xpms.phi1d) at=$&t_read
let skew = max(max(abs(t_edge_other - t_edge), abs(t_edge_c - t_edge)), abs(t_edge_c_other - t_edge))
if t_edge < 0 | t_strobe < 0 | t_edge_other < 0 | t_edge_c < 0 | t_edge_c_other < 0
  echo "error: a clock edge was not found"
  quit 1
end
if input_level < high90
  echo "error: phi1d starts to open before the reading"
  quit 1
end
* The four clock generators carry the same loads, so their edges must agree.
if skew > 2e-12
  echo "error: the clock generators' phi1e edges differ by $&skew s"
  quit 1
end
let edge_ns = t_edge*1e9
let strobe_ns = t_strobe*1e9
let skew_ps = skew*1e12
echo "progress: phi1e falls at $&edge_ns ns, the strobe rises at $&strobe_ns ns, generators within $&skew_ps ps"

* Read the channels in hold and the flash at the strobe
let h = ((v(xpms.first_csp) + v(xpms.first_cfp))/2 - v(xpms.first_sump)) - ((v(xpms.first_csn) + v(xpms.first_cfn))/2 - v(xpms.first_sumn))
meas tran r_main_s find h at=$&t_read
let h = ((v(xpmc.first_csp) + v(xpmc.first_cfp))/2 - v(xpmc.first_sump)) - ((v(xpmc.first_csn) + v(xpmc.first_cfn))/2 - v(xpmc.first_sumn))
meas tran r_main_c find h at=$&t_read
let h = ((v(xpes.first_csp) + v(xpes.first_cfp))/2 - v(xpes.first_sump)) - ((v(xpes.first_csn) + v(xpes.first_cfn))/2 - v(xpes.first_sumn))
meas tran r_aux0_s find h at=$&t_read
let h = ((v(xpec.first_csp) + v(xpec.first_cfp))/2 - v(xpec.first_sump)) - ((v(xpec.first_csn) + v(xpec.first_cfn))/2 - v(xpec.first_sumn))
meas tran r_aux0_c find h at=$&t_read
let h = ((v(xpms.second_csp) + v(xpms.second_cfp))/2 - v(xpms.second_sump)) - ((v(xpms.second_csn) + v(xpms.second_cfn))/2 - v(xpms.second_sumn))
meas tran r_aux16_s find h at=$&t_read
let h = ((v(xpmc.second_csp) + v(xpmc.second_cfp))/2 - v(xpmc.second_sump)) - ((v(xpmc.second_csn) + v(xpmc.second_cfn))/2 - v(xpmc.second_sumn))
meas tran r_aux16_c find h at=$&t_read
let h = ((v(xpes.second_csp) + v(xpes.second_cfp))/2 - v(xpes.second_sump)) - ((v(xpes.second_csn) + v(xpes.second_cfn))/2 - v(xpes.second_sumn))
meas tran r_aux31_s find h at=$&t_read
let h = ((v(xpec.second_csp) + v(xpec.second_cfp))/2 - v(xpec.second_sump)) - ((v(xpec.second_csn) + v(xpec.second_cfn))/2 - v(xpec.second_sumn))
meas tran r_aux31_c find h at=$&t_read
let h = v(xfs.sense_p1_p) - v(xfs.sense_p1_n)
meas tran r_flash_s find h at=$&t_strobe
let h = v(xfc.sense_p1_p) - v(xfc.sense_p1_n)
meas tran r_flash_c find h at=$&t_strobe

* Delay of each path
let w = 2*pi*2.5e6
let d_main = -atan(r_main_s/r_main_c)/w
let g_main = sqrt(r_main_s^2 + r_main_c^2)/1.25
echo "progress: main delay $&d_main s, gain $&g_main"
let d_aux0 = -atan(r_aux0_s/r_aux0_c)/w
let g_aux0 = sqrt(r_aux0_s^2 + r_aux0_c^2)/1.25
echo "progress: aux0 delay $&d_aux0 s, gain $&g_aux0"
let d_aux16 = -atan(r_aux16_s/r_aux16_c)/w
let g_aux16 = sqrt(r_aux16_s^2 + r_aux16_c^2)/1.25
echo "progress: aux16 delay $&d_aux16 s, gain $&g_aux16"
let d_aux31 = -atan(r_aux31_s/r_aux31_c)/w
let g_aux31 = sqrt(r_aux31_s^2 + r_aux31_c^2)/1.25
echo "progress: aux31 delay $&d_aux31 s, gain $&g_aux31"
let d_flash = -atan(r_flash_s/r_flash_c)/w
let g_flash = sqrt(r_flash_s^2 + r_flash_c^2)/1.25
echo "progress: flash delay $&d_flash s, gain $&g_flash"

* Lags against the main channel
let lag_aux_main_ps_code0 = (d_aux0 - d_main)*1e12
let lag_aux_main_ps_code16 = (d_aux16 - d_main)*1e12
let lag_aux_main_ps_code31 = (d_aux31 - d_main)*1e12
let lag_flash_main_ps = (d_flash - d_main)*1e12
let lag_worst_ps = max(max(abs(lag_aux_main_ps_code0), abs(lag_aux_main_ps_code16)), abs(lag_aux_main_ps_code31))
let delay_main_ns = d_main*1e9
echo "lag_aux_main_ps_code0 = $&lag_aux_main_ps_code0"
echo "lag_aux_main_ps_code16 = $&lag_aux_main_ps_code16"
echo "lag_aux_main_ps_code31 = $&lag_aux_main_ps_code31"
echo "lag_flash_main_ps = $&lag_flash_main_ps"
echo "lag_worst_ps = $&lag_worst_ps"
echo "delay_main_ns = $&delay_main_ns"
let strobe_lead_ps = (t_edge - t_strobe)*1e12
echo "strobe_lead_ps = $&strobe_lead_ps"
.endc
.end
