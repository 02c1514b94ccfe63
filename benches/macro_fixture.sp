* The macro with its electrodes and tissue load. A deck that includes this sets sig_uv and
* tone_hz, and feeds vdd, IBIAS, CLK, TEST and VTEST itself.

* ELECTRODES
Vsigp sigp 0 dc 0 sin(0 {sig_uv*0.5e-6} {tone_hz})
Vsign sign 0 dc 0 sin(0 {-sig_uv*0.5e-6} {tone_hz})
Relp sigp elp_c 20k
Celp elp_c elp 1n
Reln sign eln_c 20k
Celn eln_c eln 1n

* MACRO
Xdut vdd 0 elp eln tx ibias vtest clk rstn test sdo done hakea_top

* TISSUE
Rtissue tx tissue 2k
Ctissue tissue 0 1n
Rleak tissue 0 10meg
