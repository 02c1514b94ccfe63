* A core with its own bias, which a deck drives through cp and cn for the static slopes of the
* carrier. A deck that includes this feeds vdd.
.include ../cells/hakea_core.sp

* BIAS
Vrstn2 rstn2 0 {vdd}
Vtest2 test2 0 0
Ibias2 vdd ibias2 1u
Rbias2 vdd ibias2 1g
Xbias2 vdd 0 ibias2 rstn2 test2 settle2 settleb2 rstn_int2 ib_lna2 ib_gm2 ib_vco2 hakea_bias
Rlna2 vdd ib_lna2 1meg
Vcp cp 0 0.9
Vcn cn 0 0.9
Rcp cp cinp 50k
Rcn cn cinn 50k
Xcore2 vdd 0 cinp cinn ib_gm2 ib_vco2 settleb2 carrier2 hakea_core
Xtx2 vdd 0 carrier2 tx2 hakea_tx
Rtissue2 tx2 tissue2 2k
Ctissue2 tissue2 0 1n
Rleak2 tissue2 0 10meg

* Start the driven ring from one side instead of its balanced operating point.
.ic v(xcore2.xvco.n1)=0
