* wakeb: block-level wake-up of the analog top, gout settling after pwr rises
*
* The analog top with the bench SiPM, pads and bond wires, driven by bench logic sources in
* place of the sequencer: asleep at the operating point (pwr = 0, fast = 0); at 0.5 us pwr = 1
* and fast = 1; fast = 0 again tfast later (1.15 us: the fast phase the sequencer gives with
* FAST_CYCLES = 21 at 20 MHz, 1.10 to 1.15 us after awake; DVDD logic, 1 ns edges, 100 ohm). The
* final value is the awake operating point of a twin of the analog top in the same deck, held
* awake (pwr = 1, fast = 0) with its own SiPM, pins and reference; the threshold is the twin's
* baseline plus 10 mV.
* settle_us: from pwr rising until gout stays within 1 mV of that final value.
*
* The sleep operating point: asleep, `in` is held only by the keeper's nA currents and the
* filtered gate lines (1 M and a few pF) by their switches. A plain op failed its gmin and source
* stepping (slow_cold: NaN in the first Newton steps; slow_hot with other switch sizes) and fell
* back to a transient op, which left the twin's sink gate line 51 mV from its diode: a wrong
* final value. rshunt = 1e11 (10 pA/V from every node to ground: 0.1 mV across a 1 M filter,
* in both channels alike, and under 0.1% of the keeper's 14 nA at `in`) with itl1 = 1000 lets
* Newton converge directly at every corner; a .nodeset puts `in` near the booster's V_GS. The
* deck refuses the run unless the twin's filtered sink line sits within 1 mV of its diode, the
* twin stays within 0.1 mV all run, and the sleeping `in` sits within 0.1 V of the twin's.
.include $ROOT/build/kit.inc
.include $ROOT/benches/bench.inc
.include $ROOT/ip/clupix_afe.spice

.param tfast=1.15u
Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Xdut in vth iref pwr fast hit_raw awake AVDD 0 DVDD 0 clupix_afe

* bench SiPM (dark), reference; threshold: the awake twin's gout baseline plus 10 mV (0.5 PE)
Xs in cath sn sa sa sipm
Xi iref AVDD irefpin
Xth vth AVDD xref.xa.gout AVDD vthpin
* the sequencer's outputs, DVDD logic through 100 ohm, 1 ns edges
Vpwrc pwrc 0 PWL(0 0 0.5u 0 0.501u 1)
Xp pwr pwrc DVDD logicpin
Vfastc fastc 0 PWL(0 0 0.5u 0 0.501u 1 {0.5u+tfast} 1 {0.501u+tfast} 0)
Xf fast fastc DVDD logicpin
Xl1 hit_raw DVDD ldbuf
Xl2 awake DVDD ldbuf

* the awake twin, for the final value and the threshold
Xref AVDD DVDD twin

* the sleep operating point: `in` near the booster's V_GS (0.61 to 0.79 V over the corners);
* 100 GOhm from each node to ground, and Newton's iteration limit for the op
.nodeset v(in)=0.7 v(xref.in)=0.7
* The linear solver is SPARSE with pivrel = 1e-2 (set for every bench in the sign-off
* configuration); KLU, which ignores it, left operating points to the transient fallback.
.option rshunt=1e11 itl1=1000

.control
set num_threads=1
save v(xdut.gout) v(xref.xa.gout) v(in) v(xref.in) v(xref.xa.xrgc.ng) v(xref.xa.ip_rgcs)
tran 1n 3.5u 0 4n
let g = v(xdut.gout)
let fin = v(xref.xa.gout)
let final_v = fin[0]
echo "final_v = $&final_v"
* the run is trusted only if the channel slept at the operating point (in near its active
* level, gout away from its final value) and the twin stayed awake
let in0 = v(in)[0]
let dinr = abs(in0 - v(xref.in)[0])
let g0 = abs(g[0] - final_v)
let fspan = vecmax(fin) - vecmin(fin)
if dinr gt 0.1
  echo "wakeb: asleep, in was more than 0.1 V from its awake level: sleep operating point suspect"
  quit 1
end
if g0 lt 0.01
  echo "wakeb: gout at the start was already at its final value: the channel did not sleep"
  quit 1
end
let lineoff = abs(v(xref.xa.xrgc.ng)[0] - v(xref.xa.ip_rgcs)[0])
if lineoff gt 1m
  echo "wakeb: the twin's sink gate line is not at its diode: the operating point is not a DC solution"
  quit 1
end
if fspan gt 0.1m
  echo "wakeb: the awake twin moved by more than 0.1 mV"
  quit 1
end
let bad = abs(g - fin) gt 1m
let tl = vecmax(time*bad)
if tl gt 3.3u
  echo "wakeb: gout had not settled within 1 mV by the end of the run"
  quit 1
end
let dt = tl - 0.5u
if dt lt 0
  echo "wakeb: gout never left its final value"
  quit 1
end
let settle_us = dt*1e6
let sleep_in_mv = (in0 - v(xref.in)[0])*1e3
echo "sleep_in_mv = $&sleep_in_mv"
echo "settle_us = $&settle_us"
.endc
.end
