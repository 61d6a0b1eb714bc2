* thr: discriminator threshold error, referred to gout (bias + disc + lsdn, schematic)
* The rising trip (where lsdn's output crosses DVDD/2 as gout rises) minus vth. gout rises as a
* quasi-static ramp, 30 mV in 30 us (1 mV/us: the 27 ns comparator delay moves the trip 0.03 mV),
* not a .dc sweep: the hysteresis makes the trip a fold that .dc continuation fails on in some
* mismatch samples, while the transient passes it.
* iref: 10 uA with 10 Meg, 1 nH + 1 pF at the pin. vth: a source referred to AVDD through 10 k
* (1 nH, 1 pF pad), at the gout baseline (AVDD - 1.37 V at tt, where the gain stage's servo holds
* it) plus 10 mV (0.5 PE). gout is driven through 14 k, the gain stage's output resistance, and
* starts 90 mV below vth (an operating point far from the trip), steps to 15 mV below it by
* 1 us and passes vth at about 17 us. pwr_a/pwr_ab come from lsup, driven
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
Vth AVDD vths 1.36
Rth vths vthp 10k
Lth vthp vth 1n
Cth vth 0 1p
* gout driven through 14 k
Vg gs 0 pwl(0 {vdd-1.45} 0.5u {vdd-1.45} 1u {vdd-1.375} 2u {vdd-1.375} 32u {vdd-1.345})
Rg gs gout 14k
Xd gout vth dout in_disc pwr_a pwr_ab AVDD 0 disc
Xs dout hit DVDD 0 lsdn
* kit buffer ports: X A VDD VSS
Xbuf hbuf hit DVDD 0 sg13g2_buf_1
.include $ROOT/build/kit.inc
* rshunt: 100 pA/V from every node (1 nA into 10 k or 14 k: 10 uV). Without it the operating
* point of some mismatch samples failed (1 in 200 with 10 pA/V; doc/notes/disc.md).
.option rshunt=1e10 itl1=1000
.control
set num_threads=1
tran 10n 32u
let dhalf=v(dvdd)[0]/2
set dh=$&dhalf
meas tran h0 find v(hit) at=2u
echo "thr_hit_before_ramp_v = $&h0"
if h0 gt $dh
  echo "thr: the output was high before the ramp reached vth"
  quit 1
end
meas tran vr find v(gout) when v(hit)=$dh rise=1 td=2u
meas tran vt find v(vth) when v(hit)=$dh rise=1 td=2u
meas tran pa find v(pwr_a) at=2u
echo "thr_pwr_a_v = $&pa"
let err=(vr-vt)*1000
echo "error_mv = $&err"
.endc
.end
