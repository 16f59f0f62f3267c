* Trim case: inner threshold moved by -63 mV
* The +Vref/4 threshold at 62 mV still lies above the main reading at
* +Vref/16 (31.25 mV), so every reading comes with code 2 (design review R9).
.param fx_shift_p1=-0.063 fx_rb=9935.6
