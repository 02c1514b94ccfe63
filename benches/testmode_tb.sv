// Sequencer in test mode, clocked at 32 MHz, with a carrier from a table.

`timescale 1ns / 1fs

module testmode_tb;

  logic       clk;
  logic       rstn;
  logic       test;
  logic       carrier;
  logic [1:0] sel;
  logic       sel1;
  logic       sel0;
  logic       sdo;
  logic       done;
  string      record;

  sequencer dut (.CLK(clk), .RSTN(rstn), .TEST(test), .CARRIER(carrier), .SEL(sel), .SDO(sdo), .DONE(done));

  testmode_carrier source (.carrier(carrier));

  assign sel1 = sel[1];
  assign sel0 = sel[0];

  // TESTER
  initial begin
    clk  = 1'b0;
    rstn = 1'b0;
    test = 1'b1;
    forever #15.625 clk = ~clk;         // 32 MHz
  end

  initial begin
    if (!$value$plusargs("vcd=%s", record)) $fatal(1, "no +vcd=FILE");
    #1;
    $dumpfile(record);
    $dumpvars(0, clk, sdo, done, sel1, sel0);
    #99 rstn = 1'b1;
  end

  // END OF THE SEQUENCE
  initial begin
    @(posedge done);
    repeat (4) @(posedge clk);
    $finish;
  end

  initial begin
    #3_000_000;
    $fatal(1, "DONE did not rise within 3 ms");
  end

endmodule
