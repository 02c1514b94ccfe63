.subckt hakea_vco VDD VSS ICTL IB OUT
* Every mirror device is built from 2 um by 4 um fingers, and every resistor unit is
* res_high_po_0p35 l=430 (about 460 kOhm at 37 C). Every starve device and its reference drop
* about 0.18 V across their units, which leaves the PMOS starve devices in saturation while a
* node rises to mid-supply at 1.7 V.

* BIAS
XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; two fingers for 0.25 uA, lvt for headroom at 1.7 V
XMC ICTL ICTL PC VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; four fingers, same as each PMOS starve device
XRCa VDD PC VSS sky130_fd_pr__res_high_po_0p35 l=430
XRCb VDD PC VSS sky130_fd_pr__res_high_po_0p35 l=430
XMCR NBR ICTL PR VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; two fingers, NMOS reference at half of ICTL
XRCR VDD PR VSS sky130_fd_pr__res_high_po_0p35 l=430
XMNR NBR NBR QR VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; two fingers
XRNR QR VSS VSS sky130_fd_pr__res_high_po_0p35 l=430

* RING
* The NMOS starve devices carry twice the PMOS current. With equal currents the balanced point of
* the ring has almost no gain, and the ring takes hundreds of microseconds to start.
XMP1 P1 ICTL A1 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; four fingers, ICTL
XRP1a VDD A1 VSS sky130_fd_pr__res_high_po_0p35 l=430
XRP1b VDD A1 VSS sky130_fd_pr__res_high_po_0p35 l=430
XMI1 N1 N3 P1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small switch, the MIM sets the delay
XMJ1 N1 N3 Q1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small switch, the MIM sets the delay
XMN1 Q1 NBR B1 VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64 ; eight fingers, twice ICTL
XRN1a B1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=430
XRN1b B1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=430
XRN1c B1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=430
XRN1d B1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=430
XC1 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=19 L=19 ; with the wiring of the drawn ring, 240 kHz at tt

XMP2 P2 ICTL A2 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; four fingers, ICTL
XRP2a VDD A2 VSS sky130_fd_pr__res_high_po_0p35 l=430
XRP2b VDD A2 VSS sky130_fd_pr__res_high_po_0p35 l=430
XMI2 N2 N1 P2 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small switch, the MIM sets the delay
XMJ2 N2 N1 Q2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small switch, the MIM sets the delay
XMN2 Q2 NBR B2 VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64 ; eight fingers, twice ICTL
XRN2a B2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=430
XRN2b B2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=430
XRN2c B2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=430
XRN2d B2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=430
XC2 N2 VSS sky130_fd_pr__cap_mim_m3_1 W=19 L=19 ; with the wiring of the drawn ring, 240 kHz at tt

XMP3 P3 ICTL A3 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; four fingers, ICTL
XRP3a VDD A3 VSS sky130_fd_pr__res_high_po_0p35 l=430
XRP3b VDD A3 VSS sky130_fd_pr__res_high_po_0p35 l=430
XMI3 N3 N2 P3 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small switch, the MIM sets the delay
XMJ3 N3 N2 Q3 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small switch, the MIM sets the delay
XMN3 Q3 NBR B3 VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64 ; eight fingers, twice ICTL
XRN3a B3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=430
XRN3b B3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=430
XRN3c B3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=430
XRN3d B3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=430
XC3 N3 VSS sky130_fd_pr__cap_mim_m3_1 W=19 L=19 ; with the wiring of the drawn ring, 240 kHz at tt

* RESTORER
* A limited inverter with a limited keeper from R2. The keeper adds half the limit current to
* whichever side holds R1, so R1 leaves the high side only once the PMOS input carries less than
* the other half, and the low side only once the NMOS input does. On the drawn cell R1 crosses
* mid-supply at N3 of 0.86 to 1.32 V on a rising ring edge and 0.27 to 0.37 V on a falling one,
* over the three corners with mismatch, while N3 swings from at most 0.06 V to at least 1.58 V.
* Both thresholds are ratios of one mirror, so mismatch moves them little. On the flip the keeper
* changes sides, which doubles the net current into R1, so the kick from R2 cannot turn it back.
XMRL1 RP1 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; two fingers, 0.25 uA pull-up limit
XMKL1 KP IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one finger, keeper at half the limit
XMRL0 RB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one finger, 0.125 uA into the NMOS limit diode
XMRD RB RB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one finger
XMRL2 RN1 RB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; two fingers, 0.25 uA pull-down limit
XMKL2 KN RB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one finger, keeper at half the limit
XMSP R1 N3 RP1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small, light load on N3; regular Vt keeps the flip 0.45 V below the ring top at ff_hot, lvt left 0.1 V
XMSN R1 N3 RN1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small, light load on N3
XMKP R1 R2 KP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, the limit sets the current
XMKN R1 R2 KN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, the limit sets the current

* OUTPUT STAGES
* R1 snaps through the inverter threshold in about 40 ns once the keeper changes sides, so these
* stages draw only a short crowbar pulse.
XMRP2 R2 R1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMRN2 R2 R1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMRP3 R3 R2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMRN3 R3 R2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XMRP4 OUT R3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the transmitter and the carrier buffer
XMRN4 OUT R3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; drives the transmitter and the carrier buffer
.ends
