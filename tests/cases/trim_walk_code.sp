* Trim case: decoder walk with the wrong code
* The +Vref/4 threshold moved by +200 mV lies at 325 mV, above the walk's
* input of 300 mV, which then comes with code 2, not 3.
.param fx_shift_p1=0.2
