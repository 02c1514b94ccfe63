Artefact recovery of mux and LNA after a 20 mV electrode step
.include ../cells/hakea_mux.sp
.include ../cells/hakea_step.sp
.include ../cells/hakea_lna.sp
.include ../cells/hakea_bias.sp

* SUPPLY, REFERENCE AND POWER-ON RESET
VDD vdd 0 pwl(0 0 20u {vdd})
Ibias vdd ibias 1u
Rbias vdd ibias 1g
Vrstn rstn 0 pwl(0 0 20u {vdd})
Vpad test 0 0
Xbias vdd 0 ibias rstn test settle settleb rstn_int ib_lna ib_gm ib_vco hakea_bias

* ELECTRODES
* The step comes once the LNA has settled from the power-on reset.
VSIG sig 0 pwl(0 0 2 0 2.001 20m)
CEP sig ep 1n
REP ep elp 20k
CEN 0 en 1n
REN en eln 20k

* MUX IN ELECTRODE, STEP DIVIDER IDLE
VSEL1 sel1 0 0
VSEL0 sel0 0 0
VTEST vtest 0 0
Xstep vtest 0 tap1 tap0 hakea_step
Xmux vdd 0 elp eln tap1 tap0 sel1 sel0 inp inn hakea_mux

Xlna vdd 0 inp inn outp outn ib_lna settle settleb hakea_lna

* TRANSCONDUCTOR INPUT
CGP outp 0 20f
CGN outn 0 20f
* WIRE LOAD
CWP outp 0 30f
* WIRE LOAD
CWN outn 0 30f

.control
save outp outn
* The record runs 20 s past the step, twice the limit, so a miss stays visible.
tran 10m 22
wrdata recovery.txt v(outp) v(outn)
.endc
.end
