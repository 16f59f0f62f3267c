* Trim case: an even-order error in the main channel
* The main residue rises by 13 uV at +-31.25 mV of input, so the intercept of
* the code-2 readings lies 13 uV above the residue at zero input. Trimmed and
* recalibrated at the same conditions, the recalibration must leave no step.
.param fx_rb=9935.6 fx_off_main=0.0005 fx_off_aux=-0.001 fx_even_main=13u
