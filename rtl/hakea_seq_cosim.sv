// Sequencer with one input and one output vector for ngspice d_cosim.

module hakea_seq_cosim (
    input  logic [3:0] inputs,    // [3] CLK, [2] RSTN, [1] TEST, [0] CARRIER
    output logic [3:0] outputs    // [3] SEL[1], [2] SEL[0], [1] SDO, [0] DONE
);

  // d_cosim maps element 0 of each vector to the most significant bit, so the
  // instance lists [CLK RSTN TEST CARRIER] and [SEL1 SEL0 SDO DONE] in this order.
  sequencer core (
      .CLK    (inputs[3]),
      .RSTN   (inputs[2]),
      .TEST   (inputs[1]),
      .CARRIER(inputs[0]),
      .SEL    (outputs[3:2]),
      .SDO    (outputs[1]),
      .DONE   (outputs[0])
  );

endmodule
