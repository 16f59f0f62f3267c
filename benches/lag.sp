Channel lag at 2.5 MHz
* A full-scale 2.5 MHz differential sine through 50 ohm legs drives the main
* channel (scaler_main and a sampler), the auxiliary channel at codes 0, 16
* and 31 (scaler_aux and a sampler each) and the flash with its input network
* and comparators, all on the same pins. Two copies run side by side, one
* whose sine crosses zero at the sampling instant and one whose sine peaks
* there, so each path's held value gives its gain and phase:
* delay = -atan(held_sine/held_cosine)/w.
* The channels hold the charge that phi1e freezes on the summing nodes. Their
* capacitor voltages are read at 89.9 ns, after phi1e has opened and before
* phi1d opens: the input switches' charge, injected later, would move the
* capacitor voltages but not the held charge. The flash is read at the input
* network of its +Vref/4 comparator at the middle of the strobe's rising
* edge, which comes with phi1e's falling edge.

.include $ROOT/spice/flash.spice

* Supply
vsupply vdd 0 {vdd}
vground vss 0 0

* Sampling instant, the middle of phi1e's falling edge
.param t_sample=89.25e-9
.param f_signal=2.5e6
.param phase_zero={-360*f_signal*t_sample}

* Clocks, ideal pulses through 100 ohm, phi1e falling 1 ns before phi1d
vphi1e phi1e_s 0 pulse({vdd} 0 89n 0.5n 0.5n 200n 400n)
vphi1e_b phi1e_b_s 0 pulse(0 {vdd} 89n 0.5n 0.5n 200n 400n)
vphi1d phi1d_s 0 pulse({vdd} 0 90n 0.5n 0.5n 200n 400n)
vphi1d_b phi1d_b_s 0 pulse(0 {vdd} 90n 0.5n 0.5n 200n 400n)
vstrobe strobe_s 0 pulse(0 {vdd} 89n 0.5n 0.5n 80n 400n)
rphi1e phi1e_s phi1e 100
rphi1e_b phi1e_b_s phi1e_b 100
rphi1d phi1d_s phi1d 100
rphi1d_b phi1d_b_s phi1d_b 100
rstrobe strobe_s strobe 100

* Common mode and references through their source resistances
vcm vcm_s 0 0.9
rcm vcm_s vcm 10
vrefp vrefp_s 0 1.15
vrefn vrefn_s 0 0.65
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10

* Copy s: zero crossing at the sampling instant
vsps srcps 0 sin(0.9 0.625 {f_signal} 0 0 {phase_zero + 0.0})
vsns srcns 0 sin(0.9 -0.625 {f_signal} 0 0 {phase_zero + 0.0})
rsps srcps inps 50
rsns srcns inns 50
xms vss inps inns mps mns scaler_main
xsms vdd vss mps mns phi1d phi1d_b phi1e phi1e_b vcm m_sumps m_sumns m_csps m_csns m_cfps m_cfns sampler
xa0s vdd vss inps inns a0ps a0ns vss vss vss vss vss scaler_aux
xsa0s vdd vss a0ps a0ns phi1d phi1d_b phi1e phi1e_b vcm a0_sumps a0_sumns a0_csps a0_csns a0_cfps a0_cfns sampler
xa16s vdd vss inps inns a16ps a16ns vdd vss vss vss vss scaler_aux
xsa16s vdd vss a16ps a16ns phi1d phi1d_b phi1e phi1e_b vcm a16_sumps a16_sumns a16_csps a16_csns a16_cfps a16_cfns sampler
xa31s vdd vss inps inns a31ps a31ns vdd vdd vdd vdd vdd scaler_aux
xsa31s vdd vss a31ps a31ns phi1d phi1d_b phi1e phi1e_b vcm a31_sumps a31_sumns a31_csps a31_csns a31_cfps a31_cfns sampler
xfs vdd vss inps inns vrefp vrefn strobe f_m3s f_m1s f_p1s f_p3s flash

* Copy c: peak at the sampling instant
vspc srcpc 0 sin(0.9 0.625 {f_signal} 0 0 {phase_zero + 90.0})
vsnc srcnc 0 sin(0.9 -0.625 {f_signal} 0 0 {phase_zero + 90.0})
rspc srcpc inpc 50
rsnc srcnc innc 50
xmc vss inpc innc mpc mnc scaler_main
xsmc vdd vss mpc mnc phi1d phi1d_b phi1e phi1e_b vcm m_sumpc m_sumnc m_cspc m_csnc m_cfpc m_cfnc sampler
xa0c vdd vss inpc innc a0pc a0nc vss vss vss vss vss scaler_aux
xsa0c vdd vss a0pc a0nc phi1d phi1d_b phi1e phi1e_b vcm a0_sumpc a0_sumnc a0_cspc a0_csnc a0_cfpc a0_cfnc sampler
xa16c vdd vss inpc innc a16pc a16nc vdd vss vss vss vss scaler_aux
xsa16c vdd vss a16pc a16nc phi1d phi1d_b phi1e phi1e_b vcm a16_sumpc a16_sumnc a16_cspc a16_csnc a16_cfpc a16_cfnc sampler
xa31c vdd vss inpc innc a31pc a31nc vdd vdd vdd vdd vdd scaler_aux
xsa31c vdd vss a31pc a31nc phi1d phi1d_b phi1e phi1e_b vcm a31_sumpc a31_sumnc a31_cspc a31_csnc a31_cfpc a31_cfnc sampler
xfc vdd vss inpc innc vrefp vrefn strobe f_m3c f_m1c f_p1c f_p3c flash

* Nodes the readings need
.save v(m_csps) v(m_cfps) v(m_csns) v(m_cfns) v(m_sumps) v(m_sumns)
.save v(m_cspc) v(m_cfpc) v(m_csnc) v(m_cfnc) v(m_sumpc) v(m_sumnc)
.save v(a0_csps) v(a0_cfps) v(a0_csns) v(a0_cfns) v(a0_sumps) v(a0_sumns)
.save v(a0_cspc) v(a0_cfpc) v(a0_csnc) v(a0_cfnc) v(a0_sumpc) v(a0_sumnc)
.save v(a16_csps) v(a16_cfps) v(a16_csns) v(a16_cfns) v(a16_sumps) v(a16_sumns)
.save v(a16_cspc) v(a16_cfpc) v(a16_csnc) v(a16_cfnc) v(a16_sumpc) v(a16_sumnc)
.save v(a31_csps) v(a31_cfps) v(a31_csns) v(a31_cfns) v(a31_sumps) v(a31_sumns)
.save v(a31_cspc) v(a31_cfpc) v(a31_csnc) v(a31_cfnc) v(a31_sumpc) v(a31_sumnc)
.save v(xfs.sense_p1_p) v(xfs.sense_p1_n) v(xfc.sense_p1_p) v(xfc.sense_p1_n)

* Solver
.options klu

.control
set num_threads=1
* Resolve 1 ps, which is 20 uV at the zero crossing.
option reltol=1e-6
* Cap the step at 0.5 ns. Without a cap ngspice takes TSTEP, 1800 steps of 0.05 ns, while
* the sine needs no finer step and reltol refines the clock edges by itself.
tran 0.05n 90n 0 0.5n
* Put the record on a 0.05 ns grid: 89.25 ns is point 1785, 89.9 ns point 1798.
linearize
let w = 2*pi*2.5e6
let points = length(time)
if points = 1801
* Read the channels in hold and the flash at the strobe
  let h = ((v(m_csps) + v(m_cfps))/2 - v(m_sumps)) - ((v(m_csns) + v(m_cfns))/2 - v(m_sumns))
  let r_main_s = h[1798]
  let h = ((v(m_cspc) + v(m_cfpc))/2 - v(m_sumpc)) - ((v(m_csnc) + v(m_cfnc))/2 - v(m_sumnc))
  let r_main_c = h[1798]
  let h = ((v(a0_csps) + v(a0_cfps))/2 - v(a0_sumps)) - ((v(a0_csns) + v(a0_cfns))/2 - v(a0_sumns))
  let r_aux0_s = h[1798]
  let h = ((v(a0_cspc) + v(a0_cfpc))/2 - v(a0_sumpc)) - ((v(a0_csnc) + v(a0_cfnc))/2 - v(a0_sumnc))
  let r_aux0_c = h[1798]
  let h = ((v(a16_csps) + v(a16_cfps))/2 - v(a16_sumps)) - ((v(a16_csns) + v(a16_cfns))/2 - v(a16_sumns))
  let r_aux16_s = h[1798]
  let h = ((v(a16_cspc) + v(a16_cfpc))/2 - v(a16_sumpc)) - ((v(a16_csnc) + v(a16_cfnc))/2 - v(a16_sumnc))
  let r_aux16_c = h[1798]
  let h = ((v(a31_csps) + v(a31_cfps))/2 - v(a31_sumps)) - ((v(a31_csns) + v(a31_cfns))/2 - v(a31_sumns))
  let r_aux31_s = h[1798]
  let h = ((v(a31_cspc) + v(a31_cfpc))/2 - v(a31_sumpc)) - ((v(a31_csnc) + v(a31_cfnc))/2 - v(a31_sumnc))
  let r_aux31_c = h[1798]
  let h = v(xfs.sense_p1_p) - v(xfs.sense_p1_n)
  let r_flash_s = h[1785]
  let h = v(xfc.sense_p1_p) - v(xfc.sense_p1_n)
  let r_flash_c = h[1785]
* Delay of each path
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
else
  echo "error: the transient ended early, $&points points"
end
.endc
.end
