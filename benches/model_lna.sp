* Circuit of the model's LNA runs: the chain from the electrodes to the transconductor.
* model.decks adds the control lines.
.param sig_ac=1
VDD vdd 0 {vdd}
.include lna_fixture.sp
