hakea-probe sequencer in d_cosim, smoke test

* Run from the project root: the library and the record use relative paths.

* CLOCK
vclock_control clock_control 0 0
aclock clock_control clk clock_32m
.model clock_32m d_osc cntl_array=[-1 1] freq_array=[32e6 32e6] duty_cycle=0.5
+ init_phase=0 rise_delay=10p fall_delay=10p

* RESET AND TEST
vrstn rstn_a 0 pwl(0 0 2u 0 2.01u 1)
vtest test_a 0 1
acontrol [rstn_a test_a] [rstn test] logic_in
.model logic_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p

* SEQUENCER
asequencer [clk rstn test carrier] [sel1 sel0 sdo done] sequencer_cosim
.model sequencer_cosim d_cosim simulation="build/cosim/hakea_seq_cosim.so" delay=100p

* CARRIER
* SEL0 is high in STEP_NEG, so the carrier is 251 kHz in STEP_POS and
* 241 kHz in STEP_NEG, and count 1 differs from count 2.
asel [sel0] [sel0_a] logic_out
.model logic_out dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=1n t_fall=1n
rsel sel0_a 0 1meg
acarrier sel0_a carrier carrier_osc
.model carrier_osc d_osc cntl_array=[0 1] freq_array=[251e3 241e3] duty_cycle=0.5
+ init_phase=0 rise_delay=10p fall_delay=10p

.control
set num_threads=1
tran 10n 2.15m
eprvcd clk sdo done > build/rtl/cosim_smoke.vcd
quit
.endc
.end
