* pe: one photoelectron through the awake channel; peak, rise time and SNR at gout
*
* The analog top with the bench SiPM, pads and bond wires; pwr = 1 and fast = 0 from bench
* logic sources (the sequencer's awake state). Figures: peak_mv (gout above its awake
* baseline), rise_ns (10 to 90% of that peak), snr (peak over the rms noise that .noise
* integrates at gout from 10 kHz to 1 GHz; an estimate, since ngspice devices are silent in
* transient).
.include $ROOT/build/kit.inc
.include $ROOT/benches/bench.inc
.include $ROOT/ip/clupix_afe.spice

Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Xdut in vth iref pwr fast hit_raw awake AVDD 0 DVDD 0 clupix_afe

* bench SiPM: 100 pF, 10 ohm, one photoelectron (160 fC, 1 ns rise, 50 ns decay) at 100 ns
Xhv cath sipm_hv
Csipm cath sn 100p
Rsipm sn inb 10
Iph cath sn dc 0 ac 1 EXP(0 3.2653u 100n 1n 100n 50n)
Xpin_in inb in pinbw
* reference current and threshold (referred to AVDD, through 10 k)
Iref 0 irefb 10u
Rref irefb 0 10Meg
Xpin_ir irefb iref pinbw
Vth AVDD vths dc 1.4
Rth vths vthb 10k
Xpin_th vthb vth pinbw
* sequencer outputs in the awake state, DVDD logic through 100 ohm
Vpwr pwrs 0 {dvdd}
Rpwr pwrs pwr 100
Vfast fasts 0 0
Rfast fasts fast 100
* loads on the logic outputs: a kit buffer input each
Xld1 ld1 hit_raw DVDD 0 sg13g2_buf_1
Xld2 ld2 awake DVDD 0 sg13g2_buf_1

.control
set num_threads=1
op
let base = v(xdut.gout)
set basev = $&base
noise v(xdut.gout) Iph dec 40 10k 1G 1
setplot noise2
let vn = onoise_total
set vnv = $&vn
save v(xdut.gout)
tran 0.05n 400n 0 0.2n
let base = $basev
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
