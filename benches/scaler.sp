Scaler gain ratio over the trim codes
* Both scalers and the flash network on the same pins, driven through
* 50 ohm legs, outputs open (the samplers load them only with capacitance).
* For each code a DC sweep reads both channels' slopes from inputs of
* -0.25 V and +0.25 V, then the auxiliary Thevenin resistance from a 1 uA
* differential test current. Results pass between analyses as variables.

* Supply
vsupply vdd 0 {vdd}
vground vss 0 0

* Differential input at 0.9 V common mode, behind the 50 ohm legs
vdiff diff 0 dc 0
esrcp srcp 0 value={0.9 + v(diff)/2}
esrcn srcn 0 value={0.9 - v(diff)/2}
rsrcp srcp vinp 50
rsrcn srcn vinn 50

* Trim code
vtrim4 trim4 0 dc 0
vtrim3 trim3 0 dc 0
vtrim2 trim2 0 dc 0
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0

* Devices under test
xmain vss vinp vinn mainp mainn scaler_main
xaux vdd vss vinp vinn auxp auxn trim4 trim3 trim2 trim1 trim0 scaler_aux
xflash vss vinp vinn flashp flashn flash_input

* Differential test current, 1 uA per volt on vtest
vtest test 0 dc 0
btest auxn auxp i={1e-6*v(test)}

.control
set num_threads=1
* Resolve 0.001% of ratio, far below the 0.1% step.
option reltol=1e-6
op
let vdd_now = v(vdd)
set vdd_value = "$&vdd_now"
set errors = ( )
set thevenins = ( )
set shares = ( )
set loading = "missing"

* Codes, by the selected positive tap d<j> (code = 49 - j)
foreach j 49 48 47 46 45 44 43 42 41 40 39 38 37 36 35 34 33 32 31 30 29 28 27 26 25 24 23 22 21 20 19 18
  let code = 49 - $j
  let t4 = $vdd_value*floor(code/16)
  let t3 = $vdd_value*(floor(code/8) - 2*floor(code/16))
  let t2 = $vdd_value*(floor(code/4) - 2*floor(code/8))
  let t1 = $vdd_value*(floor(code/2) - 2*floor(code/4))
  let t0 = $vdd_value*(code - 2*floor(code/2))
  alter vtrim4 dc = $&t4
  alter vtrim3 dc = $&t3
  alter vtrim2 dc = $&t2
  alter vtrim1 dc = $&t1
  alter vtrim0 dc = $&t0
  dc vdiff -0.25 0.25 0.5 vtest 0 1 1
  * Take the slopes from points 0 and 1, the test current from point 2.
  let main = v(mainp) - v(mainn)
  let aux = v(auxp) - v(auxn)
  let error = 100*(3*(aux[1] - aux[0])/(main[1] - main[0]) - 1)
  let thevenin = (aux[2] - aux[0])/1e-6
  let tap = v(xaux.d$j)
  let sel = v(xaux.psel)
  let out = v(auxp)
  let share = 100*(tap[1] - sel[1])/(tap[1] - out[1])
  set errors = ( $errors $&error )
  set thevenins = ( $thevenins $&thevenin )
  set shares = ( $shares $&share )
  * Take the input loading at the middle code, pins against source.
  if $j = 33
    let pins = v(vinp) - v(vinn)
    let source = v(srcp) - v(srcn)
    let ratio = (pins[1] - pins[0])/(source[1] - source[0])
    set loading = "$&ratio"
  end
  let code_now = 49 - $j
  echo "progress: code $&code_now error $&error %"
end

* Collect the codes
let error_pct = vector(32)
let rth = vector(32)
let share_pct = vector(32)
let k = 0
foreach e $errors
  let error_pct[k] = $e
  let k = k + 1
end
let k = 0
foreach e $thevenins
  let rth[k] = $e
  let k = k + 1
end
let k = 0
foreach e $shares
  let share_pct[k] = $e
  let k = k + 1
end

* Steps and monotonicity
let steps = error_pct[1,31] - error_pct[0,30]
let step_max_pct = maximum(steps)
let step_min_pct = minimum(steps)
let monotonic = 0
if step_min_pct > 0
  let monotonic = 1
end

* Figures, none unless all 32 codes were read
if k = 32
  let ratio_code0_pct = error_pct[0]
  let ratio_code16_pct = error_pct[16]
  let ratio_code31_pct = error_pct[31]
  let thevenin_change_pct = 100*(maximum(rth) - minimum(rth))/rth[16]
  let thevenin_ohm = rth[16]/2
  let selector_share_pct = maximum(abs(share_pct))
  echo "ratio_code0_pct = $&ratio_code0_pct"
  echo "ratio_code16_pct = $&ratio_code16_pct"
  echo "ratio_code31_pct = $&ratio_code31_pct"
  echo "step_max_pct = $&step_max_pct"
  echo "step_min_pct = $&step_min_pct"
  echo "monotonic = $&monotonic"
  echo "thevenin_change_pct = $&thevenin_change_pct"
  echo "thevenin_ohm = $&thevenin_ohm"
  echo "selector_share_pct = $&selector_share_pct"
  echo "input_loading = $loading"
else
  echo "error: read $&k codes of 32"
end
.endc
.end
