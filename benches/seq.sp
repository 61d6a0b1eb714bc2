* seq: self-checking bench of the sequencer around the channel's model
*
* The sequencer's RTL runs in Icarus inside ngspice (ip/seq_cosim.spice, kit buffers on its
* outputs); the analog top is the channel's Verilog-A model (model/clupix.va, OSDI from make
* model) at its default parameters, with the bench SiPM on `in`, the reference and threshold
* pins of the benches, and the host's logic inputs on DVDD through 100 ohm. pwr reaches the model
* through a kit AND gate whose other input is the bench's avdd_ok: held low, the analog side
* neither wakes nor answers with awake (AVDD missing). The threshold sits 30 mV above the
* model's awake gout baseline (AVDD - dv_gout, 1.4 V). clk 20 MHz, rising at 10 ns + k 50 ns.
*   0.1 us     rst_n released
*   0.340 us   en glitch of 10 ns in a clk-low phase, asleep: no wake
*   0.415 us   en glitch of 10 ns in a clk-high phase, asleep: no wake
*   0.8125 us  wake 1 (en in a clk-high phase); the model's own wake-up pulse (hit_raw high
*              from about 0.2 to 1.2 us after pwr, while gout falls to its baseline) and 10 PE
*              at 2.4 us are blanked; 10 PE at 3.1 us, after ready, give a hit on hit_raw's
*              own edge
*   3.4125 us  sleep 1: ready falls 2 to 3 clk periods after en, pwr one period after ready;
*              the model's pulse as its bias decays is blanked
*   4.5375 us  wake 2 (en in a clk-low phase) with avdd_ok low until 9.5 us: pwr and fast up,
*              ready down while awake is missing; then awake -> ready and -> fast = 0 as usual
*   11.6125 us sleep 2
*   12.3125 us wake 3 with a pulse over ready: 20 uA from 13.8125 to 14.6125 us keeps hit_raw
*              high across the point where ready is due (en + 1.95 us): ready waits and rises
*              2 to 3 clk periods after the pulse, which gives no hit; 10 PE at 15.0 us give one
*   15.4125 us sleep 3, outputs 0 to the end (16.6 us)
* The deck writes seq.raw; scripts/seqbench.py reads it, checks each output's edges and their
* times and prints failures (the count of failed checks).
.include $ROOT/build/kit.inc
.include $ROOT/benches/bench.inc
.include $ROOT/ip/seq_cosim.spice

* the model at its defaults but for the two figures the bench leans on, written here so that the
* threshold stays 30 mV above the baseline: the awake baseline 1.4 V below AVDD, the bias state's
* 0.3 us (the wake-up pulse ends about 1.2 us after pwr, well before ready)
.model clupix_m clupix dv_gout=1.4 tau_w=0.3u
.param thlp=-1.37
Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Xdut clk rst_n en hit_raw awake pwr fast hit ready DVDD 0 seq
NXa in vth iref pwr_a fast hit_raw awake AVDD 0 DVDD 0 clupix_m
* pwr into the model only while AVDD is present
Xok pwr_a pwr avdd_ok DVDD 0 sg13g2_and2_1

* the detector: 10 PE (32.65 uA peak, 1 ns rise, 50 ns decay) at 2.4, 3.1 and 15.0 us; 20 uA
* from 13.8125 to 14.6125 us
Xs in cath sn sa sa sipm
I1 cath sn dc 0 EXP(0 32.653u 2.4u 1n 2.4u 50n)
I2 cath sn dc 0 EXP(0 32.653u 3.1u 1n 3.1u 50n)
I3 cath sn dc 0 PULSE(0 20u 13.8125u 1n 1n 799n 1)
I4 cath sn dc 0 EXP(0 32.653u 15.0u 1n 15.0u 50n)
Xi iref AVDD irefpin
* threshold: AVDD + thlp, 30 mV above the model's awake baseline
Vthl thl 0 dc {thlp}
Xth vth AVDD thl 0 vthpin ofs=0

* host inputs (0-to-1 controls, 1 ns edges)
Vclkc clkc 0 PULSE(0 1 10n 1n 1n 24n 50n)
Xclk clk clkc DVDD logicpin
Vrstc rstc 0 PWL(0 0 100n 0 101n 1)
Xrst rst_n rstc DVDD logicpin
Venc enc 0 PWL(0 0 340n 0 341n 1 350n 1 351n 0 415n 0 416n 1 425n 1 426n 0
+ 0.8125u 0 0.8135u 1 3.4125u 1 3.4135u 0
+ 4.5375u 0 4.5385u 1 11.6125u 1 11.6135u 0
+ 12.3125u 0 12.3135u 1 15.4125u 1 15.4135u 0)
Xen en enc DVDD logicpin
* AVDD missing from 4.4 to 9.5 us
Vokc okc 0 PWL(0 1 4.4u 1 4.401u 0 9.5u 0 9.501u 1)
Xokp avdd_ok okc DVDD logicpin

* loads: a kit buffer input on every logic output
Xl1 pwr DVDD ldbuf
Xl2 fast DVDD ldbuf
Xl3 hit DVDD ldbuf
Xl4 ready DVDD ldbuf
Xl5 hit_raw DVDD ldbuf
Xl6 awake DVDD ldbuf

.control
set num_threads=1
pre_osdi $ROOT/build/model/clupix.osdi
save v(clk) v(rst_n) v(en) v(hit_raw) v(awake) v(pwr) v(fast) v(hit) v(ready) v(DVDD) v(avdd_ok) v(nxa#gout) v(vth)
tran 0.1n 16.6u 0 1n
write seq.raw v(clk) v(rst_n) v(en) v(hit_raw) v(awake) v(pwr) v(fast) v(hit) v(ready) v(DVDD) v(avdd_ok) v(nxa#gout) v(vth)
.endc
.end
