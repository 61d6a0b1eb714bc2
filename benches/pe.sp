* pe: one photoelectron through the awake channel; peak, rise time and SNR at gout
*
* The analog top with the bench SiPM, pads and bond wires; pwr = 1 and fast = 0 from bench
* logic sources (the sequencer's awake state). The threshold is set from the operating point to
* the awake gout baseline plus 10 mV (0.5 PE). Figures: peak_mv (gout above its awake baseline),
* rise_ns (10 to 90% of that peak), snr (peak over the rms noise that .noise integrates at gout
* from 10 kHz to 1 GHz; an estimate, since ngspice devices are silent in transient).
.include $ROOT/build/kit.inc
.include $ROOT/benches/bench.inc
.include $ROOT/ip/clupix_afe.spice
.include $ROOT/build/benches/ns_afe.inc

Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Xdut in vth iref pwr fast hit_raw awake AVDD 0 DVDD 0 clupix_afe

* bench SiPM: one photoelectron (160 fC, 1 ns rise, 50 ns decay) at 100 ns
Xs in cath sn sa sa sipm
Iph cath sn dc 0 ac 1 EXP(0 3.2653u 100n 1n 100n 50n)
Xi iref AVDD irefpin
* threshold: AVDD + v(thl), 1.4 V below AVDD for the operating point, then the baseline + 10 mV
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
* at every corner) and itl1 = 1000.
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
* rshunt = 1e12 at -40 C, as wake, hits and thline: without it slow_cold's first operating point
* failed with R_D at half length; it moves slow_cold's peak by 0.01 mV.
.control
set num_threads=1
if vddc gt 3.5
  option rshunt=1e11
end
let tempc = $temp
if tempc lt 0
  option rshunt=1e12
end
op
let base = v(xdut.gout)
set basev = $&base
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
noise v(xdut.gout) Iph dec 40 10k 1G 1
* for the datasheet's plots (make plots): the noise density at gout and the 1-PE pulse
set filetype=binary
setplot noise1
write pe_noise.raw onoise_spectrum
setplot noise2
let vn = onoise_total
set vnv = $&vn
save v(xdut.gout)
tran 0.05n 400n 0 0.2n
let base = $basev
* the pulse, with the baseline the figures are taken from (the first operating point)
let gbase = v(xdut.gout)*0 + base
write pe_tran.raw v(xdut.gout) gbase
meas tran gmax max v(xdut.gout) from=100n to=300n
let gpk = gmax - base
let lo = base + 0.1*gpk
let hi = base + 0.9*gpk
meas tran t10 when v(xdut.gout)=lo rise=1 from=100n
meas tran t90 when v(xdut.gout)=hi rise=1 from=100n
if t90 gt t10
  let peak_mv = gpk*1e3
  let rise_ns = (t90 - t10)*1e9
  echo "peak_mv = $&peak_mv"
  echo "rise_ns = $&rise_ns"
else
  echo "pe: the rise measures failed"
  quit 1
end
let vn = $vnv
let snr = gpk/vn
let noise_uv = vn*1e6
echo "noise_uv = $&noise_uv"
echo "snr = $&snr"
.endc
.end
