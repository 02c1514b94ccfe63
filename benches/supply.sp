hakea-probe supply sensitivity at 50 Hz, input-referred
.param mc_mm_switch=1
.param sig_ac=0
VDD vdd 0 dc {vdd} ac 0
.include chain_fixture.sp

.control
save outp outn carrier2 xcore2.xvco.n3 vdd

* DRIVEN CORE OFF FOR THE OPERATING POINT AND AC RUNS
* Its reference stays off until the static slopes, so the free-running ring is kept out of the
* DC solution that the AC runs use. With the ring in it, one ss_cold sample failed gmin and source
* stepping, and ngspice fell back to a 10 us transient operating point that left the LNA's
* teraohm nodes far from their DC values.
alter ibias2 dc = 0
op
let outp_op = v(outp)
let outn_op = v(outn)
let lna_cm_v = (outp_op + outn_op) / 2
print lna_cm_v

* LNA OUTPUT PER VOLT OF SUPPLY AND PER VOLT OF INPUT, AT 50 HZ
alter vdd ac = 1
ac lin 1 50 50
let supply_diff = v(outp) - v(outn)
let supply_cm = (v(outp) + v(outn)) / 2
alter vdd ac = 0
alter vsig ac = 1
ac lin 1 50 50
let lna_gain_50 = mag(v(outp) - v(outn))
print lna_gain_50

* STATIC SLOPES OF THE CORE FROM SHORT TRANSIENTS
* Runs: operating point, differential input +20 mV, common mode +20 mV, supply +50 mV. Periods are
* taken on the slow ring node, where interpolated edge times do not scatter with the step.
setplot const
let vp = op1.outp_op
let vn = op1.outn_op
let supply_diff_50 = ac1.supply_diff
let supply_cm_50 = ac1.supply_cm
let lna_gain = ac2.lna_gain_50
let vs = @vdd[dc]
let delta_in = 0.02
let delta_supply = 0.05
let carrier_hz = vector(4)
alter ibias2 dc = 1u
let k = 0
while k < 4
  let p = vp
  let n = vn
  let s = vs
  if k = 1
    let p = vp + delta_in / 2
    let n = vn - delta_in / 2
  end
  if k = 2
    let p = vp + delta_in
    let n = vn + delta_in
  end
  if k = 3
    let s = vs + delta_supply
  end
  alter vcp dc = $&p
  alter vcn dc = $&n
  alter vdd dc = $&s
  tran 50n 80u
  wrdata carrier_{$&k}.txt v(carrier2)
  let level = s / 2
  * A failed measure keeps the value it had, so a missing period reads as -1 and voids the figure.
  let period = -1
  meas tran period trig v(xcore2.xvco.n3) val=$&level rise=3 targ v(xcore2.xvco.n3) val=$&level rise=13
  let carrier_hz[k] = 10 / period
  destroy all
  let k = k + 1
end
let slope_diff = (carrier_hz[1] - carrier_hz[0]) / delta_in
let slope_cm = (carrier_hz[2] - carrier_hz[0]) / delta_in
let slope_supply = (carrier_hz[3] - carrier_hz[0]) / delta_supply

* COMPOSITION WITH PHASES
let conversion = abs(slope_diff) * lna_gain
let diff_term = slope_diff * supply_diff_50
let cm_term = slope_cm * supply_cm_50
let total = diff_term + cm_term + slope_supply
let input_mv_per_v = 1000 * mag(total) / conversion
let lna_diff_mv_per_v = 1000 * mag(diff_term) / conversion
let lna_cm_mv_per_v = 1000 * mag(cm_term) / conversion
let core_mv_per_v = 1000 * abs(slope_supply) / conversion
print slope_diff slope_cm slope_supply
if vecmin(carrier_hz) > 0
  print input_mv_per_v lna_diff_mv_per_v lna_cm_mv_per_v core_mv_per_v
else
  echo "supply: a carrier period was not measured, so no figure is given"
end
.endc
.end
