* hits: missed or extra hits through the whole macro with its sequencer
*
* The whole macro (analog top and the sequencer's RTL through d_cosim). en rises at 0.2 us;
* ready is due 1.95 us later (2.15 us) and rises only on a clock edge where the synchronised
* hit_raw is low. While blanked: 10 photoelectrons at 0.8 us, and 50 photoelectrons at tb50
* (1.6 us), whose hit_raw pulse (0.4 to 0.56 us long over the corners) still spans the point
* where ready is due at tt, slow_hot and fast_hot: there ready waits and rises 2 to 3 clock
* periods after the pulse ends; at slow_cold the pulse ends just before and ready is on time.
* Neither pulse may give a hit, and ready must not cut a hit out of the second. blank_gap_ns is
* the time from the end of that hit_raw pulse to ready, ready_us when ready rose. Then 1, 2, 10
* and 50 photoelectrons at 2.7, 3.5, 4.3 and 5.1 us must give one hit each. The threshold is
* the awake gout baseline plus 10 mV (0.5 PE), from an awake twin of the analog top in the same
* deck (d_cosim allows one analysis a run, so there is no separate operating point). errors
* counts, over every pulse, |hits in its 150 ns window - expected|, plus every hit edge outside
* all windows.
.include $ROOT/build/kit.inc
.include $ROOT/benches/bench.inc
.include $ROOT/ip/seq_cosim.spice
.include $ROOT/ip/clupix.spice

.param tb50=1.6u
Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Xdut in vth iref clk rst_n en hit ready AVDD 0 DVDD 0 clupix

Xs in cath sn sa sa sipm
Ia cath sn dc 0 EXP(0 32.653u 0.8u 1n 0.8u 50n)
Ib cath sn dc 0 EXP(0 163.27u {tb50} 1n {tb50} 50n)
I1 cath sn dc 0 EXP(0 3.2653u 2.7u 1n 2.7u 50n)
I2 cath sn dc 0 EXP(0 6.5306u 3.5u 1n 3.5u 50n)
I10 cath sn dc 0 EXP(0 32.653u 4.3u 1n 4.3u 50n)
I50 cath sn dc 0 EXP(0 163.27u 5.1u 1n 5.1u 50n)
Xi iref AVDD irefpin
* threshold: the awake twin's gout baseline plus 10 mV (0.5 PE)
Xth vth AVDD xref.xa.gout AVDD vthpin
Vclkc clkc 0 PULSE(0 1 0 1n 1n 24n 50n)
Xclk clk clkc DVDD logicpin
Vrstc rstc 0 PWL(0 0 50n 0 51n 1)
Xrst rst_n rstc DVDD logicpin
Venc enc 0 PWL(0 0 0.2u 0 0.201u 1)
Xen en enc DVDD logicpin
Xl1 hit DVDD ldbuf
Xl2 ready DVDD ldbuf

* the awake twin, whose gout sets the threshold
Xref AVDD DVDD twin

.csparam vddc={vdd}
* Operating point: a .nodeset near the booster's V_GS on `in` (asleep, `in` carries only nA),
* itl1 = 1000, the SPARSE solver with pivrel = 1e-2 (set for every bench in the sign-off
* configuration), and rshunt = 1e11 (10 pA/V from every node) at 3.3 and 3.6 V only: with it the
* operating point fell back to a transient one at slow_hot, without it at tt; with KLU at
* slow_cold (doc/notes/benches.md). rshunt = 1e12 at -40 C (the deck reads $temp): with the
* disc's one-shot edge detectors the operating point failed at slow_cold without it.
.nodeset v(in)=0.7 v(xref.in)=0.7
.option itl1=1000
.csparam dvddc={dvdd}
.csparam tb50c={tb50}
.control
set num_threads=1
let tempc = $temp
if vddc gt 3.05
  option rshunt=1e11
end
if tempc lt 0
  option rshunt=1e12
end
save v(hit) v(ready) v(xref.xa.gout) v(vth) v(xdut.hit_raw)
tran 0.2n 5.8u 0 1n
compose tp values 0.8u $&tb50c 2.7u 3.5u 4.3u 5.1u
compose ex values 0 0 1 1 1 1
let thr_v = v(vth)[0]
let base_v = v(xref.xa.gout)[0]
echo "thr_v = $&thr_v"
echo "base_v = $&base_v"
let h = v(hit) gt 0.5*dvddc
let n = length(h)
let up = (h[1,n-1] - h[0,n-2]) gt 0
let tv = time[1,n-1]
let total = floor(mean(up)*length(up) + 0.5)
let k = 0
let inwin = 0
let err = 0
while k lt length(tp)
  let w = up*(tv ge tp[k])*(tv lt tp[k] + 150n)
  let nk = floor(mean(w)*length(w) + 0.5)
  let err = err + abs(nk - ex[k])
  let inwin = inwin + nk
  let k = k + 1
end
let err = err + (total - inwin)
let rdy = (v(ready) gt 0.5*dvddc)*(time gt 0.2u)
let tready = vecmin(time*rdy + (1 - rdy)*1)
if tready gt 0.9
  echo "hits: ready never rose"
  quit 1
end
let ready_us = tready*1e6
echo "ready_us = $&ready_us"
* the end of the blanked 50 PE pulse at hit_raw, before ready
let hr = v(xdut.hit_raw) gt 0.5*dvddc
let dn = ((hr[0,n-2] - hr[1,n-1]) gt 0)*(tv gt tb50c)*(tv lt tready)
let tfall = vecmax(tv*dn)
if tfall lt tb50c
  echo "hits: the blanked 50 PE pulse never reached hit_raw before ready"
  quit 1
end
let blank_gap_ns = (tready - tfall)*1e9
echo "blank_gap_ns = $&blank_gap_ns"
echo "edges = $&total"
echo "errors = $&err"
.endc
.end
