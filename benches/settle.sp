Hoksam residue settling
.include $ROOT/benches/stage_under_test.inc

* Input legs about 0.9 V, one differential value a conversion
* Steps come 10 ns into phi1 with 1 ns edges, one line a change of input.
*   periods 0 to 7    -1.25 V   warm-up, the last one the settled reading of -1.25 V
*   periods 8 to 11   +1.25 V   auxiliary step up from full scale, settled after three more
*   period 12         -1.51 V   beyond full scale (-1.5 V at the pins)
*   periods 13 to 15  +0.35 V   main channel, code 3, after beyond full scale
*   periods 16 to 18  -0.10 V   main channel, code 2, after code 3
*   period 19         +1.51 V   beyond full scale
*   period 20         -1.25 V   auxiliary step down after beyond full scale, against period 7
*   periods 21 to 26  +1.25 V   stretched hold
*   periods 27 to 32  -1.25 V   stretched hold
* Each step's settled reading comes after at least two quiet conversions at its input, as the
* common-mode feedback carries about half of a conversion's memory into the next one.
* The warm-up is 8 periods. The common-mode feedback starts with its output common mode
* about 0.5 V high, the excess halves each period, and the drawn OTA turns it into residue
* at about 1.6 uV a mV, so the start leaves about 3 uV after 8 periods (about 25 uV after 5).
vinp_source vinp_source 0 pwl(
+ 0 0.2750
+ 1610n 0.2750 1611n 1.5250
+ 2410n 1.5250 2411n 0.1450
+ 2610n 0.1450 2611n 1.0750
+ 3210n 1.0750 3211n 0.8500
+ 3810n 0.8500 3811n 1.6550
+ 4010n 1.6550 4011n 0.2750
+ 4210n 0.2750 4211n 1.5250
+ 5410n 1.5250 5411n 0.2750 )
vinn_source vinn_source 0 pwl(
+ 0 1.5250
+ 1610n 1.5250 1611n 0.2750
+ 2410n 0.2750 2411n 1.6550
+ 2610n 1.6550 2611n 0.7250
+ 3210n 0.7250 3211n 0.9500
+ 3810n 0.9500 3811n 0.1450
+ 4010n 0.1450 4011n 1.5250
+ 4210n 1.5250 4211n 0.2750
+ 5410n 0.2750 5411n 1.5250 )

* Stretched holds
* Clamp phi1 low and phi2 high from 50 ns into the holds of periods 21 and 27 for five periods,
* so each of those holds lasts 1090 ns and gives its 89 ns value and its final one.
vstretch stretch 0 pwl(0 0 4350n 0 4351n 1 5350n 1 5351n 0 5550n 0 5551n 1 6550n 1 6551n 0)
s_hold_phi1 phi1 0 stretch 0 clock_hold
s_hold_phi2 phi2 vdd stretch 0 clock_hold
s_hold_phi2b phi2b 0 stretch 0 clock_hold
.model clock_hold sw vt=0.5 vh=0.1 ron=0.1 roff=1e12

.control
set num_threads=1
* Tighten reltol, because the error sought is a few uV between two conversions.
* At the default 1e-3 two conversions at one input differed by up to 48 uV at tt.
option reltol=1e-4
save v(voutp) v(voutn)
* Cap the step at 5 ns. Near 89 ns the slow corner still settles by about 4 uV a ns,
* which 5 ns steps follow within 5 uV.
tran 0.1n 6590n 0 5n
let residue_output = v(voutp) - v(voutn)

* Read 89.5 ns into a hold
define reading(k) k*200n + 189.5n

* Compare each step's conversion with its input's settled one
* Each line gives the input before, the input, the step's period and the settled period.
let worst = -1
compose before values (-1.25) (-1.51) 0.35 1.51
compose after values 1.25 0.35 (-0.1) (-1.25)
compose stepped_period values 8 13 16 20
compose settled_period values 11 15 18 7
let index = 0
while index < 4
  let tstep = reading(stepped_period[index])
  let tsettled = reading(settled_period[index])
  let stepped = 999
  let settled = 999
  meas tran stepped find residue_output at=tstep
  meas tran settled find residue_output at=tsettled
  let kstep = stepped_period[index]
  if stepped = 999 | settled = 999
    echo "error: a reading of period $&kstep is missing"
    quit 1
  end
  let from = before[index]
  let to = after[index]
  let error = abs(stepped - settled)*1e6
  echo "step $&from V to $&to V period $&kstep residue $&settled V error $&error uV"
  if error > worst
    let worst = error
  end
  let index = index + 1
end
if worst < 0
  echo "error: no step reading"
  quit 1
end

* Compare 89 ns into each stretched hold with its end
let stretched_worst = -1
foreach kstretch 21 27
  let tnominal = $kstretch*200n + 189.5n
  let tfinal = $kstretch*200n + 1189n
  let nominal = 999
  let final = 999
  meas tran nominal find residue_output at=tnominal
  meas tran final find residue_output at=tfinal
  if nominal = 999 | final = 999
    echo "error: a stretched reading of period $kstretch is missing"
    quit 1
  end
  let error = abs(nominal - final)*1e6
  echo "stretched hold of period $kstretch residue $&final V error $&error uV"
  if error > stretched_worst
    let stretched_worst = error
  end
end
if stretched_worst < 0
  echo "error: no stretched reading"
  quit 1
end
echo "error_uv = $&worst"
echo "stretched_error_uv = $&stretched_worst"

* Write the residue for the datasheet's settling plot
wrdata settle.dat residue_output
.endc
.end
