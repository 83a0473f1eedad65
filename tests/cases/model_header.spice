.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /nokit/models_fet.spice
.option seed=1 method=trap
.temp 27
.param vdd=1.8
