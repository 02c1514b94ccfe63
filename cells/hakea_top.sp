.include hakea_core.sp

.subckt hakea_top VDD VSS ELP ELN TX IBIAS VTEST CLK RSTN TEST SDO DONE
* BIAS AND RESET
Xbias VDD VSS IBIAS RSTN TEST settle settleb rstn_int ib_lna ib_gm ib_vco hakea_bias

* SIGNAL PATH
* The bottom tap of the step divider is joined to VSS here, at the divider.
Xstep VTEST VSS tap1 VSS hakea_step
Xmux VDD VSS ELP ELN tap1 VSS sel1 sel0 inp inn hakea_mux
Xlna VDD VSS inp inn outp outn ib_lna settle settleb hakea_lna
Xcore VDD VSS outp outn ib_gm ib_vco settleb carrier hakea_core
Xtx VDD VSS carrier TX hakea_tx
Xcbuf carrier VSS VSS VDD VDD carrier_seq sky130_fd_sc_hd__buf_1

* WIRE LOAD
Cw_outp outp VSS 15f
* WIRE LOAD
Cw_outn outn VSS 15f
* WIRE LOAD
Cw_carrier carrier VSS 10f
* WIRE LOAD
Cw_sel1 sel1 VSS 10f
* WIRE LOAD
Cw_sel0 sel0 VSS 10f

* CLK PAD PULL-DOWN
* CLK stays an event-driven node, because analog clock edges made the selftest 3.5 times slower.
* The pad's weak pull-down is therefore a resistive-strength zero on that node, which a tester clock
* overrides and which holds an open pad low in the implant.
Aclk_pull CLK hakea_clk_pull
.model hakea_clk_pull d_pulldown

* SEQUENCER
* The logic runs in d_cosim. Its analog inputs enter through bridges at half the supply, and its
* outputs drive the mux select inverters and the pads through bridges with 1 ns edges.
Alogic_in [rstn_int TEST carrier_seq] [rstn_d test_d carrier_d] hakea_logic_in
Asequencer [CLK rstn_d test_d carrier_d] [sel1_d sel0_d sdo_d done_d] hakea_sequencer
Alogic_out [sel1_d sel0_d sdo_d done_d] [sel1 sel0 SDO DONE] hakea_logic_out
.model hakea_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model hakea_sequencer d_cosim simulation="$ROOT/build/cosim/hakea_seq_cosim.so" delay=100p
.model hakea_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
.ends hakea_top
