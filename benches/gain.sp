hakea-probe conversion gain, linearity and LNA band
.param sig_ac=1
VDD vdd 0 {vdd}
.include chain_fixture.sp

.control
save outp outn carrier2 vdd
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
* Each point is referred to the LNA input, so the fitted slope is the conversion gain. The sweep
* vectors live in the constants plot, which every transient plot can see, and each transient
* plot is destroyed once its frequency is taken.
setplot const
let lna_gain = ac1.lna_gain_1k
let cm = op1.lna_cm_v
let points = 9
let input_v = vector(points)
let carrier_hz = vector(points)
let k = 0
echo -n "" > sweep.txt
while k < points
  let input_v[k] = (k - (points - 1) / 2) / ((points - 1) / 2) * 1e-3
  let core_v = input_v[k] * lna_gain
  alter vcp dc = $&cm + $&core_v / 2
  alter vcn dc = $&cm - $&core_v / 2
  tran 50n 200u
  let level = v(vdd)[0] / 2
  meas tran period trig v(carrier2) val=$&level rise=5 targ v(carrier2) val=$&level rise=25
  let carrier_hz[k] = 20 / period
  let input_now = input_v[k]
  let carrier_now = carrier_hz[k]
  echo "$&input_now $&carrier_now" >> sweep.txt
  destroy all
  let k = k + 1
end
let rest_khz = carrier_hz[(points - 1) / 2] / 1000
print rest_khz
.endc
.end
