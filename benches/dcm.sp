* dcm: the awake channel's DC levels, for mismatch runs
*
* The awake analog top (pwr = 1, fast = 0 from bench logic sources) with the bench SiPM (dark),
* reference and threshold pin (the awake baseline plus 10 mV, set from a first operating point).
* One operating point; gout_mv is the gout baseline and dtia_mv the replica's tracking error,
* tia_out - tia_ref, both in mV.
.include $ROOT/build/kit.inc
.include $ROOT/benches/bench.inc
.include $ROOT/ip/clupix_afe.spice
.include $ROOT/build/benches/ns_afe.inc

Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Xdut in vth iref pwr fast hit_raw awake AVDD 0 DVDD 0 clupix_afe

Xs in cath sn sa sa sipm
Xi iref AVDD irefpin
* threshold: AVDD + v(thl), 1.4 V below AVDD for the first operating point
.param thlp=-1.4
Vthl thl 0 dc {thlp}
Xth vth AVDD thl 0 vthpin ofs=0
Vone one 0 dc 1
Vzero zero 0 dc 0
Xp pwr one DVDD logicpin
Xf fast zero DVDD logicpin
Xl1 hit_raw DVDD ldbuf
Xl2 awake DVDD ldbuf

* For the first operating point: itl1 = 1000 and a .nodeset of gout near its baseline.
.option itl1=1000
.nodeset v(xdut.gout)={vdd-1.45}
* Operating points: the first, with the threshold far from gout, converges by itself; the next,
* with the threshold 10 mV above the baseline, start from it (every net's voltage becomes its
* .nodeset through build/benches/ns_afe.inc, same corner and sample). Started from nothing, that
* one failed gmin and source stepping at slow_cold (pe) and at the hot corners (lin), and fell
* back to a transient operating point.
.control
set num_threads=1
op
let thl = v(xdut.gout) + 10m - v(avdd)
let nsi = 0
foreach nsn $ns_d_nets
  let nsv = v($nsn)
  alterparam ns_d_$&nsi = $&nsv
  let nsi = nsi + 1
end
alterparam ns_d_use = 1
alterparam thlp = $&thl
reset
op
let gout_mv = v(xdut.gout)*1e3
let dtia_mv = (v(xdut.tia_out) - v(xdut.tia_ref))*1e3
let below_avdd_mv = (v(avdd) - v(xdut.gout))*1e3
echo "gout_mv = $&gout_mv"
echo "below_avdd_mv = $&below_avdd_mv"
echo "dtia_mv = $&dtia_mv"
.endc
.end
