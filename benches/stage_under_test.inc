* Stage under test

* Solver
* KLU takes about 40% less time than the default solver on the whole stage, and the records
* agree within 10 uV.
* No stage deck runs .noise, which KLU breaks.
.options klu

* Stage and the levels above its leaf blocks
.include $ROOT/spice/flash.spice
.include $ROOT/spice/decoder_io.spice
.include $ROOT/spice/hoksam.spice
.include $ROOT/benches/stage_fixture.inc

* Stage with its loads
xdut vdd 0 vinp vinn vrefp vrefn phi1 phi2 trim4 trim3 trim2 trim1 trim0 force_aux rst_n
+ voutp voutn code2 code1 code0 aux_flag hoksam
xnext voutp voutn phi2 phi2b vdd 0 next_stage
xregisters code2 code1 code0 aux_flag 0 register_loads
* Start the CMFB node near its settled level, as the operating point would leave it where gmin puts it.
.ic v(xdut.xamp.cmfb)=0.7
