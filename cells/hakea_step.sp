.subckt hakea_step VTEST VSS TAP1 TAP0
* TOP LEG, 100 UNITS IN SERIES
Xs0 VTEST t1 VSS hakea_step_string
Xs1 t1 t2 VSS hakea_step_string
Xs2 t2 t3 VSS hakea_step_string
Xs3 t3 t4 VSS hakea_step_string
Xs4 t4 t5 VSS hakea_step_string
Xs5 t5 t6 VSS hakea_step_string
Xs6 t6 t7 VSS hakea_step_string
Xs7 t7 t8 VSS hakea_step_string
Xs8 t8 t9 VSS hakea_step_string
Xs9 t9 TAP1 VSS hakea_step_string

* BOTTOM LEG, 10 UNITS IN PARALLEL
* TAP0 is the Kelvin end of the bottom leg. The level above ties it to VSS at the divider,
* so the LNA reads the divider and not the drop along the VSS wiring.
XRb0 TAP1 TAP0 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRb1 TAP1 TAP0 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRb2 TAP1 TAP0 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRb3 TAP1 TAP0 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRb4 TAP1 TAP0 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRb5 TAP1 TAP0 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRb6 TAP1 TAP0 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRb7 TAP1 TAP0 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRb8 TAP1 TAP0 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRb9 TAP1 TAP0 VSS sky130_fd_pr__res_high_po_0p35 l=10
.ends hakea_step

.subckt hakea_step_string A B SUB
* unit of about 9.6 kOhm, so 100 in series draw 1 uA from 1 V
XR0 A n1 SUB sky130_fd_pr__res_high_po_0p35 l=10
XR1 n1 n2 SUB sky130_fd_pr__res_high_po_0p35 l=10
XR2 n2 n3 SUB sky130_fd_pr__res_high_po_0p35 l=10
XR3 n3 n4 SUB sky130_fd_pr__res_high_po_0p35 l=10
XR4 n4 n5 SUB sky130_fd_pr__res_high_po_0p35 l=10
XR5 n5 n6 SUB sky130_fd_pr__res_high_po_0p35 l=10
XR6 n6 n7 SUB sky130_fd_pr__res_high_po_0p35 l=10
XR7 n7 n8 SUB sky130_fd_pr__res_high_po_0p35 l=10
XR8 n8 n9 SUB sky130_fd_pr__res_high_po_0p35 l=10
XR9 n9 B SUB sky130_fd_pr__res_high_po_0p35 l=10
.ends hakea_step_string
