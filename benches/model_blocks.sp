* Circuit of the model's block runs: the chain from the electrodes to the transconductor, and a
* driven core beside it. model.decks adds the control lines.
.param sig_ac=1
VDD vdd 0 {vdd}
.include chain_fixture.sp
