* The chain of the gain bench in test mode. The command that runs this deck puts the corner's
* header and cells in front of it, and sets sel1_pwl and sel0_pwl (the select lines' corners) and
* run_end. They are strings, because $& prints a vector to six digits only.
.param sig_ac=1
VDD vdd 0 {vdd}
.include chain_fixture.sp

* STEP PAD
Vvtest vtest_s 0 0
Rvtest vtest_s vtest 50

.control
set num_threads=1
set xtrtol=7
save outp outn inp inn sel1 sel0 carrier2 xcore2.xvco.n3
let supply = @vdd[dc]

* DRIVEN CORE OFF FOR THE OPERATING POINT, AC AND STEP RUNS
* The free-running ring breaks the LNA's operating point, as in the gain bench.
alter ibias2 dc = 0
op
let lna_cm_v = (v(outp) + v(outn)) / 2
echo "lna_cm_v $&lna_cm_v" > lna.txt

* LNA GAIN AT 1 KHZ
* Behind the 20 kOhm and 1 nF electrode, from an ideal source at the pads, and behind 100 pF.
ac lin 1 1k 1k
let lna_gain_1k = mag(v(outp) - v(outn))
echo "lna_gain_1k $&lna_gain_1k" >> lna.txt
alter relp = 1m
alter reln = 1m
alter celp = 1
alter celn = 1
ac lin 1 1k 1k
let lna_gain_ideal_1k = mag(v(outp) - v(outn))
echo "lna_gain_ideal_1k $&lna_gain_ideal_1k" >> lna.txt
alter relp = 20k
alter reln = 20k
alter celp = 100p
alter celn = 100p
ac lin 1 1k 1k
let lna_gain_100p_1k = mag(v(outp) - v(outn))
echo "lna_gain_100p_1k $&lna_gain_100p_1k" >> lna.txt
alter celp = 1n
alter celn = 1n

* Kept for the core sweep, because every analysis plot is destroyed before it.
setplot const
let lna_gain = ac1.lna_gain_1k
let cm = op1.lna_cm_v

* STEP THROUGH THE MUX
* The select lines follow the sequencer's own record, from SHORT through STEP_POS and STEP_NEG
* twice and back to SHORT. The divider draws its 1 uA from VTEST through the tester's 50 Ohm.
alter vtest dc = $&supply
alter vvtest dc = 1.0
alter vsel0 dc = $&supply
alter @vsel1[pwl] = [ $sel1_pwl ]
alter @vsel0[pwl] = [ $sel0_pwl ]
tran 0.1u $run_end 0 0.5u
wrdata step.txt v(outp)-v(outn) v(inp)-v(inn) v(sel1) v(sel0)
destroy all

* CORE SWEEP
* The seven points of the gain bench over the input that +-1 mV maps to, and one point 10 %
* beyond each end, which the step at the LNA output reaches. Normal mode as in the gain bench.
alter vtest dc = 0
alter vvtest dc = 0
alter vsel0 dc = 0
alter @vsel1[pwl] = [ 0 0 1 0 ]
alter @vsel0[pwl] = [ 0 0 1 0 ]
alter ibias2 dc = 1u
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
