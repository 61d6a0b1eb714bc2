* psrr: AVDD ripple to gout - vth, 10 kHz to 10 MHz, the awake analog top
*
* The analog top with the bench SiPM, pads and bond wires; pwr = 1 and fast = 0 from bench
* logic sources. AVDD carries the AC source; vth comes from a source referred to AVDD through
* 10 k, 1 nH and 1 pF, set to the awake gout baseline plus 10 mV. The figure is the transfer
* from AVDD to the difference that the discriminator compares: gout against its own vth input
* node (after the pin and the on-chip threshold filter). Prints the worst gain in dB over
* 10 kHz to 10 MHz and the frequency where it occurs, and the worst gain to the difference of the
* two follower outputs that the comparator's pair sees.
.include $ROOT/build/kit.inc
.include $ROOT/benches/bench.inc
.include $ROOT/ip/clupix_afe.spice

Vavdd AVDD 0 dc {vdd} ac 1
Vdvdd DVDD 0 {dvdd}
Xdut in vth iref pwr fast hit_raw awake AVDD 0 DVDD 0 clupix_afe

Xhv cath sipm_hv
Csipm cath sn 100p
Rsipm sn inb 10
Xpin_in inb in pinbw
Iref 0 irefb 10u
Rref irefb 0 10Meg
Xpin_ir irefb iref pinbw
* threshold source referred to AVDD (it carries the ripple with AVDD), 10 k, pin
Vth AVDD vths dc 1.4
Rth vths vthb 10k
Xpin_th vthb vth pinbw
Vpwr pwrs 0 {dvdd}
Rpwr pwrs pwr 100
Vfast fasts 0 0
Rfast fasts fast 100
Xld1 ld1 hit_raw DVDD 0 sg13g2_buf_1
Xld2 ld2 awake DVDD 0 sg13g2_buf_1

* rshunt: 100 pA/V from every node (it moves the servo's balance, and so gout, by under 1 mV); the
* operating point of the whole channel failed without it at some corners (doc/notes/gain.md)
.option rshunt=1e10 itl1=1000
.control
set num_threads=1
op
let drop = v(avdd) - v(xdut.gout) - 10m
alter vth dc = $&drop
op
let chk = (v(xdut.xdisc.vtf) - v(xdut.gout))*1e3
echo "vth_minus_gout_mv = $&chk"
if abs(chk - 10) gt 1
  echo "psrr: the threshold did not land 10 mV above the baseline"
  quit 1
end
ac dec 40 10k 10meg
let hd = v(xdut.gout) - v(xdut.xdisc.vtf)
let gdb = db(hd)
let f = real(frequency)
let worst_db = vecmax(gdb)
let n = length(gdb)
let k = 0
let fw = 0
while k lt n
  if gdb[k] ge worst_db
    let fw = f[k]
  end
  let k = k + 1
end
let fw_khz = fw/1e3
let hc = v(xdut.xdisc.gof) - v(xdut.xdisc.vof)
let cdb = vecmax(db(hc))
echo "psrr_worst_db = $&worst_db"
echo "psrr_worst_khz = $&fw_khz"
echo "psrr_comparator_worst_db = $&cdb"
.endc
.end
