* Trim start of the stage
* The common-mode feedback node has no DC path, so the operating point
* would set it through gmin; start it where the transient settles.
.ic v(xdut.xamp.cmfb)=0.7

* Solve the stage's transients with KLU, which ran a session's readings about twice as fast
* with readings within 8 uV of the default solver's. The tests' behavioural stand-in stops
* on a small time step under KLU, so it keeps the default solver.
.options klu
