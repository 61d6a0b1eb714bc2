* lin: linearity of the gout peak from 1 to 50 photoelectrons
*
* The awake analog top (pwr = 1, fast = 0 from bench logic sources) with the bench SiPM takes
* pulses of 1, 2, 5, 10, 20 and 50 photoelectrons, 1 us apart. Each peak is taken above the
* baseline just before its pulse; a least-squares line through zero is fitted to peak against
* photoelectrons, and error_pct is the worst deviation of a peak from that line, in percent of
* the line's value there. The threshold is set from the operating point to the awake gout
* baseline plus 10 mV (0.5 PE).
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
I2 cath sn dc 0 EXP(0 6.5306u 1.2u 1n 1.2u 50n)
I5 cath sn dc 0 EXP(0 16.327u 2.2u 1n 2.2u 50n)
I10 cath sn dc 0 EXP(0 32.653u 3.2u 1n 3.2u 50n)
I20 cath sn dc 0 EXP(0 65.306u 4.2u 1n 4.2u 50n)
I50 cath sn dc 0 EXP(0 163.27u 5.2u 1n 5.2u 50n)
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
* gminfactor = 2 (dynamic gmin stepped by 2 in place of 10): with 10 the first operating point
* fails every stepping at slow_hot; the point found is the same (gout to 0.01 mV)
.option itl1=1000 gminfactor=2
.csparam vddc={vdd}
.nodeset v(xdut.gout)={vdd-1.45}
* Operating points: the first, with the threshold far from gout, converges by itself; the next,
* with the threshold 10 mV above the baseline, start from it (every net's voltage becomes its
* .nodeset through build/benches/ns_afe.inc, same corner and sample). Started from nothing, that
* one failed gmin and source stepping at slow_cold (pe) and at the hot corners (lin), and fell
* back to a transient operating point.
* rshunt = 1e11 at 3.6 V (10 pA/V from every node): with the disc's one-shot edge detectors the
* first operating point fell back at fast_hot without it; it moves the 1-PE peak there by
* 0.15 mV (17.39 to 17.54 mV, pe).
.control
set num_threads=1
if vddc gt 3.5
  option rshunt=1e11
end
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
save v(xdut.gout)
tran 0.1n 5.8u 0 0.25n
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
meas tran m0 max g from=0.2u to=0.6u
meas tran b1 find g at=1.195u
meas tran m1 max g from=1.2u to=1.6u
meas tran b2 find g at=2.195u
meas tran m2 max g from=2.2u to=2.6u
meas tran b3 find g at=3.195u
meas tran m3 max g from=3.2u to=3.6u
meas tran b4 find g at=4.195u
meas tran m4 max g from=4.2u to=4.6u
meas tran b5 find g at=5.195u
meas tran m5 max g from=5.2u to=5.6u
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
if pk[0] gt 0
  echo "pk1_mv = $&pk1_mv"
  echo "pk50_mv = $&pk50_mv"
  echo "error_pct = $&worst"
else
  echo "lin: the 1 photoelectron peak is not positive"
  quit 1
end
* for the datasheet's plots (make plots): the six peaks against photoelectrons
set tp = $curplot
setplot new
let n_pe = {$tp}.npe
let peak_v = {$tp}.pk
setscale n_pe
write lin_peaks.raw peak_v
setplot $tp
.endc
.end
