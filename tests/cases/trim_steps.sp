* Trim case: offsets that follow the reference
* Each outer code has its own residue offset, and the one at D = +1 in the
* auxiliary channel drifts by 10 uV/C, so the steps at the four thresholds
* differ in size and sign, and only the p3 step moves away from 27 C.
.param fx_rb=9935.6 fx_off_main=0.0015 fx_off_aux=-0.003
.param fx_off_main_neg=0.0004 fx_off_main_pos=-0.0002 fx_off_aux_neg=0.0006 fx_off_aux_pos=-0.001
.param fx_drift_aux_pos=10u
