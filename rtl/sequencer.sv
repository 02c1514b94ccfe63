// Self-test sequencer that steps the input mux and counts carrier edges for the gain test.

module sequencer #(
    parameter int SETTLE_CLOCKS = 4000,
    parameter int HALF_CLOCKS   = 16000,
    parameter int SKIP_CLOCKS   = 4000,
    parameter int EDGES         = 32
) (
    input  logic       CLK,
    input  logic       RSTN,      // power-on reset or pad, active low
    input  logic       TEST,
    input  logic       CARRIER,
    output logic [1:0] SEL,
    output logic       SDO,
    output logic       DONE
);

  localparam logic [1:0] SHORT     = 2'b01;
  localparam logic [1:0] STEP_POS  = 2'b10;

  localparam int TIMER_WIDTH = $clog2(HALF_CLOCKS > SETTLE_CLOCKS ? HALF_CLOCKS : SETTLE_CLOCKS);
  localparam int EDGE_WIDTH  = $clog2(EDGES);

  localparam logic [TIMER_WIDTH-1:0] SETTLE_LAST = TIMER_WIDTH'(SETTLE_CLOCKS - 1);
  localparam logic [TIMER_WIDTH-1:0] HALF_LAST   = TIMER_WIDTH'(HALF_CLOCKS - 1);
  localparam logic [TIMER_WIDTH-1:0] SKIP_LAST   = TIMER_WIDTH'(SKIP_CLOCKS - 1);
  localparam logic [EDGE_WIDTH-1:0]  EDGE_LAST   = EDGE_WIDTH'(EDGES - 1);

  localparam logic [1:0] SETTLE   = 2'd0;   // all-zero state, see the output gating
  localparam logic [1:0] STEP     = 2'd1;
  localparam logic [1:0] SHIFT    = 2'd2;
  localparam logic [1:0] FINISHED = 2'd3;

  typedef enum logic [1:0] {SKIP, WAIT, COUNT, HELD} phase_t;

  // RESET AND TEST SYNCHRONISER
  // TEST low is an asynchronous reset like RSTN, so the machine is idle in
  // normal mode even with the clock stopped. Release is synchronised, and a
  // later TEST high reruns the whole sequence from the SHORT settle.
  logic       run_request;
  logic [1:0] release_sync;
  logic       run_n;

  assign run_request = RSTN & TEST;

  always_ff @(posedge CLK or negedge run_request)
    if (!run_request) release_sync <= 2'b00;
    else              release_sync <= {release_sync[0], 1'b1};

  assign run_n = release_sync[1];

  // CARRIER SYNCHRONISER
  logic [2:0] carrier_sync;               // two synchroniser flops, then edge history
  logic       carrier_rise;

  always_ff @(posedge CLK or negedge run_n)
    if (!run_n) carrier_sync <= 3'b000;
    else        carrier_sync <= {carrier_sync[1:0], CARRIER & TEST};

  assign carrier_rise = carrier_sync[1] & ~carrier_sync[2];

  // SEQUENCE AND COUNTER
  logic [1:0]             state;
  phase_t                 phase;
  logic [TIMER_WIDTH-1:0] timer;
  logic [1:0]             half;           // half-period index
  logic [EDGE_WIDTH-1:0]  edges;
  logic [15:0]            count;
  logic [63:0]            results;        // first count in the top word
  logic [5:0]             bit_index;
  logic                   sdo_bit;
  logic                   done_flag;

  logic [15:0] count_next;
  logic        last_edge;
  logic [15:0] result;
  logic [1:0]  state_next;
  logic [1:0]  half_next;
  logic [1:0]  sel_flops;                 // SEL of the next state, stored as SEL ^ SHORT

  assign count_next = (count == 16'hFFFF) ? 16'hFFFF : count + 16'd1;
  assign last_edge  = (phase == COUNT) && carrier_rise && (edges == EDGE_LAST);

  always_comb begin
    if (phase == HELD)  result = count;
    else if (last_edge) result = count_next;
    else                result = 16'hFFFF;
  end

  // NEXT STATE
  always_comb begin
    state_next = state;
    half_next  = half;
    case (state)
      SETTLE:   if (timer == SETTLE_LAST) state_next = STEP;
      STEP: begin
        if (timer == HALF_LAST) begin
          half_next = half + 2'd1;
          if (half == 2'd3) state_next = SHIFT;
        end
      end
      SHIFT:    if (bit_index == 6'd63) state_next = FINISHED;
      FINISHED: ;
    endcase
  end

  // STEP_NEG in the odd halves
  function automatic logic [1:0] select_code(input logic [1:0] state_value, input logic odd_half);
    return (state_value == STEP) ? {STEP_POS[1], odd_half} : SHORT;
  endfunction

  always_ff @(posedge CLK or negedge run_n) begin
    if (!run_n) begin
      state     <= SETTLE;
      phase     <= SKIP;
      timer     <= '0;
      half      <= 2'd0;
      edges     <= '0;
      count     <= 16'd0;
      results   <= 64'd0;
      bit_index <= 6'd0;
      sdo_bit   <= 1'b0;
      done_flag <= 1'b0;
      sel_flops <= 2'b00;
    end else begin
      state     <= state_next;
      half      <= half_next;
      sel_flops <= select_code(state_next, half_next[0]) ^ SHORT;

      case (state)
        SETTLE: begin
          if (timer == SETTLE_LAST) timer <= '0;
          else                      timer <= timer + 1'b1;
        end

        STEP: begin
          case (phase)
            SKIP: if (timer == SKIP_LAST) phase <= WAIT;
            WAIT: begin
              if (carrier_rise) begin
                phase <= COUNT;
                count <= 16'd0;
                edges <= '0;
              end
            end
            COUNT: begin
              count <= count_next;
              if (last_edge)         phase <= HELD;
              else if (carrier_rise) edges <= edges + 1'b1;
            end
            HELD: ;
          endcase

          // Half-period end. A count still open gives 0xFFFF.
          if (timer == HALF_LAST) begin
            results <= {results[47:0], result};
            timer   <= '0;
            phase   <= SKIP;
          end else begin
            timer <= timer + 1'b1;
          end
        end

        SHIFT: begin
          sdo_bit   <= results[63];
          results   <= {results[62:0], 1'b0};
          bit_index <= bit_index + 6'd1;
        end

        FINISHED: begin
          sdo_bit   <= 1'b0;
          done_flag <= 1'b1;
        end
      endcase
    end
  end

  // OUTPUT GATING
  // SEL comes from flops loaded with the code of the next state, so each bit
  // changes once at the clock edge and never follows the decode of the state
  // flops. The change from SHORT to STEP_POS still moves both bits, and the mux
  // can see ELECTRODE or STEP_NEG for the skew between their two paths. The
  // flops hold SEL ^ SHORT, so a simulator that starts every flop at zero and
  // never sees a reset edge still gives SHORT. TEST gates the outputs without a
  // clock. TEST low gives ELECTRODE (00) and quiet test pads whatever the flops
  // hold.
  assign SEL  = (sel_flops ^ SHORT) & {2{TEST}};
  assign SDO  = sdo_bit & TEST;
  assign DONE = done_flag & TEST;

endmodule
