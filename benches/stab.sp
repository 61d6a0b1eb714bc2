* stab: loop gain of the main regulated common-gate loop (with the bench SiPM, bond wire and pad)
* and of the replica loop, by Tian's method; prints pm_deg twice (main, then replica).
*
* The booster loop closes inside rgc (booster M2 -> M1's gate -> M1's source at `in` -> M2's gate),
* so the bench breaks it at the gate stopper R_G between the booster output (xdut.bgm) and M1's
* gate (xdut.g1m), using current sources on those internal nets:
*  - current run: 1 A (AC) into g1m. Since R_G is g1m's only DC path, the lowest frequency point
*    (1 Hz) gives R_G itself: R_G = v(g1m) - v(bgm). Tian's current loop gain is
*    T_i = i_r / (1 - i_r), with i_r = (v(g1m) - v(bgm)) / R_G the part that returns through R_G.
*  - voltage run: a current V_t / R_G from bgm into g1m, which is exactly a series voltage V_t
*    in the R_G branch (Norton); T_v = -(v(g1m) - V_t) / v(g1m).
*  - T = (T_v T_i - 1) / (T_v + T_i + 2) (Middlebrook's combination, Tian's result).
* The same at xdut.bgr / xdut.g1r for the replica. The phase margin is 180 + phase(T) at each
* crossing of |T| = 1; the smallest over all crossings is printed. A loop whose |T| never crosses
* 1, whose DC loop gain is not negative feedback, or whose R_G reads wrong prints no figure.
*
* The bias block is the real one, with iref from a 10 uA bench source with 10 Meg in parallel and
* 1 nH + 1 pF at the pin. The control lines pwr_a/pwr_ab/fast_a/fast_ab are driven at AVDD level
* from bench sources through 100 ohm, as lsup would drive them (lsup is not part of this block
* bench); the channel is awake and past its fast phase.
* tia_out and tia_ref are loaded by a dummy gain-pair gate (hv NMOS 80u/0.5u, source and drain at
* AVSS) until the gain block exists.

Vavdd AVDD 0 {vdd}
* ---- reference current pin and bias block
Iref 0 iref_p 10u
Rref iref_p 0 10Meg
Cref iref_p 0 1p
Lref iref_p iref 1n
Xbias iref ip_rgcs in_rgcb ikeep ip_gain in_gain in_disc pwr_a pwr_ab AVDD 0 bias
* the bias outputs that other blocks take, loaded by diodes like theirs
XLg1 in_gain in_gain AVDD AVDD sg13_hv_pmos w=4u l=2u
XLg2 in_disc in_disc AVDD AVDD sg13_hv_pmos w=4u l=2u
XLg3 ip_gain ip_gain 0 0 sg13_hv_nmos w=2u l=2u
* ---- control lines: awake, fast phase over
Vpwr pwr_s 0 {vdd}
Rpwr pwr_s pwr_a 100
Vpwrb pwrb_s 0 0
Rpwrb pwrb_s pwr_ab 100
Vfast fast_s 0 0
Rfast fast_s fast_a 100
Vfastb fastb_s 0 {vdd}
Rfastb fastb_s fast_ab 100
* ---- the block
Xdut in tia_out tia_ref ip_rgcs in_rgcb ikeep fast_a fast_ab pwr_a pwr_ab AVDD 0 rgc
* ---- pad, bond wire, SiPM (100 pF + 10 ohm), cathode 30 V through 10 k with 100 nF
Cpad in 0 1p
Lbond in anode 1n
Rsipm anode inner 10
Csipm inner cath 100p
Rhv hv cath 10k
Chv cath 0 100n
Vhv hv 0 30
* ---- next-stage loads
XLm 0 tia_out 0 0 sg13_hv_nmos w=80u l=0.5u
XLr 0 tia_ref 0 0 sg13_hv_nmos w=80u l=0.5u
* ---- Tian's probe, as current sources on the two ends of R_G (zero except in their own run)
Iim 0 xdut.g1m dc 0 ac 0
Ivm xdut.bgm xdut.g1m dc 0 ac 0
Iir 0 xdut.g1r dc 0 ac 0
Ivr xdut.bgr xdut.g1r dc 0 ac 0

.control
set num_threads=1
op

* ======================= main loop =======================
alter @iim[acmag]=1
ac dec 40 1 10e9
* R_G from the 1 Hz and 1.06 Hz points; both must agree and be real
let r0 = v(xdut.g1m)[0] - v(xdut.bgm)[0]
let r1 = v(xdut.g1m)[1] - v(xdut.bgm)[1]
let rg = real(r0)
let rgok = (rg gt 20) and (rg lt 5000) and (abs(real(r1) - rg) lt 1e-3*rg) and (abs(imag(r0)) lt 1e-3*rg)
let gv = 1/rg
set rgm = "$&rg"
set gvm = "$&gv"
set rgokm = "$&rgok"
set pcm = $curplot
let vgi = v(xdut.g1m)
let vbi = v(xdut.bgm)
alter @iim[acmag]=0
alter @ivm[acmag]=$gvm
ac dec 40 1 10e9
let rg = $rgm
let vt = $gvm*rg
let tv = -(v(xdut.g1m) - vt)/v(xdut.g1m)
let ir = ({$pcm}.vgi - {$pcm}.vbi)/rg
let ti = ir/(1 - ir)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = cph(t)*180/pi
alter @ivm[acmag]=0
* scan every crossing of |T| = 1
let n = length(tdb)
let k = 1
let pm = 1000
let nx = 0
let fx = 0
while k < n
  if ((tdb[k-1] ge 0) and (tdb[k] lt 0)) or ((tdb[k-1] lt 0) and (tdb[k] ge 0))
    let a = tdb[k-1]/(tdb[k-1] - tdb[k])
    let ph = tph[k-1] + a*(tph[k] - tph[k-1])
    let pmk = 180 + ph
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
let ok = ($rgokm gt 0) and (nx gt 0) and (dcg gt 0) and (abs(dcph) lt 5)
if ok gt 0
  let fxm = fx/1e6
  echo "note: main loop DC gain $&dcg dB, R_G $&rg ohm, $&nx crossing(s), worst at $&fxm MHz"
  echo "pm_deg = $&pm"
else
  echo "ERROR: main loop gain not measured (R_G ok $rgokm, crossings $&nx, DC gain $&dcg dB, DC phase $&dcph deg)"
end

* ======================= replica loop =======================
alter @iir[acmag]=1
ac dec 40 1 10e9
let r0 = v(xdut.g1r)[0] - v(xdut.bgr)[0]
let r1 = v(xdut.g1r)[1] - v(xdut.bgr)[1]
let rg = real(r0)
let rgok = (rg gt 20) and (rg lt 5000) and (abs(real(r1) - rg) lt 1e-3*rg) and (abs(imag(r0)) lt 1e-3*rg)
let gv = 1/rg
set rgr = "$&rg"
set gvr = "$&gv"
set rgokr = "$&rgok"
set pcr = $curplot
let vgi = v(xdut.g1r)
let vbi = v(xdut.bgr)
alter @iir[acmag]=0
alter @ivr[acmag]=$gvr
ac dec 40 1 10e9
let rg = $rgr
let vt = $gvr*rg
let tv = -(v(xdut.g1r) - vt)/v(xdut.g1r)
let ir = ({$pcr}.vgi - {$pcr}.vbi)/rg
let ti = ir/(1 - ir)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = cph(t)*180/pi
alter @ivr[acmag]=0
let n = length(tdb)
let k = 1
let pm = 1000
let nx = 0
let fx = 0
while k < n
  if ((tdb[k-1] ge 0) and (tdb[k] lt 0)) or ((tdb[k-1] lt 0) and (tdb[k] ge 0))
    let a = tdb[k-1]/(tdb[k-1] - tdb[k])
    let ph = tph[k-1] + a*(tph[k] - tph[k-1])
    let pmk = 180 + ph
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
let ok = ($rgokr gt 0) and (nx gt 0) and (dcg gt 0) and (abs(dcph) lt 5)
if ok gt 0
  let fxm = fx/1e6
  echo "note: replica loop DC gain $&dcg dB, R_G $&rg ohm, $&nx crossing(s), worst at $&fxm MHz"
  echo "pm_deg = $&pm"
else
  echo "ERROR: replica loop gain not measured (R_G ok $rgokr, crossings $&nx, DC gain $&dcg dB, DC phase $&dcph deg)"
end
.endc
.end
