OTA start-up from a supply ramp and from a held bias
* Two copies of the OTA in the clocked flip-around network with zero input.
* Copy r sees the supply ramp from 0 to vdd in 1 us. Copy h has its supply from
* the start while bench switches hold its reference at zero current (nbias at
* vss, pbias at vdd) until 1 us. A copy has started once its supply current stays
* within 1% and its output common mode within 10 mV of their final values, read
* at the end of every hold phase. The supply current stands for the bias, because
* the extracted OTA's devices have no names to probe.

* Supplies
vsupply_r vdd_r 0 pwl(0 0 1u {vdd})
vsupply_h vdd_h 0 {vdd}

* Clocks
vphi1 phi1_src 0 pulse(0 {vdd} 0 0.5n 0.5n 89.5n 200n)
vphi1b phi1b_src 0 pulse({vdd} 0 0 0.5n 0.5n 89.5n 200n)
vphi2 phi2_src 0 pulse(0 {vdd} 100n 0.5n 0.5n 89.5n 200n)
vphi2b phi2b_src 0 pulse({vdd} 0 100n 0.5n 0.5n 89.5n 200n)
rphi1_r phi1_src phi1_r 100
rphi1b_r phi1b_src phi1_b_r 100
rphi2_r phi2_src phi2_r 100
rphi2b_r phi2b_src phi2_b_r 100
rphi1_h phi1_src phi1_h 100
rphi1b_h phi1b_src phi1_b_h 100
rphi2_h phi2_src phi2_h 100
rphi2b_h phi2b_src phi2_b_h 100

* Common mode and zero input for each copy
vcm_src vcm_src 0 0.9
rcm_r vcm_src vcm_r 2k
xcm_decouple_r vcm_r 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
rcm_h vcm_src vcm_h 2k
xcm_decouple_h vcm_h 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
rin_a_r vcm_src in_a_r 50
rin_b_r vcm_src in_b_r 50
rin_a_h vcm_src in_a_h 50
rin_b_h vcm_src in_b_h 50

* Transmission gate
.subckt bench_switch a b on on_b vdd
xn a on b 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp a on_b b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

* Copy r, supply ramp
* Hold network, side a (summing node on inn, Cf to outp)
xcs_a_r sum_a_r cs_a_r sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcf_a_r sum_a_r cf_a_r sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xsum_a_r sum_a_r vcm_r phi1_r phi1_b_r vdd_r bench_switch
xsample_cs_a_r cs_a_r in_a_r phi1_r phi1_b_r vdd_r bench_switch
xsample_cf_a_r cf_a_r in_a_r phi1_r phi1_b_r vdd_r bench_switch
xhold_cs_a_r cs_a_r vcm_r phi2_r phi2_b_r vdd_r bench_switch
xhold_cf_a_r cf_a_r outp_r phi2_r phi2_b_r vdd_r bench_switch
xhold_sum_a_r sum_a_r inn_r phi2_r phi2_b_r vdd_r bench_switch
xreset_a_r inn_r vcm_r phi1_r phi1_b_r vdd_r bench_switch
xload_switch_a_r outp_r load_a_r phi2_r phi2_b_r vdd_r bench_switch
xload_a_r load_a_r 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* Hold network, side b (summing node on inp, Cf to outn)
xcs_b_r sum_b_r cs_b_r sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcf_b_r sum_b_r cf_b_r sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xsum_b_r sum_b_r vcm_r phi1_r phi1_b_r vdd_r bench_switch
xsample_cs_b_r cs_b_r in_b_r phi1_r phi1_b_r vdd_r bench_switch
xsample_cf_b_r cf_b_r in_b_r phi1_r phi1_b_r vdd_r bench_switch
xhold_cs_b_r cs_b_r vcm_r phi2_r phi2_b_r vdd_r bench_switch
xhold_cf_b_r cf_b_r outn_r phi2_r phi2_b_r vdd_r bench_switch
xhold_sum_b_r sum_b_r inp_r phi2_r phi2_b_r vdd_r bench_switch
xreset_b_r inp_r vcm_r phi1_r phi1_b_r vdd_r bench_switch
xload_switch_b_r outn_r load_b_r phi2_r phi2_b_r vdd_r bench_switch
xload_b_r load_b_r 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xshort_r outp_r outn_r phi1_r phi1_b_r vdd_r bench_switch

* Wire loads (estimated) and bottom plates
c_wire_sum_a_r sum_a_r 0 10f
c_wire_sum_b_r sum_b_r 0 10f
c_wire_outp_r outp_r 0 20f
c_wire_outn_r outn_r 0 20f
c_bottom_cs_a_r cs_a_r 0 12.5f
c_bottom_cs_b_r cs_b_r 0 12.5f
c_bottom_cf_a_r cf_a_r 0 12.5f
c_bottom_cf_b_r cf_b_r 0 12.5f

xdut_r vdd_r 0 inp_r inn_r outp_r outn_r vcm_r phi1_r phi1_b_r phi2_r phi2_b_r ota

* Copy h, reference held until 1 us
* Hold network, side a (summing node on inn, Cf to outp)
xcs_a_h sum_a_h cs_a_h sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcf_a_h sum_a_h cf_a_h sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xsum_a_h sum_a_h vcm_h phi1_h phi1_b_h vdd_h bench_switch
xsample_cs_a_h cs_a_h in_a_h phi1_h phi1_b_h vdd_h bench_switch
xsample_cf_a_h cf_a_h in_a_h phi1_h phi1_b_h vdd_h bench_switch
xhold_cs_a_h cs_a_h vcm_h phi2_h phi2_b_h vdd_h bench_switch
xhold_cf_a_h cf_a_h outp_h phi2_h phi2_b_h vdd_h bench_switch
xhold_sum_a_h sum_a_h inn_h phi2_h phi2_b_h vdd_h bench_switch
xreset_a_h inn_h vcm_h phi1_h phi1_b_h vdd_h bench_switch
xload_switch_a_h outp_h load_a_h phi2_h phi2_b_h vdd_h bench_switch
xload_a_h load_a_h 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* Hold network, side b (summing node on inp, Cf to outn)
xcs_b_h sum_b_h cs_b_h sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcf_b_h sum_b_h cf_b_h sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xsum_b_h sum_b_h vcm_h phi1_h phi1_b_h vdd_h bench_switch
xsample_cs_b_h cs_b_h in_b_h phi1_h phi1_b_h vdd_h bench_switch
xsample_cf_b_h cf_b_h in_b_h phi1_h phi1_b_h vdd_h bench_switch
xhold_cs_b_h cs_b_h vcm_h phi2_h phi2_b_h vdd_h bench_switch
xhold_cf_b_h cf_b_h outn_h phi2_h phi2_b_h vdd_h bench_switch
xhold_sum_b_h sum_b_h inp_h phi2_h phi2_b_h vdd_h bench_switch
xreset_b_h inp_h vcm_h phi1_h phi1_b_h vdd_h bench_switch
xload_switch_b_h outn_h load_b_h phi2_h phi2_b_h vdd_h bench_switch
xload_b_h load_b_h 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xshort_h outp_h outn_h phi1_h phi1_b_h vdd_h bench_switch

* Wire loads (estimated) and bottom plates
c_wire_sum_a_h sum_a_h 0 10f
c_wire_sum_b_h sum_b_h 0 10f
c_wire_outp_h outp_h 0 20f
c_wire_outn_h outn_h 0 20f
c_bottom_cs_a_h cs_a_h 0 12.5f
c_bottom_cs_b_h cs_b_h 0 12.5f
c_bottom_cf_a_h cf_a_h 0 12.5f
c_bottom_cf_b_h cf_b_h 0 12.5f

xdut_h vdd_h 0 inp_h inn_h outp_h outn_h vcm_h phi1_h phi1_b_h phi2_h phi2_b_h ota
vhold hold 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vhold_b hold_b 0 pwl(0 0 1u 0 1.001u {vdd})
xhold_n xdut_h.nbias hold 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold_p xdut_h.pbias hold_b vdd_h vdd_h sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
save outp_r outn_r outp_h outn_h vsupply_r#branch vsupply_h#branch
* Cap the step at 5 ns, as TSTEP alone would force 70000 steps. The clock edges and the
* ramp's corners are breakpoints, and reltol refines the steps around them.
tran 0.2n 14u 0 5n
let ocm_r = (v(outp_r)+v(outn_r))/2
let ocm_h = (v(outp_h)+v(outn_h))/2
let isupply_r = -i(vsupply_r)
let isupply_h = -i(vsupply_h)

* Final values from the last hold
meas tran fin_ir find isupply_r at=13.988u
meas tran fin_ih find isupply_h at=13.988u
meas tran fin_cr find ocm_r at=13.988u
meas tran fin_ch find ocm_h at=13.988u
echo "final supply currents $&fin_ir $&fin_ih, output common modes $&fin_cr $&fin_ch"

* Last hold that misses either bound
let last_r = 0
let last_h = 0
let k = 0
while k < 70
  let tm = 188e-9 + 200e-9*k
  meas tran ir find isupply_r at=$&tm
  meas tran ih find isupply_h at=$&tm
  meas tran cr find ocm_r at=$&tm
  meas tran ch find ocm_h at=$&tm
  if (abs(ir - fin_ir) > 0.01*abs(fin_ir)) | (abs(cr - fin_cr) > 0.01)
    let last_r = tm
  end
  if (abs(ih - fin_ih) > 0.01*abs(fin_ih)) | (abs(ch - fin_ch) > 0.01)
    let last_h = tm
  end
  unlet ir ih cr ch
  let k = k + 1
end
* Started means settled well before the end of the run
if (last_r < 12e-6) & (last_h < 12e-6) & (abs(fin_ir) > 1e-6) & (abs(fin_ih) > 1e-6) & (abs(fin_cr - 0.9) < 0.1) & (abs(fin_ch - 0.9) < 0.1)
  let start_ramp_us = (last_r + 200e-9)*1e6
  let start_release_us = (last_h + 200e-9 - 1e-6)*1e6
  let time_us = max(start_ramp_us, start_release_us)
  echo "start_ramp_us = $&start_ramp_us"
  echo "start_release_us = $&start_release_us"
  echo "time_us = $&time_us"
else
  echo "ERROR: a copy did not start (last misses $&last_r $&last_h)"
end
.endc
.end
