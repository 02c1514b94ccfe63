* The chain from electrodes to the transconductor without the sequencer, in ELECTRODE, and a second
* core that a deck drives itself for static slopes. A deck that includes this feeds vdd and sets
* sig_ac.
.include ../cells/hakea_core.sp

* ELECTRODES
Vsig sig 0 dc 0 ac {sig_ac}
Relp sig elp_c 20k
Celp elp_c elp 1n
Reln 0 eln_c 20k
Celn eln_c eln 1n

* CHAIN TO THE TRANSCONDUCTOR
Ibias vdd ibias 1u
Rbias vdd ibias 1g
Vsel1 sel1 0 0
Vsel0 sel0 0 0
Vrstn rstn 0 {vdd}
Vtest test 0 0
Xbias vdd 0 ibias rstn test settle settleb rstn_int ib_lna ib_gm ib_vco hakea_bias
Xstep vtest 0 tap1 0 hakea_step
Xmux vdd 0 elp eln tap1 0 sel1 sel0 inp inn hakea_mux
Xlna vdd 0 inp inn outp outn ib_lna settle settleb hakea_lna

* The LNA is loaded by the transconductor, whose control current runs into a fixed voltage near the
* ring's input instead of a ring. Only the driven core below then has a running ring, which
* halves the cost of every transient.
Xgm vdd 0 outp outn ib_gm settleb ictl hakea_gm
Victl ictl 0 {vdd - 0.7}
* WIRE LOAD
Cw_ictl ictl 0 20f

* CORE FOR THE STATIC SLOPES
* A second core with its own bias, which the deck drives through cp and cn.
Ibias2 vdd ibias2 1u
Rbias2 vdd ibias2 1g
Xbias2 vdd 0 ibias2 rstn test settle2 settleb2 rstn_int2 ib_lna2 ib_gm2 ib_vco2 hakea_bias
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
