* startup: both supplies ramp up from 0 V, in each order
*
* The whole macro (analog top and the sequencer's RTL through d_cosim). avdd_first = 1: AVDD
* ramps from 0.5 us over `ramp` (2 us) and DVDD `gap` (1 us) after AVDD is up; avdd_first = 0:
* the other way round. As the pin table asks, rst_n is held low until both supplies are in range
* and released when the later ramp ends (trel, 5.5 us); en and the clock follow DVDD, as from a
* host on that supply. (Gaps of 0 and 5 us are the make target startup-gaps.) settle_us is
* the time from the later supply reaching its value until gout stays within 1 mV of its final
* value, the awake operating point of a twin analog top on steady supplies in the same deck.
* early counts hit edges before ready, plus one if ready rose before gout had settled.
.include $ROOT/build/kit.inc
.include $ROOT/benches/bench.inc
.include $ROOT/ip/seq_cosim.spice
.include $ROOT/ip/clupix.spice

.param avdd_first=1
.param ramp=2u
.param gap=1u
.param gp={gap}
.param ta0={avdd_first > 0.5 ? 0.5u : 0.5u + ramp + gp}
.param td0={avdd_first > 0.5 ? 0.5u + ramp + gp : 0.5u}
.param trel={0.5u + 2*ramp + gp}
Vavdd AVDD 0 PWL(0 0 {ta0} 0 {ta0+ramp} {vdd})
Vdvdd DVDD 0 PWL(0 0 {td0} 0 {td0+ramp} {dvdd})
Xdut in vth iref clk rst_n en hit ready AVDD 0 DVDD 0 clupix

Xs in cath sn sa sa sipm
* reference and threshold referred to the ramping AVDD, each held below it by its compliance;
* the threshold is the awake twin's gout baseline plus 10 mV (0.5 PE), the twin on steady supplies
Xi iref AVDD irefpin
Xth vth AVDD xref.xa.gout AVDDr vthpin
* logic from a host on DVDD: the clock, en and rst_n follow that supply
Vclkc clkc 0 PULSE(0 1 0 1n 1n 24n 50n)
Xclk clk clkc DVDD logicpin
Venc enc 0 dc 1
Xen en enc DVDD logicpin
Vrstc rstc 0 PWL(0 0 {trel} 0 {trel+1n} 1)
Xrst rst_n rstc DVDD logicpin
Xl1 hit DVDD ldbuf
Xl2 ready DVDD ldbuf

* the awake twin on steady supplies, for the final value
Vavddr AVDDr 0 {vdd}
Vdvddr DVDDr 0 {dvdd}
Xref AVDDr DVDDr twin

* Convergence aids for the operating point (twin awake, macro unpowered): the gain cell's own
* .nodeset of trg near AVDD - 1 V holds for the unpowered macro too, where trg belongs at 0 V
* (its AVDD is 0): set back to 0 there, the operating point converges by gmin stepping, and
* with it every gmin and source stepping failed and the transient fallback left the twin's gout
* 0.22 V off (tt). On the twin: `in` near the booster's V_GS, and its servo's slow-tail diode q3
* (fed by nA, held near 0 by gmin stepping as trg is; 0.55 to 0.69 V over the corners) at 0.57 V,
* without which slow_hot still fell back; rshunt = 1e11 (10 pA/V from every node to ground).
* The linear solver is SPARSE with pivrel = 1e-2 (set for every bench in the sign-off
* configuration). doc/notes/integration.md.
.nodeset v(xdut.xafe.xgain.trg)=0
.nodeset v(xref.in)=0.7 v(xref.xa.xgain.q3)=0.57
.option rshunt=1e11 itl1=1000
.csparam dvddc={dvdd}
.csparam trelc={trel}
* every net saved (the default): the post script reads each net of the macro, extracted ones too
.control
set num_threads=1
let tstop = trelc + 3u
tran 0.2n $&tstop 0 2n
set filetype=binary
write rails.raw
let g = v(xdut.xafe.gout)
let fin = v(xref.xa.gout)
let bad = abs(g - fin) gt 1m
let nn = length(g)
let end_err_mv = (g[nn-1] - fin[nn-1])*1e3
echo "end_err_mv = $&end_err_mv"
let tl = vecmax(time*bad)
let dt = tl - trelc
if dt lt 0
  let dt = 0
end
let settle_us = dt*1e6
let rdy = (v(ready) gt 0.5*dvddc)
let tready = vecmin(time*rdy + (1 - rdy)*1)
if tready gt 0.9
  echo "startup: ready never rose"
  quit 1
end
let h = v(hit) gt 0.5*dvddc
let n = length(h)
let up = (h[1,n-1] - h[0,n-2]) gt 0
let tv = time[1,n-1]
let pre = up*(tv lt tready)
let early = floor(mean(pre)*length(pre) + 0.5)
if tready lt tl
  let early = early + 1
end
let ready_us = (tready - trelc)*1e6
echo "ready_us = $&ready_us"
echo "early = $&early"
echo "settle_us = $&settle_us"
.endc
.end
