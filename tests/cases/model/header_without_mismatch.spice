* tt
.param MC_PR_SWITCH=0
.param mismatch_factor=1
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.8
