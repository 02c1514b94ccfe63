hakea-probe start-up from a supply ramp
* A 20 us ramp with IBIAS from the start. Rows set tramp and ibias_on for the 10 ms ramp and the
* late IBIAS.
.param tramp=20u ibias_on=0
.include startup_body.sp
.end
