* hits: missed or extra hits through the whole macro with its sequencer
*
* The whole macro (analog top and the sequencer's RTL through d_cosim). en rises at 0.2 us.
* While blanked: 10 photoelectrons at 0.8 us, and 50 photoelectrons at 1.75 us, whose
* discriminator pulse ends about 100 ns before ready (about 2.1 us): neither may give a hit,
* and ready must not cut a hit out of the second (the review's R5). Then 1, 2, 10 and 50
* photoelectrons at 2.7, 3.5, 4.3 and 5.1 us must give one hit each. The threshold is the
* awake gout baseline plus 10 mV (0.5 PE), from an awake twin of the analog top in the same
* deck (d_cosim allows one analysis a run, so there is no separate operating point). errors counts, over every pulse, |hits in its 150 ns window - expected|, plus
* every hit edge outside all windows.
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
Ia cath sn dc 0 EXP(0 32.653u 0.8u 1n 0.8u 50n)
Ib cath sn dc 0 EXP(0 163.27u 1.75u 1n 1.75u 50n)
I1 cath sn dc 0 EXP(0 3.2653u 2.7u 1n 2.7u 50n)
I2 cath sn dc 0 EXP(0 6.5306u 3.5u 1n 3.5u 50n)
I10 cath sn dc 0 EXP(0 32.653u 4.3u 1n 4.3u 50n)
I50 cath sn dc 0 EXP(0 163.27u 5.1u 1n 5.1u 50n)
Xpin_in inb in pinbw
Iref 0 irefb 10u
Rref irefb 0 10Meg
Xpin_ir irefb iref pinbw
* threshold: the awake twin's gout baseline plus 10 mV, referred to AVDD, through 10 k
Eth vthe AVDD xref.gout AVDD 1
Vth vths vthe dc 10m
Rth vths vthb 10k
Xpin_th vthb vth pinbw
Vclk clks 0 PULSE(0 {dvdd} 0 1n 1n 24n 50n)
Rclk clks clk 100
Vrst rsts 0 PWL(0 0 50n 0 51n {dvdd})
Rrst rsts rst_n 100
Ven ens 0 PWL(0 0 0.2u 0 0.201u {dvdd})
Ren ens en 100
Xld1 ld1 hit DVDD 0 sg13g2_buf_1
Xld2 ld2 ready DVDD 0 sg13g2_buf_1

* the awake twin, whose gout sets the threshold
Xref inr vthr irefr pwrr fastr hit_rawr awaker AVDD 0 DVDD 0 clupix_afe
Xhvr cathr sipm_hv
Csipmr cathr snr 100p
Rsipmr snr inbr 10
Xpin_inr inbr inr pinbw
Irefr 0 irefbr 10u
Rrefr irefbr 0 10Meg
Xpin_irr irefbr irefr pinbw
Vthr AVDD vthsr dc 1.39
Rthr vthsr vthbr 10k
Xpin_thr vthbr vthr pinbw
Vpwrr pwrsr 0 {dvdd}
Rpwrr pwrsr pwrr 100
Vfastr fastsr 0 0
Rfastr fastsr fastr 100
Xld3 ld3 hit_rawr DVDD 0 sg13g2_buf_1
Xld4 ld4 awaker DVDD 0 sg13g2_buf_1

.csparam vddc={vdd}
* Convergence aid for the sleep operating point (asleep, `in` and the filtered bias lines carry
* only nA): a .nodeset near the booster's V_GS on `in`, and rshunt = 1e11 (10 pA/V from every node
* to ground; under 0.1 mV across a 1 M filter, alike in both channels). Without them the sleep
* operating point failed at slow_cold (doc/notes/wake.md).
.nodeset v(in)=0.7 v(inr)=0.7
.option rshunt=1e11 itl1=1000
.csparam dvddc={dvdd}
.control
set num_threads=1
save v(hit) v(ready) v(xref.gout) v(vth)
tran 0.2n 5.8u 0 1n
compose tp values 0.8u 1.75u 2.7u 3.5u 4.3u 5.1u
compose ex values 0 0 1 1 1 1
let thr_v = v(vth)[0]
let base_v = v(xref.gout)[0]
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
let ready_us = tready*1e6
echo "ready_us = $&ready_us"
echo "edges = $&total"
echo "errors = $&err"
.endc
.end
