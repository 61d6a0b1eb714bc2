* base: the awake gout baseline and the parts that set it
*
* The awake analog top with the bench SiPM, pads and bond wires (pwr = 1, fast = 0 from bench
* logic sources); the threshold 1.8 V below AVDD, clear of the baseline. Operating point only.
* Prints gout_below_mv (AVDD - gout), tia_diff_mv (tia_out - tia_ref, the replica's tracking),
* the servo's trim current and the gain stage's reference voltage below AVDD. Run with mismatch
* samples, gout_below_mv's spread is the baseline's spread.
.include $ROOT/build/kit.inc
.include $ROOT/benches/bench.inc
.include $ROOT/ip/clupix_afe.spice

Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Xdut in vth iref pwr fast hit_raw awake AVDD 0 DVDD 0 clupix_afe
Xhv cath sipm_hv
Csipm cath sn 100p
Rsipm sn inb 10
Xpin_in inb in pinbw
Iref 0 irefb 10u
Rref irefb 0 10Meg
Xpin_ir irefb iref pinbw
Vth AVDD vths dc 1.8
Rth vths vthb 10k
Xpin_th vthb vth pinbw
Vpwr pwrs 0 {dvdd}
Rpwr pwrs pwr 100
Vfast fasts 0 0
Rfast fasts fast 100
Xld1 ld1 hit_raw DVDD 0 sg13g2_buf_1
Xld2 ld2 awake DVDD 0 sg13g2_buf_1

* rshunt: 100 pA/V from every node (it moves the servo's balance, and so gout, by under 1 mV, alike
* in every sample); the operating point of the whole channel failed without it (doc/notes/gain.md)
.option rshunt=1e10 itl1=1000
.control
set num_threads=1
op
let gb = (v(avdd) - v(xdut.gout))*1e3
let td = (v(xdut.tia_out) - v(xdut.tia_ref))*1e3
let vr = (v(avdd) - v(xdut.in_gain))*1e3
let itr = abs(@n.xdut.xgain.xmtr.nsg13_hv_pmos[ids])*1e6
if gb gt 0
  echo "gout_below_mv = $&gb"
  echo "tia_diff_mv = $&td"
  echo "vref_below_mv = $&vr"
  echo "trim_ua = $&itr"
else
  echo "base: gout above AVDD"
  quit 1
end
.endc
.end
