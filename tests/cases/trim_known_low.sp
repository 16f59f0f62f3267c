* Trim case: known ratio, aux gain 0.43% low
* 3 rb/(ra + rb) = 0.99570 at rb = 9935.6 ohm, so code 20 leaves -0.032%
* and code 21 +0.068%: the search keeps code 20.
.param fx_rb=9935.6 fx_off_main=1.5m fx_off_aux=-3m
