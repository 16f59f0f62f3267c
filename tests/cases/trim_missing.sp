* Trim case: missing reading
* The stand-in breaks 300 ns into the first transient, so the first
* reading never reaches its hold phase.
.param fx_fail_time=300n
