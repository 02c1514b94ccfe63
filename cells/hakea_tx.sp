.subckt hakea_tx VDD VSS IN TX

* TAPER
XMP1 A1 IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42 ; small load on the carrier
XMN1 A1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small load on the carrier
XMP2 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; taper of about 4
XMN2 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; taper of about 4

* DRIVER
XMP3 BOT A2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; about 20 ns edges into 5 pF and 2 kOhm
XMN3 BOT A2 VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; about 20 ns edges into 5 pF and 2 kOhm

* COUPLING CAPACITOR
XC1 TX BOT sky130_fd_pr__cap_mim_m3_1 W=49.6 L=49.6 ; 5 pF, top plate on TX
.ends
