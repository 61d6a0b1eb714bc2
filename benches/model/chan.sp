* model/chan: the channel's own 1-PE peak at gout, against which the model is judged
* (scripts/model_bench.py)
*
* As the pe bench: the analog top with the bench SiPM, pads and bond wires, awake (pwr = 1,
* fast = 0 from bench logic sources); the threshold from the operating point at the awake gout
* baseline plus 10 mV, the second operating point started from the first (nodesets); one
* photoelectron (160 fC, 1 ns rise, 50 ns decay) at 100 ns. No noise analysis.
*   chan_base   gout's awake baseline (V)
*   chan_peak   gout's peak above it (V)
.include $ROOT/build/kit.inc
.include $ROOT/ip/clupix_afe.spice
.include $ROOT/build/benches/ns_afe.inc

Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Xdut in vth iref pwr fast hit_raw awake AVDD 0 DVDD 0 clupix_afe
Xs in cath sn sa sa sipm
Iph cath sn dc 0 EXP(0 3.2653u 100n 1n 100n 50n)
Xi iref AVDD irefpin
.param thlp=-1.4
Vthl thl 0 dc {thlp}
Xth vth AVDD thl 0 vthpin ofs=0
Vone one 0 dc 1
Vzero zero 0 dc 0
Xp pwr one DVDD logicpin
Xf fast zero DVDD logicpin
Xl1 hit_raw DVDD ldbuf
Xl2 awake DVDD ldbuf
* the first operating point as in pe: gout near its baseline, itl1 = 1000, rshunt 1e11 at 3.6 V
.option itl1=1000
.csparam vddc={vdd}
.nodeset v(xdut.gout)={vdd-1.45}
.control
set num_threads=1
if vddc gt 3.5
  option rshunt=1e11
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
save v(xdut.gout)
tran 0.05n 400n 0 0.2n
let base = $basev
meas tran gmax max v(xdut.gout) from=100n to=300n
let chan_base = base
let chan_peak = gmax - base
echo "chan_base = $&chan_base"
echo "chan_peak = $&chan_peak"
.endc
.end
