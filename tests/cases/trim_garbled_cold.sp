* Trim case: a die whose code1 output garbles below 0 C
* It trims at 27 C, and a reading at -40 C finds code1 at mid-supply.
.param fx_rb=9935.6 fx_off_main=-0.001 fx_off_aux=0.002 fx_garble_below=0
