* Trim case: trimmed at 27 C, measured at -40 C
* ra has tc1 = 1e-4, so at -40 C it is 0.67% lower and the ratio
* 3 rb/(ra + rb) rises by 0.447% of its value over the trimmed one.
.param fx_rb=9935.6 fx_tc=1e-4
