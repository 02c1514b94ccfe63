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
* A digital oscillator, because 64 000 analog clock edges would cost far more time points than the circuit.
Vclk clk_control 0 0
Aclk clk_control clk tester_clock
.model tester_clock d_osc cntl_array=[-1 1] freq_array=[32e6 32e6] duty_cycle=0.5
+ init_phase=0 rise_delay=10p fall_delay=10p

.control
save xdut.outp xdut.outn xdut.sel1 xdut.sel0 vdd
tran 10n 2.6m uic
eprvcd clk xdut.sdo_d xdut.done_d > selftest.vcd
wrdata steps.txt v(xdut.outp)-v(xdut.outn) v(xdut.sel1) v(xdut.sel0)
let lna_cm = (v(xdut.outp) + v(xdut.outn)) / 2
meas tran lna_cm_v avg lna_cm from=0.4m to=2.4m
.endc
.end
