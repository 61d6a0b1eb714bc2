* dcm: the awake channel's DC levels, for mismatch runs
*
* The awake analog top (pwr = 1, fast = 0 from bench logic sources) with the bench SiPM (dark),
* reference and threshold pin (the awake baseline plus 10 mV, set from a first operating point).
* One operating point; gout_mv is the gout baseline and dtia_mv the replica's tracking error,
* tia_out - tia_ref, both in mV.
.include $ROOT/build/kit.inc
.include $ROOT/benches/bench.inc
.include $ROOT/ip/clupix_afe.spice

Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Xdut in vth iref pwr fast hit_raw awake AVDD 0 DVDD 0 clupix_afe

Xs in cath sn sa sa sipm
Xi iref AVDD irefpin
* threshold: AVDD + v(thl), 1.4 V below AVDD for the first operating point
Vthl thl 0 dc -1.4
Xth vth AVDD thl 0 vthpin ofs=0
Vone one 0 dc 1
Vzero zero 0 dc 0
Xp pwr one DVDD logicpin
Xf fast zero DVDD logicpin
Xl1 hit_raw DVDD ldbuf
Xl2 awake DVDD ldbuf

* Convergence aid for the mismatch samples: itl1 = 1000, rshunt = 1e11 (10 pA/V from every node
* to ground) and a .nodeset of gout near its baseline. With these, 89 of the 90 samples of the
* mismatch rows converged (fast_hot sample 6 fell back to a transient operating point, which
* opcheck refuses); nodesets on in, tia_out and tia_ref as well, or one that follows the supply,
* converged that sample but lost others (doc/notes/benches.md).
.option itl1=1000 rshunt=1e11
.nodeset v(xdut.gout)={vdd-1.45}
.control
set num_threads=1
op
let thl = v(xdut.gout) + 10m - v(avdd)
alter vthl dc = $&thl
op
let gout_mv = v(xdut.gout)*1e3
let dtia_mv = (v(xdut.tia_out) - v(xdut.tia_ref))*1e3
let below_avdd_mv = (v(avdd) - v(xdut.gout))*1e3
echo "gout_mv = $&gout_mv"
echo "below_avdd_mv = $&below_avdd_mv"
echo "dtia_mv = $&dtia_mv"
.endc
.end
