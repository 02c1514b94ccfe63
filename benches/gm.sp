hakea_gm alone at its operating point
VDD vdd 0 {vdd}
Iib ib 0 0.25u
Vsettleb settleb 0 {vdd}

* DIFFERENTIAL INPUT STEPS ABOUT MID-SUPPLY
* Three levels, -20 mV, 0 and +20 mV, each held for 100 us.
Vcm cm 0 {vdd/2}
Vdiff diff 0 pwl(0 -20m 100u -20m 101u 0 200u 0 201u 20m 300u 20m)
Ep inp cm diff 0 0.5
En inn cm diff 0 -0.5

* The control node is held near its level in the chain, a ring input diode below VDD.
Vctl ictl 0 {vdd-1}
Xgm vdd 0 inp inn ib settleb ictl hakea_gm

.control
save i(vctl)
tran 1u 300u
meas tran ictl_neg avg i(vctl) from=50u to=100u
meas tran ictl_rest avg i(vctl) from=150u to=200u
meas tran ictl_pos avg i(vctl) from=250u to=300u
let rest_ua = -ictl_rest * 1e6
let slope_na_per_mv = -(ictl_pos - ictl_neg) / 40e-3 * 1e9 / 1e3
print rest_ua slope_na_per_mv
.endc
.end
