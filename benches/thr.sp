* thr: discriminator threshold error, referred to gout (bias + disc + lsdn, schematic)
* The rising trip (where lsdn's output crosses DVDD/2 as gout rises) minus vth. gout rises as a
* quasi-static ramp, 30 mV in 30 us (1 mV/us: the 15 ns comparator delay moves the trip 0.015 mV),
* not a .dc sweep: the hysteresis makes the trip a fold that .dc continuation fails on in some
* mismatch samples, while the transient passes it.
* iref: 10 uA with 10 Meg, 1 nH + 1 pF at the pin. vth: a source referred to AVDD through 10 k
* (1 nH, 1 pF pad), at the planned gout baseline (AVDD - 1.4 V) plus 10 mV (0.5 PE). gout is
* driven through 14 k, the gain stage's output resistance. pwr_a/pwr_ab come from lsup, driven
* by a bench logic source (1 ns edges through 100 ohm); lsdn's output drives a kit buffer input.
* Prints error_mv (signed, mV). A sweep that finds no trip prints nothing, and the run fails.
Vdd AVDD 0 {vdd}
Vdv DVDD 0 {dvdd}
* iref pin
Iref 0 irefp 10u
Rref irefp 0 10Meg
Lref irefp iref 1n
Cref iref 0 1p
* pwr: DVDD logic level (awake) through 100 ohm into lsup; the run starts awake, so no wake-up
* transient (during which the blanked disc output may pulse) precedes the ramp
Vpwr pwrs 0 {dvdd}
Rpwr pwrs pwr 100
Xup pwr pwr_a pwr_ab DVDD 0 AVDD 0 lsup
Xb iref ip_rgcs in_rgcb ikeep ip_gain in_gain in_disc pwr_a pwr_ab AVDD 0 bias
* the other bias outputs feed diodes like those of the blocks they serve
XL1 in_rgcb in_rgcb AVDD AVDD sg13_hv_pmos w=4u l=2u
XL2 in_gain in_gain AVDD AVDD sg13_hv_pmos w=20u l=2u ng=2
XL4 ip_rgcs ip_rgcs 0 0 sg13_hv_nmos w=2u l=4u
XL5 ip_gain ip_gain 0 0 sg13_hv_nmos w=7.5u l=4u
XL6 ikeep ikeep 0 0 sg13_hv_nmos w=1u l=20u
* threshold pin
Vth AVDD vths 1.39
Rth vths vthp 10k
Lth vthp vth 1n
Cth vth 0 1p
* gout driven through 14 k
Vg gs 0 pwl(0 {vdd-1.405} 1u {vdd-1.405} 31u {vdd-1.375})
Rg gs gout 14k
Xd gout vth dout in_disc pwr_a pwr_ab AVDD 0 disc
Xs dout hit DVDD 0 lsdn
* kit buffer ports: X A VDD VSS
Xbuf hbuf hit DVDD 0 sg13g2_buf_1
.include $ROOT/build/kit.inc
* convergence aids: without them about 1 run in 6 of the mismatch set fails its operating point
* at the iref pin (gmin and source stepping both fail). The pin is held at its usual level
* (1.69 V at tt) for the transient's operating point only and released at t = 0 (the ramp starts
* at 1 us), and rshunt adds 0.1 nA/V at each node (0.2 nA into 10 k or 14 k: 3 uV, 0.003 mV).
.ic v(irefp)=1.7 v(iref)=1.7
.option rshunt=1e10
.control
set num_threads=1
tran 10n 31u
let dhalf=v(dvdd)[0]/2
set dh=$&dhalf
meas tran h0 find v(hit) at=1u
echo "thr_hit_before_ramp_v = $&h0"
meas tran vr find v(gout) when v(hit)=$dh rise=1 td=1u
meas tran vt find v(vth) when v(hit)=$dh rise=1 td=1u
meas tran pa find v(pwr_a) at=1u
echo "thr_pwr_a_v = $&pa"
let err=(vr-vt)*1000
echo "error_mv = $&err"
.endc
.end
