* thr: discriminator threshold error, referred to gout (bias + disc + lsdn, schematic)
* The rising trip (where lsdn's output crosses DVDD/2 as gout rises) minus vth. gout rises as a
* quasi-static ramp, 30 mV in 30 us (1 mV/us: the 27 ns comparator delay moves the trip 0.03 mV),
* not a .dc sweep: the hysteresis makes the trip a fold that .dc continuation fails on in some
* mismatch samples, while the transient passes it.
* iref: 10 uA with 10 Meg, 1 nH + 1 pF at the pin. vth: a source referred to AVDD through 10 k
* (1 nH, 1 pF pad), at the gout baseline (AVDD - 1.37 V at tt, where the gain stage's servo holds
* it) plus 10 mV (0.5 PE). gout is driven through 14 k, the gain stage's output resistance, and
* follows AVDD 90 mV below vth through the power-up (to 3 us), steps to 15 mV below it by 4 us
* and passes vth at about 20 us. pwr_a/pwr_ab come from lsup, driven
* by a bench logic source (1 ns edges through 100 ohm); lsdn's output drives a kit buffer input.
* Prints error_mv (signed, mV). A sweep that finds no trip prints nothing, and the run fails.
* supplies ramp up from 0 over 1 us: the run starts from nothing (uic) and has no operating point
Vdd AVDD 0 pwl(0 0 1u {vdd})
Vdv DVDD 0 pwl(0 0 1u {dvdd})
* iref pin
Iref 0 irefp pwl(0 0 1u 10u)
Rref irefp 0 10Meg
Lref irefp iref 1n
Cref iref 0 1p
* pwr: DVDD through 100 ohm into lsup (awake from power-up)
Rpwr DVDD pwr 100
Xup pwr pwr_a pwr_ab DVDD 0 AVDD 0 lsup
Xb iref ip_rgcs in_rgcb ikeep ip_gain in_gain in_disc pwr_a pwr_ab AVDD 0 bias
* the other bias outputs feed diodes like those of the blocks they serve
XL1 in_rgcb in_rgcb AVDD AVDD sg13_hv_pmos w=4u l=2u
XL2 in_gain in_gain AVDD AVDD sg13_hv_pmos w=20u l=2u ng=2
XL4 ip_rgcs ip_rgcs 0 0 sg13_hv_nmos w=2u l=4u
XL5 ip_gain ip_gain 0 0 sg13_hv_nmos w=7.5u l=4u
XL6 ikeep ikeep 0 0 sg13_hv_nmos w=1u l=20u
* threshold pin
Bth vths 0 V = max(0, v(AVDD) - 1.36)
Rth vths vthp 10k
Lth vthp vth 1n
Cth vth 0 1p
* gout driven through 14 k
Vgr gsr 0 pwl(0 -1.45 3u -1.45 4u -1.375 5u -1.375 35u -1.345)
Bg gs 0 V = max(0, v(AVDD) + v(gsr))
Rg gs gout 14k
Xd gout vth dout in_disc pwr_a pwr_ab AVDD 0 disc
Xs dout hit DVDD 0 lsdn
* kit buffer ports: X A VDD VSS
Xbuf hbuf hit DVDD 0 sg13g2_buf_1
.include $ROOT/build/kit.inc
* rshunt: 100 pA/V from every node (1 nA into 10 k or 14 k: 10 uV). The run starts from a
* power-up (uic), not an operating point: started from one, 5 of 50 mismatch samples fell back
* to a transient operating point (doc/notes/benches.md).
.option rshunt=1e10 itl1=1000
.control
set num_threads=1
tran 10n 35u 0 10n uic
let dhalf=v(dvdd)[0]/2
set dh=$&dhalf
meas tran h0 find v(hit) at=5u
echo "thr_hit_before_ramp_v = $&h0"
if h0 gt $dh
  echo "thr: the output was high before the ramp reached vth"
  quit 1
end
meas tran vr find v(gout) when v(hit)=$dh rise=1 td=5u
meas tran vt find v(vth) when v(hit)=$dh rise=1 td=5u
meas tran pa find v(pwr_a) at=5u
echo "thr_pwr_a_v = $&pa"
let err=(vr-vt)*1000
echo "error_mv = $&err"
.endc
.end
