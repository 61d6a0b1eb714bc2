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

Xhv cath sipm_hv
Csipm cath sn 100p
Rsipm sn inb 10
Xpin_in inb in pinbw
Iref 0 irefb 10u
Rref irefb 0 10Meg
Xpin_ir irefb iref pinbw
Vth AVDD vths dc 1.4
Rth vths vthb 10k
Xpin_th vthb vth pinbw
Vclk clks 0 PULSE(0 {dvdd} 0 1n 1n 24n 50n)
Rclk clks clk 100
Vrst rsts 0 PWL(0 0 50n 0 51n {dvdd})
Rrst rsts rst_n 100
Ven ens 0 dc 0
Ren ens en 100
Xld1 ld1 hit DVDD 0 sg13g2_buf_1
Xld2 ld2 ready DVDD 0 sg13g2_buf_1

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
