* The core sweep of the test-mode bench on a driven core alone. meas.testmode sets lna_cm and
* lna_gain (the LNA's output common mode and 1 kHz gain from the chain's run).
VDD vdd 0 {vdd}
.include core_fixture.sp

.control
save carrier2 xcore2.xvco.n3
setplot const
let lna_gain = $lna_gain
let cm = $lna_cm

* CORE SWEEP
* The seven points of the gain bench over the input that +-1 mV maps to, and one point 10 %
* beyond each end, which the step at the LNA output reaches. Normal mode as in the gain bench.
echo -n "" > sweep.txt
let k = 0
while k < 9
  let input_v = (k - 4) / 3 * 1e-3
  if k = 0
    let input_v = -1.1e-3
  end
  if k = 8
    let input_v = 1.1e-3
  end
  let core_v = input_v * lna_gain
  alter vcp dc = $&cm + $&core_v / 2
  alter vcn dc = $&cm - $&core_v / 2
  tran 50n 50u
  wrdata curve_{$&k}.txt v(carrier2) v(xcore2.xvco.n3)
  echo "$&input_v curve_{$&k}.txt" >> sweep.txt
  destroy all
  let k = k + 1
end
.endc
