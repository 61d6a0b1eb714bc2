* psrr: AVDD ripple to gout - vth, 10 kHz to 10 MHz, the awake analog top
*
* The analog top with the bench SiPM, pads and bond wires; pwr = 1 and fast = 0 from bench
* logic sources (the sequencer's awake state). AVDD carries the AC source; the threshold pin's
* source is referred to AVDD (10 k, 1 nH, 1 pF) and set from the operating point to the awake
* gout baseline plus 10 mV. The figure is the transfer from AVDD to the difference that the
* discriminator compares: gout against its own vth input node (after the pin and the on-chip
* threshold filter). Prints the worst gain in dB over 10 kHz to 10 MHz and the frequency where
* it occurs, and the worst gain to the difference of the two follower outputs that the
* comparator's pair sees.
.include $ROOT/build/kit.inc
.include $ROOT/benches/bench.inc
.include $ROOT/ip/clupix_afe.spice
.include $ROOT/build/benches/ns_afe.inc

Vavdd AVDD 0 dc {vdd} ac 1
Vdvdd DVDD 0 {dvdd}
Xdut in vth iref pwr fast hit_raw awake AVDD 0 DVDD 0 clupix_afe

* bench SiPM (dark)
Xs in cath sn sa sa sipm
Xi iref AVDD irefpin
* threshold: AVDD + v(thl), 1.4 V below AVDD for the operating point, then the baseline + 10 mV;
* the source follows AVDD, so it carries the ripple
.param thlp=-1.4
Vthl thl 0 dc {thlp}
Xth vth AVDD thl 0 vthpin ofs=0
* the sequencer's awake state: pwr = 1, fast = 0
Vone one 0 dc 1
Vzero zero 0 dc 0
Xp pwr one DVDD logicpin
Xf fast zero DVDD logicpin
Xl1 hit_raw DVDD ldbuf
Xl2 awake DVDD ldbuf

* For the first operating point: a .nodeset of gout near its baseline (about 1.45 V below AVDD
* at every corner) and itl1 = 1000, as in pe.
.option itl1=1000
.nodeset v(xdut.gout)={vdd-1.45}
* Operating points: the first, with the threshold far from gout, converges by itself; the second,
* with the threshold 10 mV above the baseline, starts from it (every net's voltage becomes its
* .nodeset through build/benches/ns_afe.inc, same corner). Started from nothing, that one fell
* back to a transient operating point at slow_cold (threshold 210 mV off) and left the threshold
* 165 mV below gout at slow_hot.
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
let chk = (v(xdut.xdisc.vtf) - v(xdut.gout))*1e3
echo "vth_minus_gout_mv = $&chk"
if abs(chk - 10) gt 1
  echo "psrr: the threshold did not land 10 mV above the baseline"
  quit 1
end
ac dec 40 10k 10meg
let hd = v(xdut.gout) - v(xdut.xdisc.vtf)
let gdb = db(hd)
let f = real(frequency)
let worst_db = vecmax(gdb)
let n = length(gdb)
let k = 0
let fw = 0
while k lt n
  if gdb[k] ge worst_db
    let fw = f[k]
  end
  let k = k + 1
end
let fw_khz = fw/1e3
let hc = v(xdut.xdisc.gof) - v(xdut.xdisc.vof)
let cdb = vecmax(db(hc))
echo "psrr_worst_db = $&worst_db"
echo "psrr_worst_khz = $&fw_khz"
echo "psrr_comparator_worst_db = $&cdb"
.endc
.end
