* Trim case: outer reading with the wrong code
* The +Vref/4 threshold moved by +140 mV lies at 265 mV, above the main
* reading at +Vref/2 (250 mV), which then comes with code 2, not 3. The
* decoder walk's input of 300 mV still comes with code 3.
.param fx_shift_p1=0.14
