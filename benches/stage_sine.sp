Hoksam stage on a full-scale sine
.include $ROOT/benches/stage_under_test.inc

* Full-scale sine, 13 cycles in 32 samples
* Set the phase so that the first recorded sample (about 490.5 ns) sits 1/64 of a cycle past a zero crossing.
.param fsig=2.03125e6 amplitude=0.625
.param phase_deg={(1/64 - fsig*490.5e-9)*360}
vinp_source vinp_source 0 sin(0.9 {amplitude} {fsig} 0 0 {phase_deg})
vinn_source vinn_source 0 sin(0.9 {-amplitude} {fsig} 0 0 {phase_deg})

.control
set num_threads=1
save v(voutp) v(voutn) v(code2) v(code1) v(code0) v(aux_flag) v(xdut.main_csp) v(xdut.main_csn) v(xdut.main_cfp) v(xdut.main_cfn) v(xdut.phi1e) v(vinp_source) v(vinn_source)
tran 0.1n 6.83u 0 2n

* Record 32 samples from the third period on
let samples = 32
let first_period = 400n
let vhalf = 0.9
set recordfile = stage_sine.dat
source $ROOT/benches/stage_record.ctl
.endc
.end
