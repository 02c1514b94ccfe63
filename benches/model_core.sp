* Circuit of the model's carrier curves: a driven core alone. model.decks adds the control lines.
VDD vdd 0 {vdd}
.include core_fixture.sp
