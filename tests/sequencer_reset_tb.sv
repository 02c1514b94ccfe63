// Reset test of the sequencer from power-up with every flop unknown.

`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam realtime CLOCK_PERIOD    = 31.25;  // ns
  localparam int      SEQUENCE_CLOCKS = 70000;  // a whole sequence, its frame and some of the rest in SHORT
  localparam int      LOW_CLOCKS      = 1000;
  localparam int      DONE_CLOCK      = 2 + 4000 + 4 * 16000 + 64 + 1;  // synchroniser, settle, halves, frame
  localparam int      FLOP_CLOCKS     = 8;      // after a release, when every flop must be known

  // PARTS
  // Each part wakes with every flop unknown and no clock. The first is reset by RSTN, the second
  // by TEST, and the third is left with TEST low, which resets it only once the clock runs.
  localparam int PARTS       = 3;
  localparam int BY_RSTN     = 0;
  localparam int BY_TEST     = 1;
  localparam int UNCLOCKED   = 2;
  localparam int OUTPUTS     = 3;

  logic [PARTS-1:0] clk        = '0;
  logic [PARTS-1:0] clock_on   = '0;
  logic [PARTS-1:0] rstn       = '1;
  logic [PARTS-1:0] test       = 3'b011;
  logic             idle_carrier;           // unknown until the case drives it
  wire              carrier;
  wire  [PARTS-1:0] carrier_in = {idle_carrier, carrier, carrier};
  wire  [2*PARTS-1:0] sel;
  wire  [PARTS-1:0] sdo;
  wire  [PARTS-1:0] done;

  int               cycles[PARTS];

  carrier_model carrier_unit (.carrier(carrier));

  for (genvar i = 0; i < PARTS; i++) begin : part
    sequencer dut (
        .CLK    (clk[i]),
        .RSTN   (rstn[i]),
        .TEST   (test[i]),
        .CARRIER(carrier_in[i]),
        .SEL    (sel[2*i +: 2]),
        .SDO    (sdo[i]),
        .DONE   (done[i])
    );

    always @(posedge clk[i]) cycles[i]++;

    // STATE FLOPS
    // Every flop of the sequencer by name, so that a name the design lacks stops the compile. A
    // unit test checks the list against the registers that the RTL assigns.
    function automatic string unknown_flops();
      string names;
      names = "";
      if ($isunknown(dut.release_sync)) names = {names, " release_sync"};
      if ($isunknown(dut.carrier_sync)) names = {names, " carrier_sync"};
      if ($isunknown(dut.state))        names = {names, " state"};
      if ($isunknown(dut.phase))        names = {names, " phase"};
      if ($isunknown(dut.timer))        names = {names, " timer"};
      if ($isunknown(dut.half))         names = {names, " half"};
      if ($isunknown(dut.edges))        names = {names, " edges"};
      if ($isunknown(dut.count))        names = {names, " count"};
      if ($isunknown(dut.results))      names = {names, " results"};
      if ($isunknown(dut.bit_index))    names = {names, " bit_index"};
      if ($isunknown(dut.sdo_bit))      names = {names, " sdo_bit"};
      if ($isunknown(dut.done_flag))    names = {names, " done_flag"};
      if ($isunknown(dut.sel_flops))    names = {names, " sel_flops"};
      return names;
    endfunction
  end

  always #(CLOCK_PERIOD / 2) clk = clk ^ clock_on;

  // UNKNOWN OUTPUTS
  // Counted once for each part, TEST state and output, at the first sample that holds X or Z.
  string part_name[PARTS] = '{"reset by RSTN", "reset by TEST", "TEST low and no clock"};
  string output_name[OUTPUTS] = '{"SEL", "SDO", "DONE"};
  bit    seen[PARTS][2][OUTPUTS];
  int    unknown_outputs = 0;

  task automatic sample(input int p);
    logic [2:0] unknown;
    unknown = {$isunknown(done[p]), $isunknown(sdo[p]), $isunknown(sel[2*p +: 2])};
    for (int o = 0; o < OUTPUTS; o++) begin
      if (unknown[o] && !seen[p][test[p]][o]) begin
        seen[p][test[p]][o] = 1'b1;
        unknown_outputs++;
        $display("%s, TEST %b: %s unknown at %.3f ns (SEL %b SDO %b DONE %b)", part_name[p], test[p],
                 output_name[o], $realtime, sel[2*p +: 2], sdo[p], done[p]);
      end
    end
  endtask

  task automatic watch(input int p, input int clocks);
    #1 sample(p);
    repeat (clocks) begin
      @(negedge clk[p]);
      sample(p);
    end
  endtask

  // UNKNOWN FLOPS
  // Icarus takes an unknown condition as false, so a flop that missed its reset can leave the
  // machine hung with known outputs. Each flop is counted at every check where it is unknown.
  int unknown_flop_count = 0;

  task automatic check_flops(input int p, input string where);
    string names;
    case (p)
      BY_RSTN:   names = part[BY_RSTN].unknown_flops();
      BY_TEST:   names = part[BY_TEST].unknown_flops();
      UNCLOCKED: names = part[UNCLOCKED].unknown_flops();
      default:   $fatal(1, "no part %0d", p);
    endcase
    if (names != "") begin
      for (int c = 0; c < names.len(); c++) if (names[c] == " ") unknown_flop_count++;
      $display("%s, %s: unknown flops%s at %.3f ns", part_name[p], where, names, $realtime);
    end
  endtask

  // RELEASE
  // Watches a part from a release of reset, sampling at the falling edges. DONE must rise exactly
  // DONE_CLOCK clocks after the release, and every flop must be known FLOP_CLOCKS clocks after it.
  int late_done_count = 0;

  task automatic follow_release(input int p, input int clocks);
    int released;
    int elapsed;
    bit reported;
    released = cycles[p];
    reported = 1'b0;
    #1 sample(p);
    repeat (clocks) begin
      @(negedge clk[p]);
      sample(p);
      elapsed = cycles[p] - released;
      if (elapsed == FLOP_CLOCKS) check_flops(p, $sformatf("%0d clocks after a release", FLOP_CLOCKS));
      if (!reported && !$isunknown(done[p]) && done[p] !== (elapsed >= DONE_CLOCK)) begin
        reported = 1'b1;
        late_done_count++;
        $display("%s: DONE %b at clock %0d after a release (%.3f ns), expected to rise at clock %0d",
                 part_name[p], done[p], elapsed, $realtime, DONE_CLOCK);
      end
    end
  endtask

  // Tester inputs move a quarter period after the falling clock edge.
  task automatic quarter_after_fall(input int p);
    @(negedge clk[p]);
    #(CLOCK_PERIOD / 4);
  endtask

  // The case proves nothing if the flops did not start unknown.
  task automatic expect_unknown_state(input int p);
    logic [1:0] state;
    case (p)
      BY_RSTN:   state = part[BY_RSTN].dut.state;
      BY_TEST:   state = part[BY_TEST].dut.state;
      UNCLOCKED: state = part[UNCLOCKED].dut.state;
      default:   state = 2'b00;
    endcase
    if (!$isunknown(state)) $fatal(1, "%s: the state flops start known (%b)", part_name[p], state);
  endtask

  initial begin
    #10;
    foreach (part_name[p]) expect_unknown_state(p);
    carrier_unit.start(240.0e3);

    // RESET BY RSTN
    // RSTN falls with the clock stopped, so only the asynchronous reset can clear the flops.
    rstn[BY_RSTN] = 1'b0;
    watch(BY_RSTN, 0);
    clock_on[BY_RSTN] = 1'b1;
    watch(BY_RSTN, 10);
    check_flops(BY_RSTN, "RSTN low and clocked");
    quarter_after_fall(BY_RSTN);
    rstn[BY_RSTN] = 1'b1;
    follow_release(BY_RSTN, SEQUENCE_CLOCKS);
    quarter_after_fall(BY_RSTN);
    test[BY_RSTN] = 1'b0;
    watch(BY_RSTN, LOW_CLOCKS);
    quarter_after_fall(BY_RSTN);
    test[BY_RSTN] = 1'b1;
    follow_release(BY_RSTN, LOW_CLOCKS);

    // RESET BY TEST
    test[BY_TEST] = 1'b0;
    watch(BY_TEST, 0);
    clock_on[BY_TEST] = 1'b1;
    watch(BY_TEST, LOW_CLOCKS);
    check_flops(BY_TEST, "TEST low and clocked");
    quarter_after_fall(BY_TEST);
    test[BY_TEST] = 1'b1;
    follow_release(BY_TEST, SEQUENCE_CLOCKS);
    quarter_after_fall(BY_TEST);
    test[BY_TEST] = 1'b0;
    watch(BY_TEST, LOW_CLOCKS);

    // TEST LOW AND NO CLOCK
    // The outputs must be known from the gating alone, even with the carrier unknown and then stuck.
    watch(UNCLOCKED, 0);
    #100 idle_carrier = 1'b1;
    watch(UNCLOCKED, 0);
    expect_unknown_state(UNCLOCKED);
    clock_on[UNCLOCKED] = 1'b1;
    watch(UNCLOCKED, LOW_CLOCKS);
    check_flops(UNCLOCKED, "TEST low and clocked");
    quarter_after_fall(UNCLOCKED);
    test[UNCLOCKED] = 1'b1;
    follow_release(UNCLOCKED, SEQUENCE_CLOCKS);

    // FIGURES
    // A machine that hangs with known outputs shows only in the flops and in DONE.
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("unknown_flops = %0d", unknown_flop_count);
    $display("done_off_clock = %0d", late_done_count);
    $finish;
  end

endmodule
