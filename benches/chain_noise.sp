hakea-probe whole-chain input noise, ring held
* KLU breaks .noise.
.option sparse

VDD vdd 0 {vdd}

* IBIAS WITH THE SHOT NOISE OF 1 UA
* Rshot makes 4kT/R = 2qI at 1 uA, and Fshot copies its noise current into the pin without
* adding any bias current.
Ibias vdd ibias 1u
Rbias vdd ibias 1g
Rshot shot 0 r={2 * 8.617333e-5 * (temper + 273.15) / 1u}
Vshot shot 0 0
Fshot vdd ibias Vshot 1

Vrstn rstn 0 {vdd}
Vtest test 0 0
Xbias vdd 0 ibias rstn test settle settleb rstn_int ib_lna ib_gm ib_vco hakea_bias

* ELECTRODES
Vsig sig 0 dc 0 ac 1
Relp sig elp_c 20k
Celp elp_c elp 1n
Reln 0 eln_c 20k
Celn eln_c eln 1n

* MUX IN ELECTRODE, LNA
Vsel1 sel1 0 0
Vsel0 sel0 0 0
Vvtest vtest 0 0
Xstep vtest 0 tap1 0 hakea_step
Xmux vdd 0 elp eln tap1 0 sel1 sel0 inp inn hakea_mux
Xlna vdd 0 inp inn outp outn ib_lna settle settleb hakea_lna
* WIRE LOAD
Cw_outp outp 0 15f
* WIRE LOAD
Cw_outn outn 0 15f

* CORE
* The core's two cells are placed as in hakea_core, with a zero-volt source in the control line
* that reads the control current for the ring copy below.
Xgm vdd 0 outp outn ib_gm settleb ictl_gm hakea_gm
Victl ictl_gm ictl 0
Xvco vdd 0 ictl ib_vco carrier hakea_vco
* WIRE LOAD
Cw_ictl ictl 0 20f

* RING HELD
* Every ring node is held by its own source, so the ring cannot switch and each stage's starve
* noise reaches its hold source. Held low, the PMOS starve devices carry their current, and held
* high, the NMOS starve devices do.
Vlevel level 0 {0.3*vdd}
Vhold1 level hold1 0
Rhold1 hold1 xvco.n1 1
Hstage1 stage1 0 Vhold1 1
Vhold2 level hold2 0
Rhold2 hold2 xvco.n2 1
Hstage2 stage2 0 Vhold2 1
Vhold3 level hold3 0
Rhold3 hold3 xvco.n3 1
Hstage3 stage3 0 Vhold3 1

* RING COPY FOR THE CARRIER SENSITIVITIES
* A second ring runs from an ideal control current equal to the chain's. The injection sources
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
op
let ictl_a = -i(victl)
print ictl_a

* GAIN FROM THE ELECTRODES TO THE CONTROL NODE
ac lin 1 1k 1k
let ictl_gain_1k = mag(v(ictl))
print ictl_gain_1k

* NOISE
* Each analysis leaves its per-device totals in its second plot, which is written out whole.
set filetype=ascii
noise v(ictl) vsig dec 20 300 6k 1
write ictl_noise.raw
noise v(xvco.nbr) vsig dec 20 300 6k 1
write nbr_noise.raw
noise v(stage1) vsig dec 20 300 6k 1
write stage1_p_noise.raw
noise v(stage2) vsig dec 20 300 6k 1
write stage2_p_noise.raw
noise v(stage3) vsig dec 20 300 6k 1
write stage3_p_noise.raw
let level_high = 0.7 * @vdd[dc]
alter vlevel dc = $&level_high
noise v(stage1) vsig dec 20 300 6k 1
write stage1_n_noise.raw
noise v(stage2) vsig dec 20 300 6k 1
write stage2_n_noise.raw
noise v(stage3) vsig dec 20 300 6k 1
write stage3_n_noise.raw

* CARRIER SENSITIVITIES OF THE RING COPY
* Runs: rest, then 5% more current at the control input, the NMOS reference, the stage 1 PMOS
* starve device and the stage 1 NMOS starve device.
setplot const
let ictl_rest = op1.ictl_a
let gain_1k = ac1.ictl_gain_1k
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
.end
