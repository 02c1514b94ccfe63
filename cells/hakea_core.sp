.subckt hakea_core VDD VSS INP INN IB_GM IB_VCO SETTLEB CARRIER
XGM VDD VSS INP INN IB_GM SETTLEB ICTL hakea_gm
XVCO VDD VSS ICTL IB_VCO CARRIER hakea_vco

* WIRE LOAD
CW_ICTL ICTL VSS 20f
.ends
