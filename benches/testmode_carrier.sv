// Carrier whose frequency follows a table against time, with its phase integrated between rows.

`timescale 1ns / 1fs

module testmode_carrier (
    output logic carrier
);

  real   times[$];                      // s
  real   frequencies[$];                // Hz
  string path;

  // TABLE
  task automatic read_table();
    int    file;
    int    fields;
    string line;
    string rest;
    real   time_s;
    real   frequency_hz;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the carrier table %s", path);
    while ($fgets(line, file) != 0) begin
      fields = $sscanf(line, "%f %f %s", time_s, frequency_hz, rest);
      if (fields != 2) $fatal(1, "%s: row %0d is not a time and a frequency", path, times.size() + 1);
      if (times.size() > 0 && time_s <= times[$])
        $fatal(1, "%s: time %g s does not rise", path, time_s);
      if (!(frequency_hz > 0.0)) $fatal(1, "%s: frequency %g Hz at %g s", path, frequency_hz, time_s);
      times.push_back(time_s);
      frequencies.push_back(frequency_hz);
    end
    $fclose(file);
    if (times.size() < 2) $fatal(1, "%s: %0d rows, at least 2 are needed", path, times.size());
    if (times[0] != 0.0) $fatal(1, "%s: starts at %g s, not at 0", path, times[0]);
  endtask

  // PHASE
  // The frequency is linear inside each row, so the phase is quadratic, and every half cycle
  // is placed at the root of that quadratic rather than on a time grid.
  task automatic run_table();
    real phase;                         // cycles at the start of the row
    real target;                        // next half cycle
    real span;
    real slope;
    real remaining;
    real discriminant;
    real offset;
    real wait_ns;

    phase   = 0.0;
    target  = 0.5;
    carrier = 1'b1;
    for (int row = 0; row + 1 < times.size(); row++) begin
      span  = times[row + 1] - times[row];
      slope = (frequencies[row + 1] - frequencies[row]) / span;
      forever begin
        remaining    = target - phase;
        discriminant = frequencies[row] * frequencies[row] + 2.0 * slope * remaining;
        if (discriminant < 0.0) break;
        offset       = 2.0 * remaining / (frequencies[row] + $sqrt(discriminant));
        if (offset > span) break;
        wait_ns = (times[row] + offset) * 1.0e9 - $realtime;
        if (wait_ns > 0.0) #(wait_ns);
        carrier = ~carrier;
        target  = target + 0.5;
      end
      phase = phase + 0.5 * (frequencies[row] + frequencies[row + 1]) * span;
    end
  endtask

  // Without a table the carrier stays low, and the sequencer gives its select times alone.
  initial begin
    carrier = 1'b0;
    if ($value$plusargs("table=%s", path)) begin
      read_table();
      run_table();
    end
  end

endmodule
