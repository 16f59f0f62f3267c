* Trim case: channel offsets that drift, the main one more
* From 27 C to -40 C the main channel's residue offset moves by -335 uV and the
* auxiliary one's by +134 uV, with no gain drift, so the field recalibration
* must leave no step.
.param fx_rb=9935.6 fx_off_main=0.0015 fx_off_aux=-0.003
.param fx_drift_main=5u fx_drift_aux=-2u
