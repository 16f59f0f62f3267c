* Trim bench around the stage
* The trim procedure loads this once with the kit's header and the stage, then alters
* the sources between readings, so the inputs, trim pins and force_aux stay DC sources.

* Input at 0.9 V common mode
vinp_source vinp_source 0 dc 0.9
vinn_source vinn_source 0 dc 0.9

* Supply, references, clocks and pins
.include $ROOT/benches/stage_fixture.inc

* Stage under trim with its loads
xdut vdd 0 vinp vinn vrefp vrefn phi1 phi2 trim4 trim3 trim2 trim1 trim0 force_aux rst_n
+ voutp voutn code2 code1 code0 aux_flag hoksam
xnext voutp voutn phi2 phi2b vdd 0 next_stage
xregisters code2 code1 code0 aux_flag 0 register_loads

* Nodes the readings need
.save v(voutp) v(voutn) v(code2) v(code1) v(code0) v(aux_flag)
