.subckt hakea_lna VDD VSS INP INN OUTP OUTN IB SETTLE SETTLEB
* BIAS
Xbias VDD VSS IB vbn vcn vcp vbp vref vgpr vgpf vgpb hakea_lna_bias

* OTA, INP HALF DRIVES OUTN
Xota VDD VSS gna gpa gnb gpb OUTN OUTP IB vbn tail vcn vcp hakea_lna_ota

* FEEDBACK AND INPUT NETWORK
Xfba VDD VSS INP OUTN gna gpa vbp vgpf vgpb SETTLE SETTLEB hakea_lna_fb
Xfbb VDD VSS INN OUTP gnb gpb vbp vgpf vgpb SETTLE SETTLEB hakea_lna_fb

* COMMON-MODE FEEDBACK
Xcmfb VDD VSS OUTP OUTN vbn vref vgpr tail SETTLE SETTLEB hakea_lna_cmfb
* WIRE LOAD
Ctail tail VSS 10f

* OUTPUT LOAD
Xload VSS OUTP OUTN hakea_lna_load
.ends hakea_lna


.subckt hakea_lna_ota VDD VSS GNA GPA GNB GPB OUTA OUTB IBG VBN TAIL VCN VCP
* PMOS TAIL
XMtp sp IBG VDD VDD sky130_fd_pr__pfet_01v8 W=128 L=4 nf=32 ad=37.12 as=37.12 pd=256.58 ps=256.58 ; 16 x the IB diode, 8 uA

* INPUT PAIRS
* Input devices are 1500 um2 each for flicker noise. The PMOS pair is wide and short to stay
* in weak inversion, and sits in its own well on sp.
XMpa dpa GPA sp sp sky130_fd_pr__pfet_01v8 W=700 L=2.15 ad=203 as=203 pd=1400.58 ps=1400.58
XMpb dpb GPB sp sp sky130_fd_pr__pfet_01v8 W=700 L=2.15 ad=203 as=203 pd=1400.58 ps=1400.58
XMna dna GNA sn VSS sky130_fd_pr__nfet_01v8 W=500 L=3 ad=145 as=145 pd=1000.58 ps=1000.58
XMnb dnb GNB sn VSS sky130_fd_pr__nfet_01v8 W=500 L=3 ad=145 as=145 pd=1000.58 ps=1000.58

* CASCODES
XMcpa OUTA VCP dpa VDD sky130_fd_pr__pfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMcpb OUTB VCP dpb VDD sky130_fd_pr__pfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMcna OUTA VCN dna VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcnb OUTB VCN dnb VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* NMOS TAIL, FIXED PART AND CMFB PART
XMtn sn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=52 L=4 nf=26 ad=15.08 as=15.08 pd=104.58 ps=104.58 ; 6.5 uA
XMtc sn TAIL VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 1.5 uA at balance
.ends hakea_lna_ota


.subckt hakea_lna_fb VDD VSS IN OUT GN GP VBP VGPF VGPB SETTLE SETTLEB
* INPUT CAPACITORS
XCin GN IN sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6 ; 10 pF, keeps the noise gain near 1.5
XCip GP IN sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6

* FEEDBACK CAPACITORS
XCfn GN OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 100 fF
XCfp GP OUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* PSEUDO-RESISTORS
* The wells sit on the low-impedance end, so the gate nodes see no well junction.
XMrn1 OUT VGPF rn1 OUT sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrn2 rn1 VGPF rn2 OUT sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrn3 rn2 VGPF GN OUT sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrp1 VBP VGPB rp1 VBP sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrp2 rp1 VGPB rp2 VBP sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrp3 rp2 VGPB GP VBP sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SETTLE SWITCHES
* LVT PMOS in wells of their own on the node each gate settles to. An NMOS switch leaks from the
* gate to the substrate and a well on VDD leaks into it, and either one outweighs the
* pseudo-resistors and moves the gate hundreds of millivolts off its settled value.
XMsn GN SETTLEB OUT OUT sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long L for low charge injection
XMsp GP SETTLEB VBP VBP sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; LVT, since VBP leaves it 0.6 V of drive
.ends hakea_lna_fb


.subckt hakea_lna_cmfb VDD VSS OUTP OUTN VBN VREF VGPR TAIL SETTLE SETTLEB
* SENSE
XCsp cms OUTP sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCsn cms OUTN sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XMrp1 OUTP VGPR rp OUTP sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrp2 rp VGPR cms OUTP sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrn1 OUTN VGPR rn OUTN sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrn2 rn VGPR cms OUTN sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SETTLE SWITCHES
XMsp cms SETTLEB OUTP OUTP sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as in the feedback network
XMsn cms SETTLEB OUTN OUTN sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ERROR AMPLIFIER
* An NMOS pair, because a PMOS pair runs out of headroom with its gates at mid-supply.
XMt cs VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.5 uA
XMs dsense cms cs VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMr dref VREF cs VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMls dsense dsense VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlr dref dref VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlm TAIL dsense VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMld TAIL TAIL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:6, keeps the tail-gate pole above the crossover
.ends hakea_lna_cmfb


.subckt hakea_lna_load VSS OUTP OUTN
XCp OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 ; common-mode dominant pole
XCn OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XCd OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=40.5 l=40.5 ; sets the low-pass corner
.ends hakea_lna_load


.subckt hakea_lna_bias VDD VSS IB VBN VCN VCP VBP VREF VGPR VGPF VGPB
* INPUT DIODE
XMib IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS REFERENCE
XMpn VBN IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.25 uA
XMnd VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CASCODE GATES
XMpc VCN IB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc1 VCN VCN cn VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMc2 cn cn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS INPUT BIAS LINE AND PMOS CASCODE GATE
XMbp VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; input Vsg plus the tail's drop
XMcp VBP VBP VCP VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 0.4 V below VBP
XMnb VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 0.12 uA

* MID-SUPPLY REFERENCE
* Two equal diodes, each in its own well, split the supply in half.
XMv1 VREF VREF VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMv2 VSS VSS VREF VREF sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PSEUDO-RESISTOR REPLICA CURRENTS
XMpr rref IB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=20 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; about 10 nA
XMnr rref rref VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REPLICAS
* Each replica carries a fixed 1 nA, so the pseudo-resistors follow that current and
* not junction leakage. VGPF = VREF + Vsg(Mrb) - Vsg(Mra) - Vsg(Mrc), each device in
* its own well, which puts the feedback pseudo-resistors far below the replica density
* without a pA current.
XMa VGPR VGPR VREF VREF sky130_fd_pr__pfet_01v8 W=100 L=0.5 ad=29 as=29 pd=200.58 ps=200.58
XMk1 VGPR rref VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; about 1 nA
XMpf ru IB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; about 11 nA
XMrb VSS VREF ru ru sky130_fd_pr__pfet_01v8 W=6.7 L=0.5 ad=1.943 as=1.943 pd=13.98 ps=13.98
XMra rw rw ru ru sky130_fd_pr__pfet_01v8 W=500 L=0.5 ad=145 as=145 pd=1000.58 ps=1000.58
XMrc VGPF VGPF rw rw sky130_fd_pr__pfet_01v8 W=500 L=0.5 ad=145 as=145 pd=1000.58 ps=1000.58
XMk2 VGPF rref VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd VGPB VGPB VBP VBP sky130_fd_pr__pfet_01v8 W=500 L=0.5 ad=145 as=145 pd=1000.58 ps=1000.58
XMk3 VGPB rref VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends hakea_lna_bias
