* iso: the 1-PE peak at gout against where the threshold sits (the discriminator's load on gout)
*
* The awake analog top with the bench SiPM, pads and bond wires (pwr = 1, fast = 0 from bench
* logic sources). One photoelectron at 100 ns, run once for each threshold: 300 mV below the
* awake baseline (the discriminator held on), then 10, 50, 100 and 200 mV above it (0.5 to
* 10 PE; the first trips on the pulse, the others do not). Prints each peak and dev_pct, the
* largest deviation of a peak from the first, in percent.
.include $ROOT/build/kit.inc
.include $ROOT/benches/bench.inc
.include $ROOT/ip/clupix_afe.spice

Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Xdut in vth iref pwr fast hit_raw awake AVDD 0 DVDD 0 clupix_afe

Xhv cath sipm_hv
Csipm cath sn 100p
Rsipm sn inb 10
Iph cath sn dc 0 EXP(0 3.2653u 100n 1n 100n 50n)
Xpin_in inb in pinbw
Iref 0 irefb 10u
Rref irefb 0 10Meg
Xpin_ir irefb iref pinbw
Vth AVDD vths dc 1.4
Rth vths vthb 10k
Xpin_th vthb vth pinbw
Vpwr pwrs 0 {dvdd}
Rpwr pwrs pwr 100
Vfast fasts 0 0
Rfast fasts fast 100
Xld1 ld1 hit_raw DVDD 0 sg13g2_buf_1
Xld2 ld2 awake DVDD 0 sg13g2_buf_1

* rshunt: 100 pA/V from every node (it moves the servo's balance, and so gout, by under 1 mV); the
* operating point of the whole channel failed without it at some corners (doc/notes/gain.md)
.option rshunt=1e10 itl1=1000
.control
set num_threads=1
op
let base = v(xdut.gout)
let drop = v(avdd) - base
set dropv = $&drop
* threshold -0.3 V over the baseline
let thd = $dropv - (-0.3)
alter vth dc = $&thd
save v(xdut.gout) v(hit_raw)
tran 0.05n 400n 0 0.2n
meas tran b0 find v(xdut.gout) at=99n
meas tran gm max v(xdut.gout) from=100n to=300n
meas tran hr max v(hit_raw) from=100n to=400n
let pkk = (gm - b0)*1e3
set pk_far = $&pkk
set hr_far = $&hr
* threshold 0.01 V over the baseline
let thd = $dropv - (0.01)
alter vth dc = $&thd
save v(xdut.gout) v(hit_raw)
tran 0.05n 400n 0 0.2n
meas tran b0 find v(xdut.gout) at=99n
meas tran gm max v(xdut.gout) from=100n to=300n
meas tran hr max v(hit_raw) from=100n to=400n
let pkk = (gm - b0)*1e3
set pk_05pe = $&pkk
set hr_05pe = $&hr
* threshold 0.05 V over the baseline
let thd = $dropv - (0.05)
alter vth dc = $&thd
save v(xdut.gout) v(hit_raw)
tran 0.05n 400n 0 0.2n
meas tran b0 find v(xdut.gout) at=99n
meas tran gm max v(xdut.gout) from=100n to=300n
meas tran hr max v(hit_raw) from=100n to=400n
let pkk = (gm - b0)*1e3
set pk_25pe = $&pkk
set hr_25pe = $&hr
* threshold 0.1 V over the baseline
let thd = $dropv - (0.1)
alter vth dc = $&thd
save v(xdut.gout) v(hit_raw)
tran 0.05n 400n 0 0.2n
meas tran b0 find v(xdut.gout) at=99n
meas tran gm max v(xdut.gout) from=100n to=300n
meas tran hr max v(hit_raw) from=100n to=400n
let pkk = (gm - b0)*1e3
set pk_5pe = $&pkk
set hr_5pe = $&hr
* threshold 0.2 V over the baseline
let thd = $dropv - (0.2)
alter vth dc = $&thd
save v(xdut.gout) v(hit_raw)
tran 0.05n 400n 0 0.2n
meas tran b0 find v(xdut.gout) at=99n
meas tran gm max v(xdut.gout) from=100n to=300n
meas tran hr max v(hit_raw) from=100n to=400n
let pkk = (gm - b0)*1e3
set pk_10pe = $&pkk
set hr_10pe = $&hr
echo "threshold -0.3/0.01/0.05/0.1/0.2 V over the baseline: hit_raw max $hr_far $hr_05pe $hr_25pe $hr_5pe $hr_10pe V"
let pk = vector(5)
let pk[0] = $pk_far
let pk[1] = $pk_05pe
let pk[2] = $pk_25pe
let pk[3] = $pk_5pe
let pk[4] = $pk_10pe
let p0 = pk[0]
let dev = abs(pk/p0 - 1)*100
let dev_pct = vecmax(dev)
if p0 gt 0
  echo "peak_far_mv = $pk_far"
  echo "peak_05pe_mv = $pk_05pe"
  echo "peak_25pe_mv = $pk_25pe"
  echo "peak_5pe_mv = $pk_5pe"
  echo "peak_10pe_mv = $pk_10pe"
  echo "dev_pct = $&dev_pct"
else
  echo "iso: no peak"
  quit 1
end
.endc
.end
