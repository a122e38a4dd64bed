* tt sample 3
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.option seed=3 method=trap
.temp 27
.param vdd=1.8
