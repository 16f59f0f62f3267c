* Trim case: channel offsets that drift, the auxiliary one more
* From 27 C to -40 C the main channel's residue offset moves by +134 uV and the
* auxiliary one's by -335 uV, with no gain drift, so the field recalibration
* must leave no step. The auxiliary offset also moves by 20 uV a trim code, as
* on the stage, so a reading at another code than the trimmed one shows.
.param fx_rb=9935.6 fx_off_main=-0.001 fx_off_aux=0.002
.param fx_drift_main=-2u fx_drift_aux=5u fx_off_aux_code=20u
