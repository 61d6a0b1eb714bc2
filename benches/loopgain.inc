* loopgain: Tian's loop gain at the gate stoppers of the main and the replica loop; pm_deg, main first
.control
set num_threads=1
op

* ---------------- main loop
* current run: 1 A into g1m; R_G, g1m's only DC path, from the 1 Hz point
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
* voltage run: 1/R_G from bgm into g1m is a series 1 V in R_G's branch
let gv = 1/rg
set gvv = "$&gv"
alter @ivm[acmag]=$gvv
ac dec 40 1 10e9
alter @ivm[acmag]=0
* T_v, T_i, and Tian's T; the margin is the least over all crossings of |T| = 1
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
  echo "loopgain: main loop gain not measured (R_G ok $rgokv, crossings $&nx, DC gain $&dcg dB, DC phase $&dcph deg)"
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
  echo "loopgain: replica loop gain not measured (R_G ok $rgokv, crossings $&nx, DC gain $&dcg dB, DC phase $&dcph deg)"
  quit 1
end
.endc
