hakea_vco alone at its control current
VDD vdd 0 {vdd}
Ictl ictl 0 0.8u
Iib ib 0 0.25u
Xvco vdd 0 ictl ib out hakea_vco
* The transmitter's input taper and the carrier buffer, as one load
Cload out 0 10f

* Start the ring from one side instead of its balanced operating point.
.ic v(xvco.n1)=0

.control
save out
tran 10n 250u
wrdata carrier.txt v(out)
.endc
.end
