* core: the rgc core's two loops alone, loaded by the real gain block and fed by the real bias block
.include $ROOT/benches/bench.inc
.include $ROOT/ip/bias.spice
.include $ROOT/ip/gain.spice

Vavdd AVDD 0 {vdd}
Xdut in tia_out tia_ref ip_rgcs in_rgcb ikeep fast_a fast_ab pwr_a pwr_ab AVDD 0 rgc
Xgain tia_out tia_ref gout ip_gain in_gain fast_a fast_ab pwr_a pwr_ab AVDD 0 gain
Xbias iref ip_rgcs in_rgcb ikeep ip_gain in_gain in_disc pwr_a pwr_ab AVDD 0 bias
* the discriminator's bias input, as its PMOS diode
XLd in_disc in_disc AVDD AVDD sg13_hv_pmos w=8u l=2u ng=1
* bench SiPM at the main input: 100 pF, 10 ohm, cathode at 30 V through 10 k and 100 nF; bond wire and pad
Xhv cath sipm_hv
Csipm cath sn 100p
Rsipm sn inb 10
Xpin_in inb in pinbw
* reference current
Iref 0 irefb 10u
Rref irefb 0 10Meg
Xpin_ir irefb iref pinbw
* control lines: awake, fast phase over, through 100 ohm as the level shifters drive them
Vpwr pwrs 0 {vdd}
Rpwr pwrs pwr_a 100
Vpwrb pwrbs 0 0
Rpwrb pwrbs pwr_ab 100
Vfast fasts 0 0
Rfast fasts fast_a 100
Vfastb fastbs 0 {vdd}
Rfastb fastbs fast_ab 100
* Tian's probe on the two ends of each gate stopper R_G (zero except in its own run)
Iim 0 xdut.g1m dc 0 ac 0
Ivm xdut.bgm xdut.g1m dc 0 ac 0
Iir 0 xdut.g1r dc 0 ac 0
Ivr xdut.bgr xdut.g1r dc 0 ac 0

.include $ROOT/benches/loopgain.inc
.end
