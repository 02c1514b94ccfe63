hakea-probe start-up from a fast supply ramp, with mismatch
.param mc_mm_switch=1
.param tramp=20u ibias_on=0
.include startup_body.sp
.end
