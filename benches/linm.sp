* linm: linearity and 1-PE peak for the mismatch rows (lin's pulses, closer together)
*
* The awake analog top (pwr = 1, fast = 0 from bench logic sources) with the bench SiPM takes
* pulses of 1, 2, 5, 10, 20 and 50 photoelectrons, 0.5 us apart (lin: 1 us), and a run of
* 3.1 us. The threshold is set from the operating point to the awake gout baseline plus 10 mV
* (0.5 PE). Each peak is taken above the baseline 5 ns before its pulse; a least-squares line
* through zero is fitted to peak against photoelectrons, and error_pct is the worst deviation of
* a peak from that line, in percent of the line's value there; pk1_mv is the 1-PE peak and
* base_mv the awake gout baseline.
.include $ROOT/build/kit.inc
.include $ROOT/benches/bench.inc
.include $ROOT/ip/clupix_afe.spice
.include $ROOT/build/benches/ns_afe.inc

Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Xdut in vth iref pwr fast hit_raw awake AVDD 0 DVDD 0 clupix_afe

Xs in cath sn sa sa sipm
* 3.2653 uA per photoelectron: 160 fC / (50 ns - 1 ns) for the double exponential
I1 cath sn dc 0 EXP(0 3.2653u 0.2u 1n 0.2u 50n)
I2 cath sn dc 0 EXP(0 6.5306u 0.7u 1n 0.7u 50n)
I5 cath sn dc 0 EXP(0 16.327u 1.2u 1n 1.2u 50n)
I10 cath sn dc 0 EXP(0 32.653u 1.7u 1n 1.7u 50n)
I20 cath sn dc 0 EXP(0 65.306u 2.2u 1n 2.2u 50n)
I50 cath sn dc 0 EXP(0 163.27u 2.7u 1n 2.7u 50n)
Xi iref AVDD irefpin
* threshold: AVDD + v(thl), 1.4 V below AVDD for the operating point, then the baseline + 10 mV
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
let base = v(xdut.gout)
let base_mv = base*1e3
set basemv = $&base_mv
let thl = base + 10m - v(avdd)
let nsi = 0
foreach nsn $ns_d_nets
  let nsv = v($nsn)
  alterparam ns_d_$&nsi = $&nsv
  let nsi = nsi + 1
end
alterparam ns_d_use = 1
alterparam thlp = $&thl
reset
save v(xdut.gout)
tran 0.1n 3.1u 0 1n
let g = v(xdut.gout)
let npe = vector(6)
let pk = vector(6)
let npe[0] = 1
let npe[1] = 2
let npe[2] = 5
let npe[3] = 10
let npe[4] = 20
let npe[5] = 50
meas tran b0 find g at=0.195u
meas tran m0 max g from=0.2u to=0.5u
meas tran b1 find g at=0.695u
meas tran m1 max g from=0.7u to=1.0u
meas tran b2 find g at=1.195u
meas tran m2 max g from=1.2u to=1.5u
meas tran b3 find g at=1.695u
meas tran m3 max g from=1.7u to=2.0u
meas tran b4 find g at=2.195u
meas tran m4 max g from=2.2u to=2.5u
meas tran b5 find g at=2.695u
meas tran m5 max g from=2.7u to=3.0u
let pk[0] = m0 - b0
let pk[1] = m1 - b1
let pk[2] = m2 - b2
let pk[3] = m3 - b3
let pk[4] = m4 - b4
let pk[5] = m5 - b5
* least-squares slope through zero, then the worst relative deviation
let s = mean(npe*pk)/mean(npe*npe)
let dev = abs(pk - s*npe)/(s*npe)*100
let worst = vecmax(dev)
let pk1_mv = pk[0]*1e3
let pk50_mv = pk[5]*1e3
if vecmin(pk) gt 0
  echo "base_mv = $basemv"
  echo "pk1_mv = $&pk1_mv"
  echo "pk50_mv = $&pk50_mv"
  echo "error_pct = $&worst"
else
  echo "linm: a peak is not positive"
  quit 1
end
.endc
.end
