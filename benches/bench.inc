* bench.inc: the Clupix bench fixture. Included by the benches; nothing here is part of the IP.
* Global ground 0 is AVSS and DVSS in every deck.

* SiPM bias: 30 V bench source through 10 k, 100 nF to ground at the cathode.
.subckt sipm_hv cath
Vhv hv 0 30
Rhv hv cath 10k
Chv cath 0 100n
.ends sipm_hv

* A pin that leaves the chip: 1 nH of bond wire from the board, 1 pF of pad on the chip side.
.subckt pinbw board chip
Lbw board chip 1n
Cpad chip 0 1p
.ends pinbw

* The bench SiPM on the `in` pin: 100 pF from the biased cathode to sn, 10 ohm from sn to the
* anode sa. Photocurrent sources go across the 100 pF (cath to sn) in the deck. sa and sb break
* the anode line before the bond wire for a series source; a deck without one ties both to one net.
.subckt sipm in cath sn sa sb
Xhv cath sipm_hv
Csipm cath sn 100p
Rsipm sn sa 10
Xpin sb in pinbw
.ends sipm

* The 10 uA reference into the iref pin, 10 Meg across it, referred to AVDD: the source gives
* its 10 uA while the pin sits 0.3 V or more below AVDD and nothing once the pin reaches AVDD,
* so a ramping or missing AVDD cannot be overdriven through this pin.
.subckt irefpin iref AVDD
Bir 0 irefb I = 10u*(1 - exp(-max(v(AVDD) - v(irefb), 0)/50m))
Rref irefb 0 10Meg
Xpin irefb iref pinbw
.ends irefpin

* The threshold pin: a source at AVDD + v(hi) - v(lo) + ofs, held between 0 and AVDD (its
* compliance), through 10 k.
.subckt vthpin vth AVDD hi lo ofs=10m
Bth vths 0 V = max(0, min(v(AVDD), v(AVDD) + v(hi) - v(lo) + {ofs}))
Rth vths vthb 10k
Xpin vthb vth pinbw
.ends vthpin

* A logic input from a host on DVDD: DVDD times the 0-to-1 waveform at ctl, through 100 ohm.
.subckt logicpin pin ctl DVDD
Bdrv drv 0 V = v(DVDD)*v(ctl)
Rdrv drv pin 100
.ends logicpin

* The load on a logic output: the input of a kit buffer.
.subckt ldbuf pin DVDD
Xb nc pin DVDD 0 sg13g2_buf_1
.ends ldbuf

* The awake twin: an analog top held awake (pwr = 1, fast = 0 from bench logic) with its own
* SiPM (dark), reference and threshold pin (1.39 V below AVDD), and loads. Its gout, probed as
* X<name>.xa.gout, is the awake baseline of the channel under test at the same corner.
.subckt twin AVDD DVDD
Xa in vth iref pwr fast hit_raw awake AVDD 0 DVDD 0 clupix_afe
Xs in cath sn sa sa sipm
Xi iref AVDD irefpin
Vtl tl 0 dc -1.39
Xt vth AVDD tl 0 vthpin ofs=0
Vone one 0 dc 1
Vzero zero 0 dc 0
Xp pwr one DVDD logicpin
Xf fast zero DVDD logicpin
Xl1 hit_raw DVDD ldbuf
Xl2 awake DVDD ldbuf
.ends twin
