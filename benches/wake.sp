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

Xhv cath sipm_hv
Csipm cath sn 100p
Rsipm sn inb 10
Xpin_in inb in pinbw
Iref 0 irefb 10u
Rref irefb 0 10Meg
Xpin_ir irefb iref pinbw
* threshold: the awake twin's gout baseline plus 10 mV (0.5 PE), referred to AVDD, through 10 k
Eth vthe AVDD xref.gout AVDD 1
Vth vths vthe dc 10m
Rth vths vthb 10k
Xpin_th vthb vth pinbw
* logic inputs: 1 ns edges through 100 ohm; 20 MHz clock
Vclk clks 0 PULSE(0 {dvdd} 0 1n 1n 24n 50n)
Rclk clks clk 100
Vrst rsts 0 PWL(0 0 50n 0 51n {dvdd})
Rrst rsts rst_n 100
Ven ens 0 PWL(0 0 0.5u 0 0.501u {dvdd})
Ren ens en 100
Xld1 ld1 hit DVDD 0 sg13g2_buf_1
Xld2 ld2 ready DVDD 0 sg13g2_buf_1

* the awake twin, for the final value
Xref inr vthr irefr pwrr fastr hit_rawr awaker AVDD 0 DVDD 0 clupix_afe
Xhvr cathr sipm_hv
Csipmr cathr snr 100p
Rsipmr snr inbr 10
Xpin_inr inbr inr pinbw
Irefr 0 irefbr 10u
Rrefr irefbr 0 10Meg
Xpin_irr irefbr irefr pinbw
Vthr AVDD vthsr dc 1.4
Rthr vthsr vthbr 10k
Xpin_thr vthbr vthr pinbw
Vpwrr pwrsr 0 {dvdd}
Rpwrr pwrsr pwrr 100
Vfastr fastsr 0 0
Rfastr fastsr fastr 100
Xld3 ld3 hit_rawr DVDD 0 sg13g2_buf_1
Xld4 ld4 awaker DVDD 0 sg13g2_buf_1

* Convergence aid for the sleep operating point (asleep, `in` and the filtered bias lines carry
* only nA): a .nodeset near the booster's V_GS on `in`, and rshunt = 1e11 (10 pA/V from every node
* to ground; under 0.1 mV across a 1 M filter, alike in both channels). Without them the sleep
* operating point failed at slow_cold (doc/notes/wake.md).
.nodeset v(in)=0.7 v(inr)=0.7
.option rshunt=1e11 itl1=1000
.csparam dvddc={dvdd}
.control
set num_threads=1
save v(xdut.xafe.gout) v(xref.gout) v(ready)
tran 0.2n 4u 0 1n
let g = v(xdut.xafe.gout)
let fin = v(xref.gout)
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
