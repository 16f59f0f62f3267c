* Trim start of the stage
* The common-mode feedback node has no DC path, so the operating point
* would set it through gmin; start it where the transient settles.
.ic v(xdut.xamp.cmfb)=0.7
