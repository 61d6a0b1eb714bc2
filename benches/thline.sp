* thline: the threshold line at the discriminator, and hits just over thresholds of 0.5, 2.5 and
* 10 photoelectrons
*
* The whole macro (analog top and the sequencer's RTL through d_cosim) with an awake twin of the
* analog top. en rises at ten; after ready, one photoelectron at t1pe gives the gain per PE: a
* bench peak detector on gout holds its peak, and g1 is that peak less the twin's baseline. The
* threshold source is the twin's baseline plus 10 mV until tw, then the baseline plus n g1, with n
* 0.5, then 2.5 from tn25, then 10 from tn10. Pulses of 1.2 n photoelectrons (0.6 at t06, 3 at
* t3, 12 at t12), the 1 PE at t1pe and 50 PE at t50 must each give one hit. The post script
* (scripts/thline.py) reads the vth net at the discriminator's input from this netlist and its
* waveform from thline.raw, and prints how far it moves during the 50 PE pulse and how far it is
* from its final value (before t1pe) from ready on.
* errors counts, over every pulse, |hits in its 200 ns window - 1|, plus every other hit edge.
.include $ROOT/build/kit.inc
.include $ROOT/benches/bench.inc
.include $ROOT/ip/seq_cosim.spice
.include $ROOT/ip/clupix.spice

.param ten=0.3u t1pe=2.6u tw=2.85u t06=3.4u t50=3.8u tn25=4.5u t3=5.3u tn10=5.7u t12=6.5u
.param tstop=6.9u
Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Xdut in vth iref clk rst_n en hit ready AVDD 0 DVDD 0 clupix

Xs in cath sn sa sa sipm
* 3.2653 uA per photoelectron (160 fC over the 1 ns / 50 ns double exponential)
I1 cath sn dc 0 EXP(0 3.2653u {t1pe} 1n {t1pe} 50n)
I06 cath sn dc 0 EXP(0 1.9592u {t06} 1n {t06} 50n)
I50 cath sn dc 0 EXP(0 163.27u {t50} 1n {t50} 50n)
I3 cath sn dc 0 EXP(0 9.7959u {t3} 1n {t3} 50n)
I12 cath sn dc 0 EXP(0 39.184u {t12} 1n {t12} 50n)
Xi iref AVDD irefpin

* the awake twin, whose gout is the baseline
Xref AVDD DVDD twin
* bench peak detector (1 pF, 1 mS): follows the twin's baseline until t1pe, then gout upwards for
* 200 ns, then holds
Bpk 0 pk I = 1m*(time < {t1pe} ? v(xref.xa.gout) - v(pk) :
+ (time < {t1pe+200n} ? max(v(xdut.xafe.gout) - v(pk), 0) : 0))
Cpk pk 0 1p
* threshold: baseline + (1 - w) 10 mV + w n g1, referred to AVDD through the threshold pin
Vw ww 0 PWL(0 0 {tw} 0 {tw+50n} 1)
Vn nn 0 PWL(0 0.5 {tn25} 0.5 {tn25+100n} 2.5 {tn10} 2.5 {tn10+100n} 10)
Bthr thr 0 V = v(xref.xa.gout) + (1 - v(ww))*10m + v(ww)*v(nn)*(v(pk) - v(xref.xa.gout))
Xth vth AVDD thr AVDD vthpin ofs=0

Vclkc clkc 0 PULSE(0 1 0 1n 1n 24n 50n)
Xclk clk clkc DVDD logicpin
Vrstc rstc 0 PWL(0 0 50n 0 51n 1)
Xrst rst_n rstc DVDD logicpin
Venc enc 0 PWL(0 0 {ten} 0 {ten+1n} 1)
Xen en enc DVDD logicpin
Xl1 hit DVDD ldbuf
Xl2 ready DVDD ldbuf

* Operating point: as in the wake bench
.nodeset v(in)=0.7 v(xref.in)=0.7
.option itl1=1000
.csparam dvddc={dvdd}
.csparam tstopc={tstop}
.csparam t1pec={t1pe}
.csparam t06c={t06}
.csparam t50c={t50}
.csparam t3c={t3}
.csparam t12c={t12}
* every net saved (the default): the post script reads each net of the macro, extracted ones too
.control
set num_threads=1
tran 0.2n $&tstopc 0 1n
set filetype=binary
write thline.raw
let g1_mv = (v(pk)[length(v(pk))-1] - v(xref.xa.gout)[0])*1e3
echo "g1_mv = $&g1_mv"
if g1_mv lt 5
  echo "thline: the 1 PE peak was not captured"
  quit 1
end
compose tp values $&t1pec $&t06c $&t50c $&t3c $&t12c
let h = v(hit) gt 0.5*dvddc
let n = length(h)
let up = (h[1,n-1] - h[0,n-2]) gt 0
let tv = time[1,n-1]
let total = floor(mean(up)*length(up) + 0.5)
let k = 0
let inwin = 0
let err = 0
while k lt length(tp)
  let w = up*(tv ge tp[k])*(tv lt tp[k] + 200n)
  let nk = floor(mean(w)*length(w) + 0.5)
  let err = err + abs(nk - 1)
  let inwin = inwin + nk
  let k = k + 1
end
let err = err + (total - inwin)
echo "edges = $&total"
echo "errors = $&err"
.endc
.end
