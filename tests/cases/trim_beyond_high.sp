* Trim case: ratio beyond the high end of the range
* 3 rb/(ra + rb) = 0.9764 at rb = 9650 ohm: even code 31 leaves -0.90%,
* so the search clamps at code 31 and reports the end of the range.
.param fx_rb=9650
