.subckt hakea_gm VDD VSS INP INN IB SETTLEB ICTL
* Every mirror device is built from 2 um by 4 um fingers, and every resistor unit is
* res_high_po_0p35 l=430 (about 460 kOhm at 37 C). The NMOS line drops 0.17 V across its
* resistors, which the tails' headroom at 1.7 V allows, and the PMOS mirrors drop 0.3 to 0.37 V.

* BIAS
XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; two fingers for 0.25 uA, lvt for headroom at 1.7 V
XMR NB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; two fingers, 0.25 uA into the diode
XMD NB NB SD VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; two fingers, same density and drop as the tails
XRDa SD rd1 VSS sky130_fd_pr__res_high_po_0p35 l=430
XRDb rd1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=430
XRDc rd1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=430

* BIAS FILTER
* The PMOS pair sits in a well tied to NB, so the junctions on NBF see no bias and leak nothing
* that would offset the held gate voltage.
XMF NBF NB NB NB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; gate at its source, at least 4 GOhm (ff_hot), so the corner stays below 12 Hz
XMSW NBF SETTLEB NB NB sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; shorts the filter during reset
XCF NBF VSS sky130_fd_pr__cap_mim_m3_1 W=40 L=40

* TAILS
XMT1 S1 NBF T1 VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48 ; six fingers, 0.75 uA per side
XRT1a T1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=430
XRT1b T1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=430
XMT2 S2 NBF T2 VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48 ; six fingers, 0.75 uA per side
XRT2a T2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=430
XRT2b T2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=430

* INPUT PAIR
XM1 D1 INP S1 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 ; lvt and wide, so the sources leave room for the tail drop
XM2 D2 INN S2 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 ; lvt and wide, so the sources leave room for the tail drop

* DEGENERATION
* The unit length trims the core slope, which goes as 1/(R + 2/gm).
XR1 S1 R1 VSS sky130_fd_pr__res_high_po_0p35 l=66
XR2 R1 R2 VSS sky130_fd_pr__res_high_po_0p35 l=66
XR3 R2 R3 VSS sky130_fd_pr__res_high_po_0p35 l=66
XR4 R3 R4 VSS sky130_fd_pr__res_high_po_0p35 l=66
XR5 R4 R5 VSS sky130_fd_pr__res_high_po_0p35 l=66
XR6 R5 R6 VSS sky130_fd_pr__res_high_po_0p35 l=66
XR7 R6 R7 VSS sky130_fd_pr__res_high_po_0p35 l=66
XR8 R7 R8 VSS sky130_fd_pr__res_high_po_0p35 l=66
XR9 R8 R9 VSS sky130_fd_pr__res_high_po_0p35 l=66
XR10 R9 R10 VSS sky130_fd_pr__res_high_po_0p35 l=66
XR11 R10 R11 VSS sky130_fd_pr__res_high_po_0p35 l=66
XR12 R11 S2 VSS sky130_fd_pr__res_high_po_0p35 l=66

* LOADS
XML1 D1 D1 L1 VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=4 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; three fingers, sets the 1:3 output ratio
XRL1 VDD L1 VSS sky130_fd_pr__res_high_po_0p35 l=430
XML2 D2 D2 L2 VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=4 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; three fingers, sets the 1:3 output ratio
XRL2 VDD L2 VSS sky130_fd_pr__res_high_po_0p35 l=430

* OUTPUT MIRRORS
* ICTL takes the rest current plus a third of (i1 - i2), so INP above INN raises the carrier.
XMO1 NO D1 O1 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one finger, i1/3
XRO1a VDD ro1 VSS sky130_fd_pr__res_high_po_0p35 l=430
XRO1b ro1 ro2 VSS sky130_fd_pr__res_high_po_0p35 l=430
XRO1c ro2 O1 VSS sky130_fd_pr__res_high_po_0p35 l=430
XMON NO NO N1 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one finger
XRN1a N1 rn1 VSS sky130_fd_pr__res_high_po_0p35 l=430
XRN1b rn1 rn2 VSS sky130_fd_pr__res_high_po_0p35 l=430
XRN1c rn2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=430
XMS1 ICTL NO N2 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one finger, sinks i1/3
XRN2a N2 rn3 VSS sky130_fd_pr__res_high_po_0p35 l=430
XRN2b rn3 rn4 VSS sky130_fd_pr__res_high_po_0p35 l=430
XRN2c rn4 VSS VSS sky130_fd_pr__res_high_po_0p35 l=430
XMO2 ICTL D2 O2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one finger, returns i2/3
XRO2a VDD ro3 VSS sky130_fd_pr__res_high_po_0p35 l=430
XRO2b ro3 ro4 VSS sky130_fd_pr__res_high_po_0p35 l=430
XRO2c ro4 O2 VSS sky130_fd_pr__res_high_po_0p35 l=430

* REST CURRENT
XMREST ICTL NBF E1 VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48 ; six fingers, 0.75 uA sets the rest carrier
XRRESTa E1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=430
XRRESTb E1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=430
.ends
