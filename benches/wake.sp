* wake: wake-up from the power-down operating point
*
* The whole macro (analog top and the sequencer's RTL through d_cosim). The operating point is
* asleep (en = 0, clock running at the pin); en rises at 0.5 us. The final value is the awake
* operating point of the same deck: a twin of the analog top, held awake by bench logic
* sources (pwr = 1, fast = 0), with its own bench SiPM and reference. settle_us is the time
* from en until gout stays within 1 mV of that value; ready_us is when ready rose after en.
.include $ROOT/build/kit.inc
.include $ROOT/benches/bench.inc
.include $ROOT/ip/seq_cosim.spice
.include $ROOT/ip/clupix.spice

Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Xdut in vth iref clk rst_n en hit ready AVDD 0 DVDD 0 clupix

Xs in cath sn sa sa sipm
Xi iref AVDD irefpin
* threshold: the awake twin's gout baseline plus 10 mV (0.5 PE)
Xth vth AVDD xref.xa.gout AVDD vthpin
* logic inputs: 1 ns edges through 100 ohm; 20 MHz clock
Vclkc clkc 0 PULSE(0 1 0 1n 1n 24n 50n)
Xclk clk clkc DVDD logicpin
Vrstc rstc 0 PWL(0 0 50n 0 51n 1)
Xrst rst_n rstc DVDD logicpin
Venc enc 0 PWL(0 0 0.5u 0 0.501u 1)
Xen en enc DVDD logicpin
Xl1 hit DVDD ldbuf
Xl2 ready DVDD ldbuf

* the awake twin, for the final value
Xref AVDD DVDD twin

* Operating point: a .nodeset near the booster's V_GS on `in` (asleep, `in` carries only nA),
* itl1 = 1000 and the SPARSE solver with pivrel = 1e-2 (set for every bench in the sign-off
* configuration). With rshunt = 1e11 here, or with KLU, it fell back to a transient operating
* point at slow_hot or slow_cold (doc/notes/benches.md).
.nodeset v(in)=0.7 v(xref.in)=0.7
.option itl1=1000
.csparam dvddc={dvdd}
* every net saved (the default): the post script reads each net of the macro, extracted ones too
.control
set num_threads=1
tran 0.2n 4u 0 1n
set filetype=binary
write rails.raw
let g = v(xdut.xafe.gout)
let fin = v(xref.xa.gout)
let bad = abs(g - fin) gt 1m
let nn = length(g)
let end_err_mv = (g[nn-1] - fin[nn-1])*1e3
echo "end_err_mv = $&end_err_mv"
let tl = vecmax(time*bad)
let dt = tl - 0.5u
if dt lt 0
  let dt = 0
end
let settle_us = dt*1e6
let final_v = fin[0]
echo "final_v = $&final_v"
let rdy = (v(ready) gt 0.5*dvddc)*(time gt 0.5u)
let tready = vecmin(time*rdy + (1 - rdy)*1)
if tready gt 0.9
  echo "wake: ready never rose"
  quit 1
end
let ready_us = (tready - 0.5u)*1e6
echo "ready_us = $&ready_us"
echo "settle_us = $&settle_us"
.endc
.end
