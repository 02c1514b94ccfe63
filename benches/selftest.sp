hakea-probe self-test from a supply ramp
.include ../cells/hakea_top.sp
.include macro_fixture.sp
.param sig_uv=0 tone_hz=1k
.param tramp=20u

* SUPPLY RAMP AND TESTER
VDD vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Ibias vdd ibias dc 1u pwl(0 0 {tramp} 1u)
Rbias vdd ibias 1g
Vtest test_s 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Rtest test_s test 50
Vvtest vtest_s 0 dc 1.0 pwl(0 0 {tramp} 1.0)
Rvtest vtest_s vtest 50

* TESTER CLOCK
* 32 MHz from a gate that feeds back on itself through its own delay, so its edges fall exactly
* on the clock period whatever the analog step. A d_osc works out its next edge only at analog time
* points, and needed a 10 ns step.
Aclk_enable [clk_hold] tester_clock_hold
.model tester_clock_hold d_source input_file="$ROOT/benches/tester_start.txt"
Aclk [clk clk_hold] clk tester_clock
.model tester_clock d_nor rise_delay=15.625n fall_delay=15.625n

.control
save xdut.outp xdut.outn xdut.sel1 xdut.sel0 vdd
* The step stays under half a clock period, so no analog step holds two clock edges. At 50 ns the
* counts of the first two halves came out wrong (1929 and 35071 clocks).
tran 15n 2.6m uic
eprvcd clk xdut.sdo_d xdut.done_d > selftest.vcd
wrdata steps.txt v(xdut.outp)-v(xdut.outn) v(xdut.sel1) v(xdut.sel0)
let lna_cm = (v(xdut.outp) + v(xdut.outn)) / 2
meas tran lna_cm_v avg lna_cm from=0.4m to=2.4m
.endc
.end
