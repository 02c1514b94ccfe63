* The chain from electrodes to the transconductor, and beside it a driven core for the static
* slopes. A deck that includes this feeds vdd and sets sig_ac.
.include lna_fixture.sp
.include core_fixture.sp
