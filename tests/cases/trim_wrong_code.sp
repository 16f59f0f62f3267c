* Trim case: reading with the wrong code
* The +Vref/4 threshold moved by -100 mV lies at 25 mV, below the main
* reading at +Vref/16 (31.25 mV), which then comes with code 3.
.param fx_shift_p1=-0.1
