* Trim case: ratio beyond the low end of the range
* 3 rb/(ra + rb) = 1.0263 at rb = 10400 ohm: even code 0 leaves +0.99%,
* so the search clamps at code 0 and reports the end of the range.
.param fx_rb=10400
