// Behavioural carrier of the ring oscillator, with a frequency that the testbench sets, changes and stops.

`timescale 1ns / 1ps

module carrier_model (
    output logic carrier
);

  real         frequency_hz = 0.0;
  bit          running = 1'b0;
  real         progress = 0.0;        // share of the current half period already run
  realtime     progress_time = 0.0;
  int unsigned generation = 0;        // a toggle whose generation is stale is dropped

  initial carrier = 1'b0;

  // TOGGLE SCHEDULE
  task automatic toggle_after(input realtime delay, input int unsigned id);
    #(delay);
    if (id == generation) begin
      carrier       = ~carrier;
      progress      = 0.0;
      progress_time = $realtime;
      schedule();
    end
  endtask

  task automatic schedule;
    realtime remaining;
    remaining = (1.0 - progress) * 0.5e9 / frequency_hz;
    if (remaining < 0.0) remaining = 0.0;
    generation++;
    fork
      toggle_after(remaining, generation);
    join_none
  endtask

  // CONTROL
  // A rising edge now, then the given frequency.
  task automatic start(input real hz);
    if (running) $fatal(1, "carrier_model: start while running");
    if (hz <= 0.0) $fatal(1, "carrier_model: start at %g Hz", hz);
    frequency_hz  = hz;
    running       = 1'b1;
    carrier       = 1'b1;
    progress      = 0.0;
    progress_time = $realtime;
    schedule();
  endtask

  // The phase is kept across a change, as in a ring whose starve current moves. A change in the
  // time step of a toggle takes effect from that toggle.
  task automatic set_frequency(input real hz);
    if (hz <= 0.0) $fatal(1, "carrier_model: set_frequency to %g Hz", hz);
    if (running) begin
      progress += ($realtime - progress_time) * 2.0e-9 * frequency_hz;
      progress_time = $realtime;
    end
    frequency_hz = hz;
    if (running) schedule();
  endtask

  // The carrier stays low until the next start.
  task automatic stop;
    generation++;
    running = 1'b0;
    carrier = 1'b0;
  endtask

endmodule
