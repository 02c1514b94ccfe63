// Carrier driver alone, recorded to a VCD until a stop time.

`timescale 1ns / 1fs

module testmode_carrier_tb;

  logic  carrier;
  string record;
  real   stop_ns;

  testmode_carrier source (.carrier(carrier));

  initial begin
    if (!$value$plusargs("vcd=%s", record) || !$value$plusargs("stop_ns=%f", stop_ns))
      $fatal(1, "needs +vcd=FILE and +stop_ns=TIME");
    $dumpfile(record);
    $dumpvars(0, carrier);
    #(stop_ns) $finish;
  end

endmodule
