// Self-checking testbench of the self-test sequencer around the behavioural carrier.

`timescale 1ns / 1ps

module sequencer_tb;

  // EXPECTED SEQUENCE
  localparam realtime CLOCK_PERIOD  = 31.25;    // ns, 32 MHz tester clock
  localparam int      SYNC_CLOCKS   = 2;        // two-flop synchronisers on the release and the carrier
  localparam int      SETTLE_CLOCKS = 4000;
  localparam int      HALF_CLOCKS   = 16000;
  localparam int      SKIP_CLOCKS   = 4000;
  localparam int      EDGES         = 32;
  localparam int      HALVES        = 4;
  localparam int      FRAME_BITS    = 16 * HALVES;
  localparam int      TAIL_CLOCKS   = 1000;

  // A carrier change this close to a clock edge may be sampled at that edge or the next one.
  localparam realtime EDGE_TIE        = 0.0011; // ns, 1 ps and rounding
  localparam real     MODEL_TOLERANCE = 0.01;   // clocks, recorded edges against the model's period

  localparam int FIRST_STEP  = SYNC_CLOCKS + SETTLE_CLOCKS;
  localparam int FRAME_START = FIRST_STEP + HALVES * HALF_CLOCKS;
  localparam int DONE_CLOCK  = FRAME_START + FRAME_BITS + 1;
  localparam int LAST_CLOCK  = DONE_CLOCK + TAIL_CLOCKS;

  localparam logic [1:0]  ELECTRODE = 2'b00;
  localparam logic [1:0]  SHORT     = 2'b01;
  localparam logic [1:0]  STEP_POS  = 2'b10;
  localparam logic [1:0]  STEP_NEG  = 2'b11;
  localparam logic [15:0] INVALID   = 16'hFFFF;

  localparam int MESSAGES_PER_CASE = 8;

  // DUT AND CARRIER
  logic       clk = 1'b0;
  logic       rstn = 1'b1;
  logic       test = 1'b0;
  wire        carrier;
  logic [1:0] sel;
  logic       sdo;
  logic       done;

  carrier_model carrier_unit (.carrier(carrier));

  sequencer dut (
      .CLK    (clk),
      .RSTN   (rstn),
      .TEST   (test),
      .CARRIER(carrier),
      .SEL    (sel),
      .SDO    (sdo),
      .DONE   (done)
  );

  // A stopped clock rests low.
  bit clock_on = 1'b1;

  always #(CLOCK_PERIOD / 2) if (clock_on || clk) clk = ~clk;

  int      cycle = 0;
  realtime posedge_time;

  // CLOCK AND CARRIER RECORD
  // Kept from the opening of a case, for the counts that the RTL must give.
  realtime clock_edges[$];
  realtime carrier_times[$];
  logic    carrier_levels[$];
  logic    carrier_initial;
  realtime rises[$];

  always @(posedge clk) begin
    cycle++;
    posedge_time = $realtime;
    clock_edges.push_back($realtime);
  end

  always @(carrier) begin
    carrier_times.push_back($realtime);
    carrier_levels.push_back(carrier);
  end

  always @(posedge carrier) rises.push_back($realtime);

  // CASE BOOKKEEPING
  string   case_name;
  int      case_failures;
  int      failures = 0;
  realtime half_start[HALVES];
  int      half_start_edge[HALVES];  // index in clock_edges
  int      current_half;
  event    half_begins;
  real     nominal_hz[HALVES];      // 0 where the carrier is not one frequency across the count

  task automatic fail(input string message);
    case_failures++;
    if (case_failures <= MESSAGES_PER_CASE) $display("%s: %s", case_name, message);
  endtask

  task automatic open_case(input string name);
    case_name     = name;
    case_failures = 0;
    carrier_unit.stop();
    foreach (nominal_hz[h]) nominal_hz[h] = 0.0;
    set_test(1'b0);
    set_rstn(1'b1);
    hold(ELECTRODE, 1'b0, 1'b0, 16, "TEST low before the case");
    clock_edges.delete();
    carrier_times.delete();
    carrier_levels.delete();
    carrier_initial = carrier;
    rises.delete();
  endtask

  task automatic close_case;
    if (case_failures > 0) begin
      failures++;
      $display("FAILED %s (%0d checks)", case_name, case_failures);
    end
  endtask

  // TESTER INPUTS
  // Driven a quarter period after the falling edge, so a release always has a whole clock ahead of it.
  task automatic set_test(input logic value);
    @(negedge clk);
    #(CLOCK_PERIOD / 4) test = value;
  endtask

  task automatic set_rstn(input logic value);
    @(negedge clk);
    #(CLOCK_PERIOD / 4) rstn = value;
  endtask

  // OUTPUT CHECKS
  task automatic expect_outputs(input logic [1:0] sel_expected, input logic sdo_expected,
                                input logic done_expected, input string where);
    if (sel !== sel_expected || sdo !== sdo_expected || done !== done_expected)
      fail($sformatf("%s: SEL %b SDO %b DONE %b, expected %b %b %b", where, sel, sdo, done,
                     sel_expected, sdo_expected, done_expected));
  endtask

  task automatic hold(input logic [1:0] sel_expected, input logic sdo_expected, input logic done_expected,
                      input int clocks, input string where);
    #1 expect_outputs(sel_expected, sdo_expected, done_expected, where);
    repeat (clocks) begin
      @(negedge clk);
      expect_outputs(sel_expected, sdo_expected, done_expected, where);
    end
  endtask

  // EXPECTED COUNTS
  // The counts are rebuilt from the record as the RTL takes them. The carrier level sampled at
  // clock edge k reaches carrier_rise after edge k + 1, which the counter acts on at edge k + 2.
  // Waiting starts after the last clock of the skip, and a count is kept if its 32nd rise is
  // acted on by the clock that ends the half. With early set, a change within EDGE_TIE of an edge
  // is taken as sampled at that edge, otherwise at the next one.
  function automatic logic [15:0] expected_result(input int h, input bit early);
    int         skip_end;
    int         half_end;
    int         change;
    logic       level;
    logic [1:0] history;    // sampled levels at edges k - 1 and k
    int         acted;      // rises acted on in the window
    int         first;      // edge that acts on the first of them

    skip_end = half_start_edge[h] + SKIP_CLOCKS;
    half_end = half_start_edge[h] + HALF_CLOCKS;
    level    = carrier_initial;
    change   = 0;
    history  = 2'b00;
    acted    = 0;
    first    = 0;
    for (int k = skip_end - 3; k + 2 <= half_end && k < clock_edges.size(); k++) begin
      while (change < carrier_times.size()
             && (early ? carrier_times[change] <= clock_edges[k] + EDGE_TIE
                       : carrier_times[change] < clock_edges[k] - EDGE_TIE)) begin
        level = carrier_levels[change];
        change++;
      end
      history = {history[0], level};
      if (history === 2'b01 && k + 2 > skip_end) begin
        if (acted == 0) first = k + 2;
        if (acted == EDGES) return 16'(k + 2 - first);
        acted++;
      end
    end
    return INVALID;
  endfunction

  // Recorded rises against the model's period, which shows that a case drove the carrier it meant to.
  task automatic check_model(input int h);
    realtime window_open;
    realtime window_close;
    int      first;
    real     clocks;
    real     nominal;

    if (nominal_hz[h] <= 0.0) return;
    window_open  = half_start[h] + (SKIP_CLOCKS - SYNC_CLOCKS) * CLOCK_PERIOD;
    window_close = half_start[h] + (HALF_CLOCKS - SYNC_CLOCKS) * CLOCK_PERIOD;
    nominal      = EDGES * 1.0e9 / nominal_hz[h] / CLOCK_PERIOD;
    first        = -1;
    foreach (rises[i]) if (first < 0 && rises[i] > window_open) first = i;
    if (first < 0 || first + EDGES >= rises.size() || rises[first + EDGES] >= window_close) begin
      fail($sformatf("half %0d: %g Hz carrier gave no 32 periods in the window", h, nominal_hz[h]));
      return;
    end
    clocks = (rises[first + EDGES] - rises[first]) / CLOCK_PERIOD;
    if (clocks - nominal > MODEL_TOLERANCE || nominal - clocks > MODEL_TOLERANCE)
      fail($sformatf("half %0d: recorded edges span %.3f clocks, the model's period gives %.3f",
                     h, clocks, nominal));
  endtask

  task automatic compare_counts(input logic [FRAME_BITS-1:0] frame);
    logic [15:0] count;
    logic [15:0] early;
    logic [15:0] late;
    string       expected;
    string       summary;

    summary = "";
    for (int h = 0; h < HALVES; h++) begin
      count = frame[FRAME_BITS-1-16*h -: 16];
      early = expected_result(h, 1'b1);
      late  = expected_result(h, 1'b0);
      if (early == late) expected = $sformatf("%0d", early);
      else               expected = $sformatf("%0d or %0d", early, late);
      summary  = {summary, $sformatf(" %0d (%s)", count, expected)};
      if (count !== early && count !== late)
        fail($sformatf("count %0d is %0d, expected %s", h + 1, count, expected));
      check_model(h);
    end
    $display("%s: counts%s", case_name, summary);
  endtask

  // ONE SEQUENCE
  // Follows the sequence clock by clock from a release, sampling the outputs at the falling
  // edges. It returns after stop_after clocks, or after the tail in SHORT when stop_after is 0.
  task automatic follow(input int stop_after);
    int                    released;
    int                    elapsed;
    int                    position;
    int                    half;
    logic [FRAME_BITS-1:0] frame;

    released = cycle;
    #1 expect_outputs(SHORT, 1'b0, 1'b0, "at release");
    forever begin
      @(negedge clk);
      elapsed = cycle - released;
      if (stop_after > 0 && elapsed > stop_after) return;

      if (elapsed < FIRST_STEP) begin
        expect_outputs(SHORT, 1'b0, 1'b0, $sformatf("settle clock %0d", elapsed));
      end else if (elapsed < FRAME_START) begin
        position = (elapsed - FIRST_STEP) % HALF_CLOCKS;
        half     = (elapsed - FIRST_STEP) / HALF_CLOCKS;
        if (position == 0) begin
          half_start[half]      = posedge_time;
          half_start_edge[half] = clock_edges.size() - 1;
          current_half     = half;
          ->half_begins;
        end
        expect_outputs(half % 2 ? STEP_NEG : STEP_POS, 1'b0, 1'b0,
                       $sformatf("half %0d clock %0d", half, position));
      end else if (elapsed == FRAME_START) begin
        expect_outputs(SHORT, 1'b0, 1'b0, "end of the last half");
      end else if (elapsed < DONE_CLOCK) begin
        position = elapsed - FRAME_START - 1;
        if (sdo !== 1'b0 && sdo !== 1'b1) fail($sformatf("SDO is %b at frame bit %0d", sdo, position));
        frame[FRAME_BITS-1-position] = sdo;
        if (sel !== SHORT || done !== 1'b0)
          fail($sformatf("frame bit %0d: SEL %b DONE %b, expected %b 0", position, sel, done, SHORT));
      end else begin
        expect_outputs(SHORT, 1'b0, 1'b1, $sformatf("clock %0d after the frame", elapsed - DONE_CLOCK));
        if (elapsed == LAST_CLOCK) begin
          compare_counts(frame);
          return;
        end
      end
    end
  endtask

  task automatic release_and_follow(input int stop_after);
    set_test(1'b1);
    follow(stop_after);
  endtask

  // CARRIER SCRIPTS
  // Each runs beside follow() and is stopped when follow() returns.
  task automatic at_half_starts(input real positive_hz, input real negative_hz, input realtime delay);
    forever begin
      @(half_begins);
      #(delay);
      carrier_unit.set_frequency(current_half % 2 ? negative_hz : positive_hz);
    end
  endtask

  task automatic on_select_change(input real positive_hz, input real negative_hz);
    forever begin
      @(sel);
      case (sel)
        STEP_POS: carrier_unit.set_frequency(positive_hz);
        STEP_NEG: carrier_unit.set_frequency(negative_hz);
        default:  ;
      endcase
    end
  endtask

  task automatic stop_in_half(input int stopped_half, input real hz, input int periods);
    forever begin
      @(half_begins);
      if (current_half == stopped_half) begin
        #((SKIP_CLOCKS * CLOCK_PERIOD) + periods * 1.0e9 / hz);
        carrier_unit.stop();
      end else if (current_half == stopped_half + 1) begin
        carrier_unit.start(hz);
      end
    end
  endtask

  // The change lands on a rising carrier edge inside the count.
  task automatic change_inside_count(input real first_hz, input real second_hz, input int periods);
    realtime window_open;
    forever begin
      @(half_begins);
      carrier_unit.set_frequency(first_hz);
      window_open = half_start[current_half] + (SKIP_CLOCKS - SYNC_CLOCKS) * CLOCK_PERIOD;
      #(window_open - $realtime);
      repeat (periods + 1) @(posedge carrier);
      carrier_unit.set_frequency(second_hz);
    end
  endtask

  // A first edge half a clock either side of the end of the skip, and a frequency change inside
  // the count, so that a count starting one edge early or late reads differently.
  task automatic edge_at_skip_end(input real first_hz, input real second_hz, input int periods);
    realtime first_edge;
    forever begin
      @(half_begins);
      carrier_unit.stop();
      first_edge = half_start[current_half] + (SKIP_CLOCKS - SYNC_CLOCKS) * CLOCK_PERIOD
                   + (current_half % 2 ? 0.5 : -0.5) * CLOCK_PERIOD;
      #(first_edge - $realtime);
      carrier_unit.start(first_hz);
      repeat (periods) @(posedge carrier);
      carrier_unit.set_frequency(second_hz);
    end
  endtask

  // The 32nd edge the given share of a clock either side of the end of the half. With no offset
  // and a period of whole clocks, every edge lies on a clock edge.
  task automatic edge_at_half_end(input real hz, input real offset);
    realtime first_edge;
    forever begin
      @(half_begins);
      carrier_unit.stop();
      first_edge = half_start[current_half] + (HALF_CLOCKS - SYNC_CLOCKS) * CLOCK_PERIOD
                   + (current_half % 2 ? offset : -offset) * CLOCK_PERIOD - EDGES * 1.0e9 / hz;
      #(first_edge - $realtime);
      carrier_unit.start(hz);
    end
  endtask

  typedef enum {STEP, STOP_IN_THIRD_HALF, CHANGE_AT_SELECT, CHANGE_IN_COUNT, SKIP_END, HALF_END,
                ON_HALF_END} script_t;

  task automatic run_script(input script_t script);
    case (script)
      STEP:               at_half_starts(236.0e3, 251.0e3, 20.0e3);
      STOP_IN_THIRD_HALF: stop_in_half(2, 240.0e3, 17);
      CHANGE_AT_SELECT:   on_select_change(200.0e3, 300.0e3);
      CHANGE_IN_COUNT:    change_inside_count(240.0e3, 320.0e3, 11);
      SKIP_END:           edge_at_skip_end(240.0e3, 320.0e3, 10);
      HALF_END:           edge_at_half_end(240.0e3, 0.5);
      ON_HALF_END:        edge_at_half_end(250.0e3, 0.0);
    endcase
  endtask

  // CASES
  task automatic constant_carrier(input string name, input real hz);
    open_case(name);
    foreach (nominal_hz[h]) nominal_hz[h] = hz;
    #(0.37 * 1.0e9 / hz) carrier_unit.start(hz);
    release_and_follow(0);
    close_case();
  endtask

  // The case is opened, and the carrier set up, by the caller.
  task automatic scripted(input script_t script);
    fork
      release_and_follow(0);
      run_script(script);
    join_any
    disable fork;
    close_case();
  endtask

  task automatic test_dropped(input string name, input int clocks);
    open_case(name);
    foreach (nominal_hz[h]) nominal_hz[h] = 240.0e3;
    carrier_unit.start(240.0e3);
    release_and_follow(clocks);
    set_test(1'b0);
    hold(ELECTRODE, 1'b0, 1'b0, 200, "TEST low after a start");
    release_and_follow(0);
    close_case();
  endtask

  task automatic rstn_pulsed(input string name, input int clocks);
    open_case(name);
    foreach (nominal_hz[h]) nominal_hz[h] = 240.0e3;
    carrier_unit.start(240.0e3);
    release_and_follow(clocks);
    set_rstn(1'b0);
    hold(SHORT, 1'b0, 1'b0, 3, "RSTN low with TEST high");
    set_rstn(1'b1);
    follow(0);
    close_case();
  endtask

  // Flops forced unknown with the clock stopped and TEST low, as if they had missed the reset. The
  // outputs then come from the gating alone.
  task automatic unknown_flops;
    open_case("electrode_with_unknown_flops");
    carrier_unit.start(240.0e3);
    clock_on = 1'b0;
    force dut.state     = 'x;
    force dut.half      = 'x;
    force dut.sdo_bit   = 1'bx;
    force dut.done_flag = 1'bx;
    force dut.sel_flops = 'x;
    force carrier       = 1'bx;
    #100;
    if (!$isunknown(dut.sel_flops))
      fail($sformatf("the SEL flops are known (%b), the case does not start unknown", dut.sel_flops));
    expect_outputs(ELECTRODE, 1'b0, 1'b0, "unknown flops and carrier, TEST low, no clock");
    force carrier = 1'b1;
    #100 expect_outputs(ELECTRODE, 1'b0, 1'b0, "unknown flops, carrier stuck high, TEST low, no clock");
    release dut.state;
    release dut.half;
    release dut.sdo_bit;
    release dut.done_flag;
    release dut.sel_flops;
    release carrier;
    clock_on = 1'b1;
    hold(ELECTRODE, 1'b0, 1'b0, 16, "clock restarted with TEST low");
    close_case();
  endtask

  initial begin
    constant_carrier("carrier_150k", 150.0e3);
    constant_carrier("carrier_240k", 240.0e3);
    constant_carrier("carrier_450k", 450.0e3);

    // LNA step, settled inside the skip
    open_case("step");
    nominal_hz = '{236.0e3, 251.0e3, 236.0e3, 251.0e3};
    carrier_unit.start(243.0e3);
    scripted(STEP);

    open_case("dead_carrier");
    release_and_follow(0);
    close_case();

    // 32 periods at 80 kHz outlast the 12 000 clocks after the skip.
    open_case("slow_carrier_80k");
    carrier_unit.start(80.0e3);
    release_and_follow(0);
    close_case();

    open_case("carrier_stops_mid_count");
    nominal_hz = '{240.0e3, 240.0e3, 0.0, 240.0e3};
    carrier_unit.start(240.0e3);
    scripted(STOP_IN_THIRD_HALF);

    open_case("change_at_step_boundary");
    nominal_hz = '{200.0e3, 300.0e3, 200.0e3, 300.0e3};
    carrier_unit.start(240.0e3);
    scripted(CHANGE_AT_SELECT);

    open_case("change_at_carrier_edge_in_count");
    carrier_unit.start(240.0e3);
    scripted(CHANGE_IN_COUNT);

    open_case("edge_at_skip_end");
    scripted(SKIP_END);

    open_case("edge_at_half_end");
    scripted(HALF_END);

    open_case("edges_on_clock_edges");
    scripted(ON_HALF_END);

    test_dropped("test_dropped_mid_count", FIRST_STEP + HALF_CLOCKS + 6000);
    test_dropped("test_dropped_after_done", 0);
    rstn_pulsed("rstn_pulsed_mid_count", FIRST_STEP + 2 * HALF_CLOCKS + 7000);
    rstn_pulsed("rstn_pulsed_in_frame", FRAME_START + 20);
    unknown_flops();

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
