* run at tt, 0.5 V, 27 C
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.option seed=2 
.temp 27
.param vdd=0.5
.param cload=15p
* deck
.param vdd=0.5 cload=150p level=0.5
.param vdd=0.5
.param cload=15p
.param MC_MM_SWITCH=1
