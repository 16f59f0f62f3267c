*ng_script
* Stage record loop
* Needs samples, first_period, vhalf and recordfile set by the deck, after its transient.

* Find the first recorded sampling edge
let tfirst = -1
meas tran tfirst when v(xdut.phi1d)=vhalf fall=3
if tfirst < first_period
  echo "error: phi1d edge of the first recorded period not found"
  quit 1
end

* Read each sample
echo "sample held residue code flag applied" > $recordfile
let k = 0
while k < samples
  let tsample = tfirst + k*200n
  let thold = first_period + k*200n + 189.5n
  let tcode = first_period + (k+1)*200n + 20n

  * Clear every reading, as a failed meas keeps its old value
  let held = 999
  let held_top = 999
  let residue = 999
  let bit2 = 999
  let bit1 = 999
  let bit0 = 999
  let flag = 999
  let applied = 999

  * Take the held input across the main Cs, the residue and the registered code
  meas tran held find v(xdut.main_csp,xdut.main_csn) at=tsample
  meas tran held_top find v(xdut.main_sump,xdut.main_sumn) at=tsample
  meas tran applied find v(vinp_source,vinn_source) at=tsample
  meas tran residue find v(voutp,voutn) at=thold
  meas tran bit2 find v(code2) at=tcode
  meas tran bit1 find v(code1) at=tcode
  meas tran bit0 find v(code0) at=tcode
  meas tran flag find v(aux_flag) at=tcode
  if held = 999 | held_top = 999 | residue = 999 | bit2 = 999 | bit1 = 999 | bit0 = 999 | flag = 999 | applied = 999
    echo "error: a reading of sample $&k is missing"
    quit 1
  end

  * Write one row
  let across = held - held_top
  let code = 4*(bit2 > vhalf) + 2*(bit1 > vhalf) + (bit0 > vhalf)
  let aux = flag > vhalf
  echo "$&k $&across $&residue $&code $&aux $&applied" >> $recordfile
  let k = k + 1
end
echo "records = $&samples"
