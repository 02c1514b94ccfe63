.subckt hakea_mux VDD VSS ELP ELN TAP1 TAP0 SEL1 SEL0 INP INN
* SELECT BUFFERS
Xbs1a SEL1 VSS VSS VDD VDD sel1b sky130_fd_sc_hd__inv_1
Xbs1b sel1b VSS VSS VDD VDD sel1 sky130_fd_sc_hd__inv_1
Xbs0a SEL0 VSS VSS VDD VDD sel0b sky130_fd_sc_hd__inv_1
Xbs0b sel0b VSS VSS VDD VDD sel0 sky130_fd_sc_hd__inv_1

* DECODE
Xdel sel1 sel0 VSS VSS VDD VDD en_el sky130_fd_sc_hd__nor2_1
Xdsh sel1 sel0b VSS VSS VDD VDD en_sh sky130_fd_sc_hd__nor2_1
Xdsp sel1b sel0 VSS VSS VDD VDD en_sp sky130_fd_sc_hd__nor2_1
Xdsn sel1b sel0b VSS VSS VDD VDD en_sn sky130_fd_sc_hd__nor2_1

* ELECTRODE
* The signals stay within millivolts of VSS, so NMOS switches carry the conduction alone. A PMOS
* half would add only its well junction to VDD, whose leakage lifts the held electrodes.
XMelp ELP en_el INP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.2 kOhm at ss_cold, far under 2 kOhm
XMeln ELN en_el INN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SHORT
XMshp VSS en_sh INP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMshn VSS en_sh INN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STEP_POS
XMspp TAP1 en_sp INP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMspn TAP0 en_sp INN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STEP_NEG
XMsnp TAP0 en_sn INP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsnn TAP1 en_sn INN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ELECTRODE HOLD
* Back-to-back PMOS with gate, source and body on the midpoint stay in deep subthreshold for
* millivolt signals, and keep a deselected electrode at VSS through 4 GOhm (ff_hot) to over
* 100 GOhm (ss_cold). In ELECTRODE the LNA's input hold, near 1.2 Hz with the 1 nF electrode,
* sets the DC level instead, so this one stays out of the artefact recovery.
XMhp1 ELP hp hp hp sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long L for low leakage
XMhp2 VSS hp hp hp sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMhn1 ELN hn hn hn sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMhn2 VSS hn hn hn sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends hakea_mux
