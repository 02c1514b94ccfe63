.subckt hakea_gm VDD VSS INP INN IB ICTL
* Every mirror device is built from 2 um by 4 um fingers, so the ratios carry no narrow-width error.

* BIAS
XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; two fingers for 0.25 uA, lvt for headroom at 1.7 V
XMR NB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one finger, reference ratioed down to 0.125 uA
XMD NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one finger, long L for matching

* TAILS
XMT1 S1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48 ; six fingers, 0.8 uA per side
XMT2 S2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48 ; six fingers, 0.8 uA per side

* INPUT PAIR
XM1 D1 INP S1 VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; weak inversion, so 2/gm stays small against R
XM2 D2 INN S2 VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; weak inversion, so 2/gm stays small against R

* DEGENERATION
* The unit length trims the core slope, which goes as 1/(R + 2/gm). Twelve units of 66 um
* give about 800 kOhm at tt, and the linear range (tail current times R) is then 640 mV.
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
XML1 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=4 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; three fingers, sets the 1:3 output ratio
XML2 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=4 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; three fingers, sets the 1:3 output ratio

* OUTPUT MIRRORS
* ICTL takes the rest current plus a third of (i1 - i2), so INP above INN raises the carrier.
XMO1 NO D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one finger, i1/3
XMON NO NO VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one finger
XMS1 ICTL NO VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one finger, sinks i1/3
XMO2 ICTL D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one finger, returns i2/3

* REST CURRENT
XMREST ICTL NB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=4 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9 ; five fingers, 0.65 uA sets the rest carrier
.ends
