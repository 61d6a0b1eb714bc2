* hitsn: one hit for each photoelectron with the channel's noise present
*
* ngspice devices are silent in transient, so this bench adds the channel's noise as a seeded
* random voltage in series with the bench SiPM (where the booster's e_n acts on the 100 pF),
* scaled so that the rms noise at gout equals that corner's .noise result (10 kHz to 1 GHz).
* The scale comes from an AC run of the same source: a Gaussian sequence held for T = 2 ns has
* the one-sided density 2 sigma^2 T sinc^2(pi f T), and its rms at gout is the integral of that
* density times |gout / v_series|^2 over 10 kHz to 1 GHz.
* The awake analog top (pwr = 1, fast = 0 from bench logic sources); the threshold is the awake
* gout baseline plus 10 mV (0.5 PE), found in the same deck. Twelve single photoelectrons,
* 300 ns apart from 0.5 us, must give one rising edge of hit_raw each. errors counts, over every
* pulse, |edges in its 200 ns window - 1|, plus every edge outside all windows. noise_mv is
* the rms noise at gout before the first pulse, as simulated (the calibration's check).
.include $ROOT/build/kit.inc
.include $ROOT/benches/bench.inc
.include $ROOT/ip/clupix_afe.spice
.include $ROOT/build/benches/ns_afe.inc

Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Xdut in vth iref pwr fast hit_raw awake AVDD 0 DVDD 0 clupix_afe

Xs in cath sn sx inb sipm
* the noise: a seeded Gaussian sequence (2 ns steps, sigma 1 mV before scaling) in series
Vnz nz 0 dc 0 trrandom(2 2n 0 1m 0)
* the AC source for the scale, separate (an ac value on the trrandom source spoiled the operating point)
Vac nza nz dc 0 ac 1
Enz sx inb nza 0 1
Iph cath sn dc 0 ac 1
I01 cath sn dc 0 EXP(0 3.2653u 0.50u 1n 0.50u 50n)
I02 cath sn dc 0 EXP(0 3.2653u 0.80u 1n 0.80u 50n)
I03 cath sn dc 0 EXP(0 3.2653u 1.10u 1n 1.10u 50n)
I04 cath sn dc 0 EXP(0 3.2653u 1.40u 1n 1.40u 50n)
I05 cath sn dc 0 EXP(0 3.2653u 1.70u 1n 1.70u 50n)
I06 cath sn dc 0 EXP(0 3.2653u 2.00u 1n 2.00u 50n)
I07 cath sn dc 0 EXP(0 3.2653u 2.30u 1n 2.30u 50n)
I08 cath sn dc 0 EXP(0 3.2653u 2.60u 1n 2.60u 50n)
I09 cath sn dc 0 EXP(0 3.2653u 2.90u 1n 2.90u 50n)
I10 cath sn dc 0 EXP(0 3.2653u 3.20u 1n 3.20u 50n)
I11 cath sn dc 0 EXP(0 3.2653u 3.50u 1n 3.50u 50n)
I12 cath sn dc 0 EXP(0 3.2653u 3.80u 1n 3.80u 50n)
Xi iref AVDD irefpin
* threshold: 1.39 V below AVDD at the first operating point (clear of the baseline at every
* corner, so the discriminator's is not near its trip), then the baseline plus 10 mV from the
* start of the transient: its operating point starts from the first one (nodesets through
* build/benches/ns_afe.inc, same corner). A step of the source during the run left the pin's
* RC (10 k, the disc's threshold filter) 8 to 11 mV from its value at the first pulse at
* slow_cold, slow_hot and fast_hot.
.param thlp=-1.39
Vthl thl 0 dc {thlp}
Xth vth AVDD thl 0 vthpin ofs=0
Vone one 0 dc 1
Vzero zero 0 dc 0
Xp pwr one DVDD logicpin
Xf fast zero DVDD logicpin
Xl1 hit_raw DVDD ldbuf
Xl2 awake DVDD ldbuf

* First operating point: a .nodeset of gout near its baseline (about 1.45 V below AVDD at every
* corner) and rshunt = 1e12 (1 pA/V from every node; gout moves 0.1 mV). Without rshunt it fell
* back to a transient operating point at slow_cold, with 1e11 at slow_hot (doc/notes/benches.md).
.nodeset v(xdut.gout)={vdd-1.45}
.option rshunt=1e12
.csparam vddc={vdd}
.csparam dvddc={dvdd}
.control
set num_threads=1
op
let base = v(xdut.gout)
let thl = base + 10m - vddc
set basev = $&base
set thlv = $&thl
let nsi = 0
foreach nsn $ns_d_nets
  let nsv = v($nsn)
  alterparam ns_d_$&nsi = $&nsv
  let nsi = nsi + 1
end
noise v(xdut.gout) Iph dec 40 10k 1G 1
setplot noise2
let vn = onoise_total
set vnv = $&vn
* the series source's transfer to gout, the photocurrent's AC source off
alter @iph[acmag]=0
ac dec 40 10k 1G
let h2 = mag(v(xdut.gout))*mag(v(xdut.gout))
let f = real(frequency)
let x = pi*f*2n
let sn = 2*1m*1m*2n*(sin(x)/x)*(sin(x)/x)*h2
let m = length(f)
let df = f[1,m-1] - f[0,m-2]
let sa = (sn[1,m-1] + sn[0,m-2])/2
let r1 = sqrt(mean(sa*df)*length(df))
let gn = $vnv/r1
echo "calib_gain = $&gn"
set gnv = $&gn
alterparam ns_d_use = 1
alterparam thlp = $thlv
reset
alter enz gain = $gnv
save v(xdut.gout) v(hit_raw) v(vth)
tran 0.1n 4.0u 0 1n
let base = $basev
let d = v(xdut.gout) - base
let w = (time gt 0.1u)*(time lt 0.5u)
let noise_mv = sqrt(mean(d*d*w)/mean(w))*1e3
let target_mv = $vnv*1e3
echo "target_mv = $&target_mv"
echo "noise_mv = $&noise_mv"
* the calibration must have worked: a noise far from the target would make the count meaningless
let nratio = noise_mv/target_mv
if (nratio lt 0.7) or (nratio gt 1.3)
  echo "hitsn: simulated noise $&noise_mv mV is not within 30% of the .noise target $&target_mv mV"
  quit 1
end
meas tran vthx find v(vth) at=0.4u
let thr_err_mv = (vthx - base - 10m)*1e3
echo "thr_set_err_mv = $&thr_err_mv"
let h = v(hit_raw) gt 0.5*dvddc
let n = length(h)
let up = (h[1,n-1] - h[0,n-2]) gt 0
let tv = time[1,n-1]
let total = floor(mean(up)*length(up) + 0.5)
let k = 0
let inwin = 0
let err = 0
while k lt 12
  let t0 = 0.5u + k*0.3u
  let wk = up*(tv ge t0)*(tv lt t0 + 200n)
  let nk = floor(mean(wk)*length(wk) + 0.5)
  let err = err + abs(nk - 1)
  let inwin = inwin + nk
  let k = k + 1
end
let err = err + (total - inwin)
echo "edges = $&total"
echo "errors = $&err"
.endc
.end
