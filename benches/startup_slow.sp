hakea-probe start-up from a 10 ms supply ramp
.param tramp=10m ibias_on=0
.include startup_body.sp
.end
