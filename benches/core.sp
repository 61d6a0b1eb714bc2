* core: loop gain of the rgc core's two regulated common-gate loops (main, then replica)
*
* Tian's method at the gate stopper R_G, as current sources on its two ends (g1m/bgm, g1r/bgr):
* a 1 A current into g1m reads R_G at 1 Hz (its only DC path) and the current loop gain
* T_i = i_r/(1 - i_r), i_r the part that returns through R_G; a current V_t/R_G from bgm into g1m
* is a series voltage V_t in R_G's branch, which gives T_v = -(v(g1m) - V_t)/v(g1m);
* T = (T_v T_i - 1)/(T_v + T_i + 2). Phase margin: 180 + phase(T), the least over every crossing
* of |T| = 1. A loop with no crossing, no negative DC feedback or a wrong R_G ends the run.
* The main input has the bench SiPM (100 pF, 10 ohm), 1 nH of bond wire and 1 pF of pad, with
* the cathode at 30 V through 10 k and 100 nF. tia_out and tia_ref drive the real gain block; the
* real bias block feeds rgc and gain, iref 10 uA with 10 Meg through its pin. Control lines at
* the awake, settled state, driven through 100 ohm as the level shifters drive them.
.include $ROOT/benches/bench.inc
.include $ROOT/ip/bias.spice
.include $ROOT/ip/gain.spice

Vavdd AVDD 0 {vdd}
Xdut in tia_out tia_ref ip_rgcs in_rgcb ikeep fast_a fast_ab pwr_a pwr_ab AVDD 0 rgc
Xgain tia_out tia_ref gout ip_gain in_gain fast_a fast_ab pwr_a pwr_ab AVDD 0 gain
Xbias iref ip_rgcs in_rgcb ikeep ip_gain in_gain in_disc pwr_a pwr_ab AVDD 0 bias
* the discriminator's bias input, as its PMOS diode
XLd in_disc in_disc AVDD AVDD sg13_hv_pmos w=8u l=2u ng=1
* bench SiPM at the main input
Xhv cath sipm_hv
Csipm cath sn 100p
Rsipm sn inb 10
Xpin_in inb in pinbw
* reference current
Iref 0 irefb 10u
Rref irefb 0 10Meg
Xpin_ir irefb iref pinbw
* control lines: awake, fast phase over
Vpwr pwrs 0 {vdd}
Rpwr pwrs pwr_a 100
Vpwrb pwrbs 0 0
Rpwrb pwrbs pwr_ab 100
Vfast fasts 0 0
Rfast fasts fast_a 100
Vfastb fastbs 0 {vdd}
Rfastb fastbs fast_ab 100
* Tian's probe (zero except in its own run)
Iim 0 xdut.g1m dc 0 ac 0
Ivm xdut.bgm xdut.g1m dc 0 ac 0
Iir 0 xdut.g1r dc 0 ac 0
Ivr xdut.bgr xdut.g1r dc 0 ac 0

.control
set num_threads=1
op
let vin = v(in)
let vout = v(tia_out)
let vref = v(tia_ref)
echo "note: in $&vin V, tia_out $&vout V, tia_ref $&vref V"

* ---------------- main loop
alter @iim[acmag]=1
ac dec 40 1 10e9
let r0 = v(xdut.g1m)[0] - v(xdut.bgm)[0]
let r1 = v(xdut.g1m)[1] - v(xdut.bgm)[1]
let rg = real(r0)
let rgok = (rg gt 20) and (rg lt 5000) and (abs(real(r1) - rg) lt 1e-3*rg) and (abs(imag(r0)) lt 1e-3*rg)
set rgv = "$&rg"
set rgokv = "$&rgok"
set pc = $curplot
let vg = v(xdut.g1m)
let vb = v(xdut.bgm)
alter @iim[acmag]=0
let gv = 1/rg
set gvv = "$&gv"
alter @ivm[acmag]=$gvv
ac dec 40 1 10e9
alter @ivm[acmag]=0
let rg = $rgv
let tv = -(v(xdut.g1m) - 1)/v(xdut.g1m)
let ir = ({$pc}.vg - {$pc}.vb)/rg
let ti = ir/(1 - ir)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = cph(t)*180/pi
let n = length(tdb)
let k = 1
let pm = 1000
let nx = 0
let fx = 0
while k < n
  if ((tdb[k-1] ge 0) and (tdb[k] lt 0)) or ((tdb[k-1] lt 0) and (tdb[k] ge 0))
    let a = tdb[k-1]/(tdb[k-1] - tdb[k])
    let pmk = 180 + tph[k-1] + a*(tph[k] - tph[k-1])
    if pmk lt pm
      let pm = pmk
      let fx = real(frequency[k-1]) + a*(real(frequency[k]) - real(frequency[k-1]))
    end
    let nx = nx + 1
  end
  let k = k + 1
end
let dcg = tdb[0]
let dcph = tph[0]
if ($rgokv gt 0) and (nx gt 0) and (dcg gt 0) and (abs(dcph) lt 5)
  let fxm = fx/1e6
  echo "note: main loop DC gain $&dcg dB, R_G $&rg ohm, $&nx crossing(s), worst at $&fxm MHz"
  echo "pm_deg = $&pm"
else
  echo "core: main loop gain not measured (R_G ok $rgokv, crossings $&nx, DC gain $&dcg dB, DC phase $&dcph deg)"
  quit 1
end

* ---------------- replica loop
alter @iir[acmag]=1
ac dec 40 1 10e9
let r0 = v(xdut.g1r)[0] - v(xdut.bgr)[0]
let r1 = v(xdut.g1r)[1] - v(xdut.bgr)[1]
let rg = real(r0)
let rgok = (rg gt 20) and (rg lt 5000) and (abs(real(r1) - rg) lt 1e-3*rg) and (abs(imag(r0)) lt 1e-3*rg)
set rgv = "$&rg"
set rgokv = "$&rgok"
set pc = $curplot
let vg = v(xdut.g1r)
let vb = v(xdut.bgr)
alter @iir[acmag]=0
let gv = 1/rg
set gvv = "$&gv"
alter @ivr[acmag]=$gvv
ac dec 40 1 10e9
alter @ivr[acmag]=0
let rg = $rgv
let tv = -(v(xdut.g1r) - 1)/v(xdut.g1r)
let ir = ({$pc}.vg - {$pc}.vb)/rg
let ti = ir/(1 - ir)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = cph(t)*180/pi
let n = length(tdb)
let k = 1
let pm = 1000
let nx = 0
let fx = 0
while k < n
  if ((tdb[k-1] ge 0) and (tdb[k] lt 0)) or ((tdb[k-1] lt 0) and (tdb[k] ge 0))
    let a = tdb[k-1]/(tdb[k-1] - tdb[k])
    let pmk = 180 + tph[k-1] + a*(tph[k] - tph[k-1])
    if pmk lt pm
      let pm = pmk
      let fx = real(frequency[k-1]) + a*(real(frequency[k]) - real(frequency[k-1]))
    end
    let nx = nx + 1
  end
  let k = k + 1
end
let dcg = tdb[0]
let dcph = tph[0]
if ($rgokv gt 0) and (nx gt 0) and (dcg gt 0) and (abs(dcph) lt 5)
  let fxm = fx/1e6
  echo "note: replica loop DC gain $&dcg dB, R_G $&rg ohm, $&nx crossing(s), worst at $&fxm MHz"
  echo "pm_deg = $&pm"
else
  echo "core: replica loop gain not measured (R_G ok $rgokv, crossings $&nx, DC gain $&dcg dB, DC phase $&dcph deg)"
  quit 1
end
.endc
.end
