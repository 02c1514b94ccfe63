hakea_vco alone at its control current
VDD vdd 0 {vdd}
Ictl ictl 0 0.8u
Iib ib 0 0.25u
Xvco vdd 0 ictl ib out hakea_vco
Xtx vdd 0 out tx hakea_tx
Rtissue tx tissue 2k
Ctissue tissue 0 1n
Rleak tissue 0 10meg

* Start the ring from one side instead of its balanced operating point.
.ic v(xvco.n1)=0

.control
save out
tran 10n 250u
wrdata carrier.txt v(out)
.endc
.end
