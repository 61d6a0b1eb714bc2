* power: active power, both supplies together
*
* The whole macro with the sequencer as the kit's standard cells, the 20 MHz clock running.
* en rises at 0.1 us; ready follows at about 2.05 us. The bench SiPM gives one photoelectron
* each 1 us (at 2.3 us in the window measured); power is the supplies' average over one such
* period, 2.2 to 3.2 us: AVDD x I(AVDD) + DVDD x I(DVDD). (The kit-cell sequencer is slow to
* simulate while clocked, so the window is one period.)
.include $ROOT/build/kit.inc
.include $ROOT/benches/bench.inc
.include $ROOT/build/seq/seq_cells.spice
.include $ROOT/ip/clupix.spice

Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Xdut in vth iref clk rst_n en hit ready AVDD 0 DVDD 0 clupix

Xs in cath sn sa sa sipm
I1 cath sn dc 0 EXP(0 3.2653u 1.3u 1n 1.3u 50n)
I2 cath sn dc 0 EXP(0 3.2653u 2.3u 1n 2.3u 50n)
Xi iref AVDD irefpin
* threshold: the awake twin's gout baseline plus 10 mV (0.5 PE); the twin has its own supplies,
* so that its current is not counted
Xth vth AVDD xref.xa.gout AVDDr vthpin
Vclkc clkc 0 PULSE(0 1 0 1n 1n 24n 50n)
Xclk clk clkc DVDD logicpin
Vrstc rstc 0 PWL(0 0 50n 0 51n 1)
Xrst rst_n rstc DVDD logicpin
Venc enc 0 PWL(0 0 0.1u 0 0.101u 1)
Xen en enc DVDD logicpin
Xl1 hit DVDD ldbuf
Xl2 ready DVDD ldbuf

* the awake twin
Vavddr AVDDr 0 {vdd}
Vdvddr DVDDr 0 {dvdd}
Xref AVDDr DVDDr twin

* Convergence aid: rshunt = 1e11 (10 pA/V from every node to ground, some 50 nA in all against
* milliamperes). Without it the transient stopped at a clock edge once the channel was awake
* ("timestep too small", tt, at 1.35 us and again at 1.80 us after the fast phase was lengthened;
* doc/notes/integration.md).
* The linear solver is SPARSE with pivrel = 1e-2 (set for every bench in the sign-off
* configuration); KLU, which ignores it, left operating points to the transient fallback.
.option rshunt=1e11
.csparam vddc={vdd}
.csparam dvddc={dvdd}
.control
set num_threads=1
save i(Vavdd) i(Vdvdd) v(ready)
tran 0.2n 3.2u 0 1n
meas tran ia avg i(Vavdd) from=2.2u to=3.2u
meas tran id avg i(Vdvdd) from=2.2u to=3.2u
meas tran rdy find v(ready) at=2.2u
if rdy lt 0.5*dvddc
  echo "power: the macro was not awake at 2.2 us"
  quit 1
end
let pa = abs(ia)*vddc*1e3
let pd = abs(id)*dvddc*1e3
let total_mw = pa + pd
echo "avdd_mw = $&pa"
echo "dvdd_mw = $&pd"
echo "total_mw = $&total_mw"
.endc
.end
