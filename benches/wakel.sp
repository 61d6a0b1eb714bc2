* wakel: wake-up from the power-down operating point, run to 25 us
*
* The wake deck's circuit (benches/wake.inc): en rises at 0.5 us; the final value is the awake
* twin's gout. The wake deck stops at 4 us; the baseline servo's slow transconductor, whose nodes
* carry nA, can still move gout long after that, so this run lasts 25 us. drift_mv is the largest
* gout - final (signed, mV) from 2 us after en (the wake-up limit) to the end; settle_us is the
* time from en until gout stays within 1 mV of the final value; end_err_mv is gout - final at the
* end. Steps of at most 10 ns (the drift is slow; the fast phase takes its own steps).
.include $ROOT/benches/wake.inc

.save v(xdut.xafe.gout) v(xref.xa.gout) v(ready) v(xdut.xafe.xgain.trg) v(xdut.xafe.fast_a)
.csparam vddc={vdd}
.control
set num_threads=1
let tempc = $temp
if vddc gt 3.05
  option rshunt=1e11
end
if tempc lt 0
  option rshunt=1e12
end
tran 0.2n 25u 0 10n
let g = v(xdut.xafe.gout)
let fin = v(xref.xa.gout)
let e = (g - fin)*1e3
let late = time ge 2.5u
let emax = vecmax(e*late)
let emin = vecmin(e*late)
if abs(emin) gt abs(emax)
  let drift_mv = emin
else
  let drift_mv = emax
end
echo "drift_mv = $&drift_mv"
let nn = length(g)
let end_err_mv = e[nn-1]
echo "end_err_mv = $&end_err_mv"
let bad = abs(e) gt 1
let tl = vecmax(time*bad)
let dt = tl - 0.5u
if dt lt 0
  let dt = 0
end
let settle_us = dt*1e6
echo "settle_us = $&settle_us"
let final_v = fin[0]
echo "final_v = $&final_v"
.endc
.end
