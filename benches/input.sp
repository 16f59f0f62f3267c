Hoksam input pins
* The scalers and the four flash input networks load the pins as in the stage. The samplers
* and the comparators load them with capacitance only, so they are left out of this DC bench.
.include $ROOT/benches/stage_fixture.inc

* Source at 0.9 V common mode, behind the fixture's 50 ohm legs
vinp_source vinp_source 0 dc 0.9
vinn_source vinn_source 0 dc 0.9

* Stage input network at the middle trim code
xscale_main 0 vinp vinn main_inp main_inn scaler_main
xscale_aux vdd 0 vinp vinn aux_inp aux_inn trim4 trim3 trim2 trim1 trim0 scaler_aux
xsignal_p3 0 vinp vinn sense_p3_p sense_p3_n flash_input
xsignal_p1 0 vinp vinn sense_p1_p sense_p1_n flash_input
xsignal_m1 0 vinp vinn sense_m1_p sense_m1_n flash_input
xsignal_m3 0 vinp vinn sense_m3_p sense_m3_n flash_input

.control
set num_threads=1
option reltol=1e-6
let full_scale = 1.25

* Common-mode current of both pins at zero input
* Keep each reading in a variable, because each op starts a new plot.
op
let reading = -(i(vinp_source) + i(vinn_source))
set cm_current = "$&reading"

* Pins at positive full scale
alter vinp_source dc = 0.9 + full_scale/2
alter vinn_source dc = 0.9 - full_scale/2
op
let reading = v(vinp) - v(vinn)
set pins_high = "$&reading"
let reading = (i(vinn_source) - i(vinp_source))/2
set current_high = "$&reading"

* Pins at negative full scale
alter vinp_source dc = 0.9 - full_scale/2
alter vinn_source dc = 0.9 + full_scale/2
op
let reading = v(vinp) - v(vinn)
set pins_low = "$&reading"
let reading = (i(vinn_source) - i(vinp_source))/2
set current_low = "$&reading"

* Check the readings
* Stop on a missing or reversed reading rather than print a wrong figure.
if $pins_high <= 0 | $pins_low >= 0 | $current_high <= 0 | $current_low >= 0 | $cm_current <= 0
  echo "error: the input readings are missing or have the wrong sign"
  quit 1
end

* Resistance and loss over the full-scale swing
let resistance_kohm = ($pins_high - $pins_low)/($current_high - $current_low)/1000
let loss_pct = (1 - ($pins_high - $pins_low)/(2*full_scale))*100
let cm_current_ua = $cm_current*1e6
echo "pins at full scale: $pins_high V and $pins_low V from +-$&full_scale V at the source"
echo "input_resistance_kohm = $&resistance_kohm"
echo "cm_current_ua = $&cm_current_ua"
echo "loss_pct = $&loss_pct"
.endc
.end
