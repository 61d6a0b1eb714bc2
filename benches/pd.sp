* pd: power-down current, both supplies together
*
* The whole macro with the sequencer as the kit's standard cells (its synthesised netlist; a
* co-simulated sequencer would draw no supply current). Asleep: rst_n high, en low, the 20 MHz
* clock running at the pin. The supplies' currents are averaged over 2 us once the circuit has
* settled (from a transient, not an operating point). current_ua is the magnitude of the sum.
* The 10 uA reference comes from the bench's reference source, not from a supply.
.include $ROOT/build/kit.inc
.include $ROOT/benches/bench.inc
.include $ROOT/build/seq/seq_cells.spice
.include $ROOT/ip/clupix.spice

Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Xdut in vth iref clk rst_n en hit ready AVDD 0 DVDD 0 clupix

Xs in cath sn sa sa sipm
Xi iref AVDD irefpin
* threshold: the awake twin's gout baseline plus 10 mV (0.5 PE); the twin has its own supplies,
* so that its current is not counted
Xth vth AVDD xref.xa.gout AVDDr vthpin
Vclkc clkc 0 PULSE(0 1 0 1n 1n 24n 50n)
Xclk clk clkc DVDD logicpin
Vrstc rstc 0 PWL(0 0 50n 0 51n 1)
Xrst rst_n rstc DVDD logicpin
Venc enc 0 dc 0
Xen en enc DVDD logicpin
Xl1 hit DVDD ldbuf
Xl2 ready DVDD ldbuf

* the awake twin
Vavddr AVDDr 0 {vdd}
Vdvddr DVDDr 0 {dvdd}
Xref AVDDr DVDDr twin

* The linear solver is SPARSE with pivrel = 1e-2 (set for every bench in the sign-off
* configuration); KLU, which ignores it, left operating points to the transient fallback.
.control
set num_threads=1
save i(Vavdd) i(Vdvdd)
tran 0.2n 3u 0 1n
meas tran ia avg i(Vavdd) from=1u to=3u
meas tran id avg i(Vdvdd) from=1u to=3u
let iavdd_ua = abs(ia)*1e6
let idvdd_ua = abs(id)*1e6
let current_ua = abs(ia + id)*1e6
echo "iavdd_ua = $&iavdd_ua"
echo "idvdd_ua = $&idvdd_ua"
echo "current_ua = $&current_ua"
.endc
.end
