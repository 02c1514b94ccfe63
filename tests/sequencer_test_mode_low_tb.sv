// Sequencer left unreset with the clock stopped and TEST low must select the electrodes.

`timescale 1ns / 1ps

module sequencer_test_mode_low_tb;

  logic       clk;
  logic       rstn;
  logic       test;
  logic       carrier;
  logic [1:0] sel;
  logic       sdo;
  logic       done;
  int         failures;

  sequencer dut (
      .CLK    (clk),
      .RSTN   (rstn),
      .TEST   (test),
      .CARRIER(carrier),
      .SEL    (sel),
      .SDO    (sdo),
      .DONE   (done)
  );

  // UNKNOWN STATE
  // TEST low also resets the flops, so the state and output registers are
  // forced to X to model flops that woke at random and missed that reset. The
  // case then sees the output gating alone.
  initial begin
    force dut.state     = 'x;
    force dut.half      = 2'bxx;
    force dut.sdo_bit   = 1'bx;
    force dut.done_flag = 1'bx;
    clk      = 1'b0;
    rstn     = 1'bx;
    carrier  = 1'bx;
    test     = 1'b0;
    failures = 0;

    #100;
    if (!$isunknown(dut.sel_code)) begin
      $display("FAIL: sequencer state is known (%b), the case does not start unknown", dut.sel_code);
      failures++;
    end
    if (sel !== 2'b00) begin
      $display("FAIL: SEL = %b with TEST low, expected 00 (ELECTRODE)", sel);
      failures++;
    end
    if (sdo !== 1'b0 || done !== 1'b0) begin
      $display("FAIL: SDO = %b, DONE = %b with TEST low, expected 0", sdo, done);
      failures++;
    end

    // A stuck carrier must not reach the state either.
    carrier = 1'b1;
    #100;
    if (sel !== 2'b00) begin
      $display("FAIL: SEL = %b with TEST low and CARRIER high, expected 00", sel);
      failures++;
    end

    release dut.state;
    release dut.half;
    release dut.sdo_bit;
    release dut.done_flag;

    if (failures == 0) begin
      $display("PASS: SEL = 00 (ELECTRODE) from an unknown state with CLK stopped and TEST low");
      $finish;
    end
    $fatal(1, "FAIL: %0d check(s) failed", failures);
  end

endmodule
