*ng_script
* Stage record loop
* Needs samples, first_period, vhalf and recordfile set by the deck, after its transient.

* Find the first recorded sampling edge
* Read the held input at the falling edge of phi1e, where the top plates are still at vcm.
* Later, as phi1d falls, the top plates follow the bottom ones through their parasitic, so the
* voltage across the capacitors no longer equals the charge that the channel holds.
let tfirst = -1
meas tran tfirst when v(xdut.phi1e)=vhalf fall=3
if tfirst < first_period
  echo "error: phi1e edge of the first recorded period not found"
  quit 1
end

* Form the differential signals
let held_bottom = (v(xdut.main_csp) - v(xdut.main_csn) + v(xdut.main_cfp) - v(xdut.main_cfn))/2
let applied_input = v(vinp_source) - v(vinn_source)
let residue_output = v(voutp) - v(voutn)

* Read each sample
echo "sample held residue code flag applied" > $recordfile
let k = 0
while k < samples
  let tsample = tfirst + k*200n
  let thold = first_period + k*200n + 189.5n
  let tcode = first_period + (k+1)*200n + 20n

  * Clear every reading, as a failed meas keeps its old value
  let held = 999
  let residue = 999
  let bit2 = 999
  let bit1 = 999
  let bit0 = 999
  let flag = 999
  let applied = 999

  * Take the held input on the main bottom plates, the residue and the registered code
  meas tran held find held_bottom at=tsample
  meas tran applied find applied_input at=tsample
  meas tran residue find residue_output at=thold
  meas tran bit2 find v(code2) at=tcode
  meas tran bit1 find v(code1) at=tcode
  meas tran bit0 find v(code0) at=tcode
  meas tran flag find v(aux_flag) at=tcode
  if held = 999 | residue = 999 | bit2 = 999 | bit1 = 999 | bit0 = 999 | flag = 999 | applied = 999
    echo "error: a reading of sample $&k is missing"
    quit 1
  end

  * Write one row
  let code = 4*(bit2 gt vhalf) + 2*(bit1 gt vhalf) + (bit0 gt vhalf)
  let aux = flag gt vhalf
  echo "$&k $&held $&residue $&code $&aux $&applied" >> $recordfile
  let k = k + 1
end
echo "records = $&samples"
