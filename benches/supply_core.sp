* Static slopes of the core for the supply bench, on a driven core alone, from short transients.
* meas.supply sets outp_v and outn_v (the LNA outputs at the operating point) and fits the
* frequency of each record. Runs: operating point, differential input +20 mV, common mode +20 mV,
* supply +50 mV. Each runs about nine ring periods.
VDD vdd 0 {vdd}
.include core_fixture.sp

.control
save carrier2 xcore2.xvco.n3
setplot const
let vp = $outp_v
let vn = $outn_v
let vs = @vdd[dc]
let delta_in = 0.02
let delta_supply = 0.05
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
  tran 50n 40u
  wrdata carrier_{$&k}.txt v(carrier2) v(xcore2.xvco.n3)
  destroy all
  let k = k + 1
end
.endc
