* Trim case: known ratio, aux gain 0.47% low
* 3 rb/(ra + rb) = 0.99523 at rb = 9928.6 ohm, so code 20 leaves -0.079%
* and code 21 +0.021%: the search moves to the upper neighbour, code 21.
.param fx_rb=9928.6
