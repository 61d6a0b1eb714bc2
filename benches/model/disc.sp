* model/disc: the discriminator's parameters for the channel model (scripts/model_bench.py)
*
* bias, disc and lsdn awake; the threshold pin 1.39 V below AVDD through the bench pin (10 k,
* 1 nH, 1 pF); gout driven through 14 k (the gain stage's output resistance) with 200 fF.
* Transient: gout steps 10 mV over the threshold (the hit and its hysteresis start), then falls
* at 20 mV/us; out's falling crossing (the comparator's delay at this slope, about 1 mV, is in it).
* Then the re-trigger hold-off: a hit at +25 mV released by a step to -10 mV, then +5 mV 80 ns
* later (the release is over, the hold-off not): out rises again only when the hold-off has
* fallen below 5 mV; the same with +15 mV.
* DC, at tight tolerances: gout swept up through the threshold (0.25 uV steps near the trip);
* out's 10, 50 and 90 % crossings.
*   trip_uv        rising trip minus the threshold (uV)
*   w1090_nv       gout's span between out's 10 and 90 % crossings (nV)
*   w_step_nv      the fine sweep's step (nV): the width is known to no better
*   fall_uv        gout at the falling crossing minus the threshold (uV)
*   d10_ns         out's delay after the first step (10 mV of overdrive) (ns)
*   ho5_ns, ho15_ns   from out's fall to its next rise with 5 and 15 mV of overdrive (ns)
Vdd AVDD 0 {vdd}
Vdv DVDD 0 {dvdd}
Xi iref AVDD irefpin
Xb iref ip_rgcs in_rgcb ikeep ip_gain in_gain in_disc pwr_a pwr_ab AVDD 0 bias
XL1 in_rgcb in_rgcb AVDD AVDD sg13_hv_pmos w=4u l=2u
XL2 in_gain in_gain AVDD AVDD sg13_hv_pmos w=4u l=2u
XL4 ip_rgcs ip_rgcs 0 0 sg13_hv_nmos w=2u l=4u
XL5 ip_gain ip_gain 0 0 sg13_hv_nmos w=2u l=2u
XL6 ikeep ikeep 0 0 sg13_hv_nmos w=1u l=20u
Vpwr pwrs 0 {vdd}
Rpwr pwrs pwr_a 100
Vpwrb pwrbs 0 0
Rpwrb pwrbs pwr_ab 100
Vtl tl 0 dc -1.39
Xt vth AVDD tl 0 vthpin ofs=0
* gout: AVDD - 1.39 V, + Vsw (the DC sweep; -10 mV in the transient), + the transient's step
* and ramp
Vbase gb 0 {vdd-1.39}
Vsw gw gb dc 0
Vtr gs gw pwl(0 0 50n 0 52n 20m 150n 20m 1150n 0 1300n 0 1302n 35m 1450n 35m 1452n 0
+ 1530n 0 1532n 15m 1950n 15m 1952n 0 2030n 0 2032n 25m 2400n 25m)
Rg gs gout 14k
Cg gout 0 200f
Xd gout vth dout in_disc pwr_a pwr_ab AVDD 0 disc
Xs dout hit DVDD 0 lsdn
Cl hit 0 5f
.option rshunt=1e11 itl1=1000
.control
set num_threads=1
op
let vt = v(vth)
set vtv = $&vt
let gb = v(gb)
set gbv = $&gb
let a10 = 0.1*v(avdd)
let a50 = 0.5*v(avdd)
let a90 = 0.9*v(avdd)
set s10 = $&a10
set s50 = $&a50
set s90 = $&a90
alter vsw dc=-10m
tran 0.5n 2400n
meas tran gf find v(gout) when v(dout)=$s50 fall=1 from=150n
let fall_uv = (gf - $vtv)*1e6
echo "fall_uv = $&fall_uv"
meas tran tr1 when v(dout)=$s50 rise=1
meas tran tf2 when v(dout)=$s50 fall=2
meas tran tr3 when v(dout)=$s50 rise=3
meas tran tf3 when v(dout)=$s50 fall=3
meas tran tr4 when v(dout)=$s50 rise=4
let d10_ns = (tr1 - 52n)*1e9
let ho5_ns = (tr3 - tf2)*1e9
let ho15_ns = (tr4 - tf3)*1e9
echo "d10_ns = $&d10_ns"
echo "ho5_ns = $&ho5_ns"
echo "ho15_ns = $&ho15_ns"
alter vsw dc=0
* the DC edge is steeper than the solver resolves at reltol 1e-4 (gout moved in 1 uV grains):
* the sweeps run at reltol 1e-7, vntol 1e-10
option reltol=1e-7 vntol=1e-10
* coarse: the trip within 20 uV; fine: 0.25 uV steps 25 uV either side of it
dc vsw -3m 3m 20u
meas dc c50 find v(gout) when v(dout)=$s50 rise=1
let lo = c50 - $gbv - 25u
let hi = c50 - $gbv + 25u
set slo = $&lo
set shi = $&hi
dc vsw $slo $shi 0.25u
meas dc g10 find v(gout) when v(dout)=$s10 rise=1
meas dc g50 find v(gout) when v(dout)=$s50 rise=1
meas dc g90 find v(gout) when v(dout)=$s90 rise=1
let trip_uv = (g50 - $vtv)*1e6
let w1090_nv = (g90 - g10)*1e9
echo "trip_uv = $&trip_uv"
echo "w1090_nv = $&w1090_nv"
let w_step_nv = 0.25u*1e9
echo "w_step_nv = $&w_step_nv"
.endc
.end
