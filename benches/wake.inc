* wake circuit: the macro asleep (en = 0), en rising at 0.5 us, and its awake twin
*
* Shared by the wake deck (4 us, every net saved for the rails check) and the wakel deck (25 us).
* The whole macro (analog top and the sequencer's RTL through d_cosim). The operating point is
* asleep (en = 0, clock running at the pin); en rises at 0.5 us. The final value is the awake
* operating point of a twin of the analog top, held awake by bench logic sources (pwr = 1,
* fast = 0), with its own bench SiPM and reference.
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
* itl1 = 1000, the SPARSE solver with pivrel = 1e-2 (set for every bench in the sign-off
* configuration), and rshunt = 1e11 (10 pA/V from every node) at 3.3 and 3.6 V only: with it the
* operating point fell back to a transient one at slow_hot, without it at tt; with KLU at
* slow_cold (doc/notes/benches.md). Both decks take rshunt = 1e12 at -40 C (they read $temp):
* with the disc's one-shot edge detectors the wake deck's operating point failed at slow_cold
* without it.
.nodeset v(in)=0.7 v(xref.in)=0.7
.option itl1=1000
.csparam dvddc={dvdd}
