* Ring copy of the chain noise bench, for the carrier's sensitivities. meas.chainnoise sets
* ictl_rest and ictl_gain_1k (the chain's control current and its gain from the electrodes at
* 1 kHz).
VDD vdd 0 {vdd}

* RING COPY FOR THE CARRIER SENSITIVITIES
* A ring runs from an ideal control current equal to the chain's. The injection sources
* add current beside the control input, the NMOS reference and the stage 1 starve devices.
Iring ictl_ring 0 0.75u
Iib_ring ib_ring 0 0.25u
Xring vdd 0 ictl_ring ib_ring carrier_ring hakea_vco
Xtx_ring vdd 0 carrier_ring tx_ring hakea_tx
Rtissue tx_ring tissue 2k
Ctissue tissue 0 1n
Rleak tissue 0 10meg
Iadd_ctl ictl_ring 0 0
Iadd_nbr vdd xring.nbr 0
Iadd_p vdd xring.p1 0
Iadd_n xring.q1 0 0
.ic v(xring.n1)=0

.control
* CARRIER SENSITIVITIES OF THE RING COPY
* Runs: rest, then 5% more current at the control input, the NMOS reference, the stage 1 PMOS
* starve device and the stage 1 NMOS starve device.
setplot const
let ictl_rest = $ictl_rest
let gain_1k = $ictl_gain_1k
let step_ctl = 0.05 * ictl_rest
let step_nbr = 0.05 * ictl_rest / 2
let step_p = 0.05 * ictl_rest
let step_n = 0.05 * ictl_rest * 2
let carrier_hz = vector(5)
let v_ctl = vector(5)
let v_nbr = vector(5)
alter iring dc = $&ictl_rest
let k = 0
while k < 5
  let add_ctl = 0
  let add_nbr = 0
  let add_p = 0
  let add_n = 0
  if k = 1
    let add_ctl = step_ctl
  end
  if k = 2
    let add_nbr = step_nbr
  end
  if k = 3
    let add_p = step_p
  end
  if k = 4
    let add_n = step_n
  end
  alter iadd_ctl dc = $&add_ctl
  alter iadd_nbr dc = $&add_nbr
  alter iadd_p dc = $&add_p
  alter iadd_n dc = $&add_n
  op
  let v_ctl[k] = v(ictl_ring)
  let v_nbr[k] = v(xring.nbr)
  destroy all
  tran 50n 60u
  let level = v(vdd)[0] / 2
  * The slow ring node, not the carrier, gives the edge times: interpolated on a nanosecond
  * edge at this step they scatter by tens of nanoseconds.
  meas tran period trig v(xring.n3) val=$&level rise=3 targ v(xring.n3) val=$&level rise=13
  let carrier_hz[k] = 10 / period
  destroy all
  let k = k + 1
end
let rest_khz = carrier_hz[0] / 1000
let ctl_hz_per_v = (carrier_hz[1] - carrier_hz[0]) / (v_ctl[1] - v_ctl[0])
let nbr_hz_per_v = (carrier_hz[2] - carrier_hz[0]) / (v_nbr[2] - v_nbr[0])
let p_hz_per_a = (carrier_hz[3] - carrier_hz[0]) / step_p
let n_hz_per_a = (carrier_hz[4] - carrier_hz[0]) / step_n
let input_hz_per_v = abs(ctl_hz_per_v) * gain_1k
print rest_khz ctl_hz_per_v nbr_hz_per_v p_hz_per_a n_hz_per_a input_hz_per_v
echo "input_hz_per_v $&input_hz_per_v" > slopes.txt
echo "nbr_hz_per_v $&nbr_hz_per_v" >> slopes.txt
echo "p_hz_per_a $&p_hz_per_a" >> slopes.txt
echo "n_hz_per_a $&n_hz_per_a" >> slopes.txt
.endc
