hakea-probe start-up from a fast supply ramp
.param tramp=20u ibias_on=0
.include startup_body.sp
.end
