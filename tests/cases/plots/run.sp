* run at tt lo_high=3.71g lo_low=3.66g
.param lo_low=3.61g lo_high=3.76g
.param lo_period={lo_run > 0.5 ? 1/lo_freq : 1} lo_edge=50p
.param vdd=1.2
.param lo_high=3.71g
.param lo_low=3.66g
