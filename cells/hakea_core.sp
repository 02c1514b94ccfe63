.subckt hakea_core VDD VSS INP INN IB_GM IB_VCO SETTLEB CARRIER
XGM VDD VSS INP INN IB_GM SETTLEB ICTL hakea_gm
XVCO VDD VSS ICTL IB_VCO CARRIER hakea_vco

* WIRE LOAD
* Only the two cells are drawn, so the wire between them keeps its estimate.
CW_ICTL ICTL VSS 20f
.ends
