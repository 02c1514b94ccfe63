hakea-probe start-up with IBIAS arriving 1 ms after the supply
.param tramp=20u ibias_on=1m
.include startup_body.sp
.end
