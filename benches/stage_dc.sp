Hoksam stage on a 33-step staircase
.include $ROOT/benches/stage_under_test.inc

* Staircase from -1.25 V to +1.25 V
* Step 78.125 mV each period, 10 ns after phi1 rises, with 1 ns edges.
vinp_source vinp_source 0 pwl(
+ 0n 0.275000 610n 0.275000 611n 0.314063 810n 0.314063 811n 0.353125 1010n 0.353125
+ 1011n 0.392188 1210n 0.392188 1211n 0.431250 1410n 0.431250 1411n 0.470313 1610n 0.470313
+ 1611n 0.509375 1810n 0.509375 1811n 0.548438 2010n 0.548438 2011n 0.587500 2210n 0.587500
+ 2211n 0.626563 2410n 0.626563 2411n 0.665625 2610n 0.665625 2611n 0.704688 2810n 0.704688
+ 2811n 0.743750 3010n 0.743750 3011n 0.782813 3210n 0.782813 3211n 0.821875 3410n 0.821875
+ 3411n 0.860938 3610n 0.860938 3611n 0.900000 3810n 0.900000 3811n 0.939063 4010n 0.939063
+ 4011n 0.978125 4210n 0.978125 4211n 1.017187 4410n 1.017187 4411n 1.056250 4610n 1.056250
+ 4611n 1.095312 4810n 1.095312 4811n 1.134375 5010n 1.134375 5011n 1.173437 5210n 1.173437
+ 5211n 1.212500 5410n 1.212500 5411n 1.251562 5610n 1.251562 5611n 1.290625 5810n 1.290625
+ 5811n 1.329687 6010n 1.329687 6011n 1.368750 6210n 1.368750 6211n 1.407812 6410n 1.407812
+ 6411n 1.446875 6610n 1.446875 6611n 1.485937 6810n 1.485937 6811n 1.525000 )
vinn_source vinn_source 0 pwl(
+ 0n 1.525000 610n 1.525000 611n 1.485937 810n 1.485937 811n 1.446875 1010n 1.446875
+ 1011n 1.407812 1210n 1.407812 1211n 1.368750 1410n 1.368750 1411n 1.329687 1610n 1.329687
+ 1611n 1.290625 1810n 1.290625 1811n 1.251562 2010n 1.251562 2011n 1.212500 2210n 1.212500
+ 2211n 1.173437 2410n 1.173437 2411n 1.134375 2610n 1.134375 2611n 1.095312 2810n 1.095312
+ 2811n 1.056250 3010n 1.056250 3011n 1.017187 3210n 1.017187 3211n 0.978125 3410n 0.978125
+ 3411n 0.939063 3610n 0.939063 3611n 0.900000 3810n 0.900000 3811n 0.860938 4010n 0.860938
+ 4011n 0.821875 4210n 0.821875 4211n 0.782813 4410n 0.782813 4411n 0.743750 4610n 0.743750
+ 4611n 0.704688 4810n 0.704688 4811n 0.665625 5010n 0.665625 5011n 0.626563 5210n 0.626563
+ 5211n 0.587500 5410n 0.587500 5411n 0.548438 5610n 0.548438 5611n 0.509375 5810n 0.509375
+ 5811n 0.470313 6010n 0.470313 6011n 0.431250 6210n 0.431250 6211n 0.392188 6410n 0.392188
+ 6411n 0.353125 6610n 0.353125 6611n 0.314063 6810n 0.314063 6811n 0.275000 )

.control
set num_threads=1
save v(voutp) v(voutn) v(code2) v(code1) v(code0) v(aux_flag) v(xdut.main_csp) v(xdut.main_csn) v(xdut.main_cfp) v(xdut.main_cfn) v(xdut.phi1e) v(vinp_source) v(vinn_source)
tran 0.1n 7.03u 0 2n

* Record 33 steps from the third period on
let samples = 33
let first_period = 400n
let vhalf = 0.9
set recordfile = stage_dc.dat
source $ROOT/benches/stage_record.ctl
.endc
.end
