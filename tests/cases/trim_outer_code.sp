* Trim case: outer reading with the wrong code
* The +Vref/4 threshold moved by +200 mV lies at 325 mV, above the main
* reading at +Vref/2 (250 mV), which then comes with code 2, not 3.
.param fx_shift_p1=0.2
