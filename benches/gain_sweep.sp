* Core sweep of the gain bench over the input that +-1 mV maps to, on a driven core alone. meas.gain
* sets lna_cm and lna_gain (the LNA's output common mode and 1 kHz gain from the band run).
VDD vdd 0 {vdd}
.include core_fixture.sp

.control
* Each point is referred to the LNA input, so the fitted slope is the conversion gain. The
* frequency is fitted over every edge of the last ring node, whose slow edges give exact
* crossing times. The nanosecond carrier edges, interpolated over 50 ns steps, scatter by tens of
* nanoseconds and alone read as 0.3 % of span, so the carrier is recorded only for its shortest
* period. Each point runs twelve ring periods. The sweep vectors live in the constants plot, which
* every transient plot can see, and each transient plot is destroyed once its record is written.
save carrier2 xcore2.xvco.n3
setplot const
let lna_gain = $lna_gain
let cm = $lna_cm
let points = 7
let k = 0
echo -n "" > sweep.txt
while k < points
  let input_v = (k - (points - 1) / 2) / ((points - 1) / 2) * 1e-3
  let core_v = input_v * lna_gain
  alter vcp dc = $&cm + $&core_v / 2
  alter vcn dc = $&cm - $&core_v / 2
  tran 50n 50u
  wrdata carrier_{$&k}.txt v(carrier2) v(xcore2.xvco.n3)
  echo "$&input_v carrier_{$&k}.txt" >> sweep.txt
  destroy all
  let k = k + 1
end
.endc
