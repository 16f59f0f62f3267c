* Trim case: garbled reading
* code1 sits at mid-supply, neither a 0 nor a 1.
.param fx_garble=1
