Hoksam residue settling
.include $ROOT/benches/stage_under_test.inc

* Stretch the hold phase to 990 ns, so one run gives both the 90 ns value and the final one.
.param period=1100n hold=989.5n

* Full-scale steps, alternating each period
* Inputs of -1.25 V and +1.25 V give residues of -0.333 V and +0.333 V from the reset outputs.
vinp_source vinp_source 0 pulse(0.275 1.525 {period+10n} 1n 1n {period-1n} {2*period})
vinn_source vinn_source 0 pulse(1.525 0.275 {period+10n} 1n 1n {period-1n} {2*period})

.control
set num_threads=1
* Tighten reltol, because the error sought is 250 uV on a 333 mV step.
option reltol=1e-5
save v(voutp) v(voutn)
* Cap the step at 5 ns. With 1 ns most of the run went to the flat end of each long hold.
* Near 89 ns the slow corner still settles by about 4 uV a ns, which 5 ns steps follow within 5 uV.
tran 0.1n 4.4u 0 5n

* Compare 89 ns into each hold with its end
let residue_output = v(voutp) - v(voutn)
let worst = -1
let k = 2
while k < 4
  let tnominal = k*1100n + 189.5n
  let tfinal = k*1100n + 1089n
  let nominal = 999
  let final = 999
  meas tran nominal find residue_output at=tnominal
  meas tran final find residue_output at=tfinal
  if nominal = 999 | final = 999
    echo "error: a settling reading of period $&k is missing"
    quit 1
  end
  let error = abs(nominal - final)*1e6
  echo "period $&k residue $&final V error $&error uV"
  if error > worst
    let worst = error
  end
  let k = k + 1
end
if worst < 0
  echo "error: no settling reading"
  quit 1
end
echo "error_uv = $&worst"

* Write the residue for the datasheet's settling plot
wrdata settle.dat residue_output
.endc
.end
