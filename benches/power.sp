Hoksam power while converting
.include $ROOT/benches/stage_under_test.inc

* Full-scale sine, as in stage_sine
.param fsig=2.03125e6 amplitude=0.625
vinp_source vinp_source 0 sin(0.9 {amplitude} {fsig} 0 0 7)
vinn_source vinn_source 0 sin(0.9 {-amplitude} {fsig} 0 0 7)

.control
set num_threads=1
save i(vsupply) i(vrefp_source) i(vrefn_source) v(vdd)
tran 0.1n 2.4u 0 2n

* Average over eight periods after the start-up
let supply = -999
let refp = -999
let refn = -999
meas tran supply avg i(vsupply) from=0.8u to=2.4u
meas tran refp avg i(vrefp_source) from=0.8u to=2.4u
meas tran refn avg i(vrefn_source) from=0.8u to=2.4u
if supply = -999 | refp = -999 | refn = -999
  echo "error: a supply current is missing"
  quit 1
end

* Sum the power from the supply and from both references
let vsupply_value = v(vdd)[0]
let supply_mw = -supply*vsupply_value*1e3
let reference_mw = (-refp*1.15 - refn*0.65)*1e3
let total_mw = supply_mw + reference_mw
echo "supply_mw = $&supply_mw"
echo "reference_mw = $&reference_mw"
echo "total_mw = $&total_mw"
.endc
.end
