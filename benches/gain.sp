hakea-probe conversion gain, linearity and LNA band
.param sig_ac=1
VDD vdd 0 {vdd}
.include chain_fixture.sp

.control
save outp outn carrier2 xcore2.xvco.n3

* DRIVEN CORE OFF FOR THE OPERATING POINT AND AC RUN
* With the free-running ring in the DC solution, gmin and source stepping fail in most runs and
* ngspice falls back to a 10 us transient operating point, which is no DC solution for the LNA's
* teraohm nodes (LNA gain 0.08 in tt sample 9). The ring's reference comes back for the sweep.
alter ibias2 dc = 0
op
let lna_cm_v = (v(outp) + v(outn)) / 2
print lna_cm_v

* LNA BAND
ac dec 40 0.01 1meg
let gain = mag(v(outp) - v(outn))
meas ac lna_gain_1k find gain at=1k
meas ac gain_mid max gain
let edge = gain_mid / sqrt(2)
meas ac highpass_hz when gain=edge rise=1
meas ac lowpass_hz when gain=edge fall=1
let lowpass_khz = lowpass_hz / 1000
print lowpass_khz

* CORE SWEEP OVER THE INPUT THAT +-1 MV MAPS TO
* Each point is referred to the LNA input, so the fitted slope is the conversion gain. The
* frequency is fitted over every edge of the last ring node, whose slow edges give exact
* crossing times. The nanosecond carrier edges, interpolated over 50 ns steps, scatter by tens of
* nanoseconds and alone read as 0.3 % of span, so the carrier is recorded only for its shortest
* period. At tt on the extracted core, halving the time step to 25 ns moves the linearity from
* 0.451 to 0.453 % of span. The sweep vectors live in the constants plot, which every transient plot can see, and
* each transient plot is destroyed once its record is written.
setplot const
let lna_gain = ac1.lna_gain_1k
let cm = op1.lna_cm_v
let points = 7
alter ibias2 dc = 1u
let k = 0
echo -n "" > sweep.txt
while k < points
  let input_v = (k - (points - 1) / 2) / ((points - 1) / 2) * 1e-3
  let core_v = input_v * lna_gain
  alter vcp dc = $&cm + $&core_v / 2
  alter vcn dc = $&cm - $&core_v / 2
  tran 50n 100u
  wrdata carrier_{$&k}.txt v(carrier2) v(xcore2.xvco.n3)
  echo "$&input_v carrier_{$&k}.txt" >> sweep.txt
  destroy all
  let k = k + 1
end
.endc
.end
