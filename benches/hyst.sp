* hyst: discriminator trips, hysteresis and 1-PE propagation delay (bias + disc + lsdn)
* vth from a source referred to AVDD through 10 k (1 nH, 1 pF pad), at a gout
* baseline (AVDD - 1.4 V) plus 10 mV (0.5 PE). gout is driven through 14 k (the gain stage's
* output resistance) with 200 fF for the gain stage's own drain capacitance, so that with the
* disc input the gout pole is about 5 ns. DC: gout swept up through vth (the rising trip).
* Transient: one photoelectron, the chain's shape before the gout pole (1 ns / 50 ns current through
* the 2.5 ns and 5 ns poles), 19.5 mV peak at gout; the hold-off steps; a slow fall for the
* falling trip.
Vdd AVDD 0 {vdd}
Vdv DVDD 0 {dvdd}
Iref 0 irefp 10u
Rref irefp 0 10Meg
Lref irefp iref 1n
Cref iref 0 1p
Vpwr pwrs 0 {vdd}
Rpwr pwrs pwr_a 100
Vpwrb pwrbs 0 0
Rpwrb pwrbs pwr_ab 100
Xb iref ip_rgcs in_rgcb ikeep ip_gain in_gain in_disc pwr_a pwr_ab AVDD 0 bias
XL1 in_rgcb in_rgcb AVDD AVDD sg13_hv_pmos w=4u l=2u
XL2 in_gain in_gain AVDD AVDD sg13_hv_pmos w=4u l=2u
XL4 ip_rgcs ip_rgcs 0 0 sg13_hv_nmos w=2u l=4u
XL5 ip_gain ip_gain 0 0 sg13_hv_nmos w=2u l=2u
XL6 ikeep ikeep 0 0 sg13_hv_nmos w=1u l=20u
* threshold pin
Vth AVDD vths 1.39
Rth vths vthp 10k
Lth vthp vth 1n
Cth vth 0 1p
* gout drive: baseline (AVDD - 1.4 V) plus the 1-PE waveform, 14 k, 200 fF
Vbase gb 0 {vdd-1.4}
Vpe gp0 gb pwl(0 0 20n 0 20n 0m 20.5n 0.035326m 21n 0.24031m 21.5n 0.67977m 22n 1.3516m 22.5n 2.2223m 23n 3.2468m 23.5n 4.3787m 24n 5.5756m 24.5n 6.8013m 25n 8.0263m 25.5n 9.2273m 26n 10.387m 26.5n 11.492m 27n 12.534m 27.5n 13.507m 28n 14.409m 28.5n 15.238m 29n 15.994m 29.5n 16.68m 30n 17.298m 30.5n 17.851m 31n 18.343m 31.5n 18.776m 32n 19.155m 32.5n 19.484m 33n 19.765m 33.5n 20.003m 34n 20.202m 34.5n 20.363m 35n 20.491m 35.5n 20.589m 36n 20.658m 36.5n 20.702m 37n 20.723m 37.5n 20.724m 38n 20.705m 38.5n 20.669m 39n 20.618m 39.5n 20.553m 40n 20.476m 40.5n 20.388m 41n 20.29m 41.5n 20.183m 42n 20.068m 42.5n 19.946m 43n 19.818m 43.5n 19.685m 44n 19.547m 44.5n 19.405m 45n 19.26m 45.5n 19.111m 46n 18.96m 46.5n 18.807m 47n 18.651m 47.5n 18.495m 48n 18.337m 48.5n 18.178m 49n 18.019m 49.5n 17.859m 50n 17.699m 50.5n 17.539m 51n 17.379m 51.5n 17.219m 52n 17.059m 52.5n 16.9m 53n 16.742m 53.5n 16.584m 54n 16.427m 54.5n 16.27m 55n 16.115m 55.5n 15.96m 56n 15.807m 56.5n 15.654m 57n 15.503m 57.5n 15.353m 58n 15.203m 58.5n 15.055m 59n 14.908m 59.5n 14.763m 60n 14.618m 60.5n 14.475m 61n 14.333m 61.5n 14.192m 62n 14.052m 62.5n 13.914m 63n 13.777m 63.5n 13.641m 64n 13.506m 64.5n 13.373m 65n 13.241m 65.5n 13.11m 66n 12.98m 66.5n 12.852m 67n 12.724m 67.5n 12.598m 68n 12.473m 68.5n 12.35m 69n 12.227m 69.5n 12.106m 70n 11.986m 70.5n 11.867m 71n 11.749m 71.5n 11.632m 72n 11.517m 72.5n 11.402m 73n 11.289m 73.5n 11.177m 74n 11.066m 74.5n 10.956m 75n 10.847m 75.5n 10.739m 76n 10.632m 76.5n 10.527m 77n 10.422m 77.5n 10.318m 78n 10.216m 78.5n 10.114m 79n 10.014m 79.5n 9.914m 80n 9.8154m 85n 8.8816m 90n 8.0365m 95n 7.2717m 100n 6.5798m 105n 5.9536m 110n 5.3871m 115n 4.8744m 120n 4.4105m 125n 3.9908m 130n 3.6111m 135n 3.2674m 140n 2.9565m 145n 2.6751m 150n 2.4206m 155n 2.1902m 160n 1.9818m 165n 1.7932m 170n 1.6225m 175n 1.4681m 180n 1.3284m 185n 1.202m 190n 1.0876m 195n 0.98413m 200n 0.89047m 205n 0.80573m 210n 0.72906m 215n 0.65968m 220n 0.5969m 225n 0.5401m 230n 0.4887m 235n 0.4422m 240n 0.40012m 245n 0.36204m 250n 0.32759m 255n 0.29641m 260n 0.26821m 265n 0.24268m 270n 0.21959m 275n 0.19869m 280n 0.17978m 285n 0.16267m 290n 0.14719m 295n 0.13319m 300n 0.12051m 305n 0.10904m 310n 0.098667m 315n 0.089278m )
* hold-off steps after the pulse (gout above the baseline): 25 mV at 450 ns (trips), back to 0
* at 600-610 ns (releases), 15 mV (5 mV over vth) from 760 ns: out rises again only once the
* hold-off ends. Then back to 0 at 1150-1160 ns and 25 mV (15 mV over vth) from 1310 ns. Last,
* the falling trip: 25 mV from 1800 ns, then down to 0 at 20 mV/us from 1900 ns (the hysteresis
* holds for 2 to 3 us after out rises, so the trip is a transient measure; the comparator's delay
* at this slope lowers the figure by about 1 mV).
Vho gs gp0 pwl(0 0 450n 0 452n 25m 600n 25m 610n 0 760n 0 762n 15m 1150n 15m 1160n 0 1310n 0
+ 1312n 25m 1650n 25m 1660n 0 1800n 0 1802n 25m 1900n 25m 3150n 0)
Rg gs gout 14k
Cg gout 0 200f
Xd gout vth dout in_disc pwr_a pwr_ab AVDD 0 disc
Xs dout hit DVDD 0 lsdn
* hit loaded by a kit buffer input
* kit buffer ports: X A VDD VSS
Xbuf hbuf hit DVDD 0 sg13g2_buf_1
.include $ROOT/build/kit.inc
.nodeset v(irefp)=1.7 v(iref)=1.7
* rshunt: 10 pA/V from every node; the comparator near its trip and the servo's nA nodes made the
* operating point fail without it at some corners (doc/notes/gain.md)
.option rshunt=1e11 itl1=1000
.control
set num_threads=1
op
let vt=v(vth)
let ahalf=v(avdd)/2
let dhalf=v(dvdd)/2
let lo=v(vth)-0.015
let hi=v(vth)+0.015
let itot=-i(vdd)*1e6
echo "avdd_current_ua = $&itot"
set vtv=$&vt
set ah=$&ahalf
set dh=$&dhalf
set vlo=$&lo
set vhi=$&hi
dc vbase $vlo $vhi 0.05m
meas dc vr when v(dout)=$ah rise=1
meas dc vrh when v(hit)=$dh rise=1
let rise_mv=(vr-$vtv)*1000
let rise_hit_mv=(vrh-$vtv)*1000
set rmv=$&rise_mv
set rhmv=$&rise_hit_mv
let rise_mv=$rmv
let rise_hit_mv=$rhmv
echo "rise_trip_mv = $&rise_mv"
echo "rise_trip_hit_mv = $&rise_hit_mv"
tran 0.05n 3300n 0 0.5n
meas tran tg when v(gout)=$vtv rise=1
meas tran td when v(dout)=$ah rise=1
meas tran th when v(hit)=$dh rise=1
meas tran tdf when v(dout)=$ah fall=1
meas tran pk max v(gout) to=300n
meas tran trl1 when v(dout)=$ah fall=2
meas tran trt1 when v(dout)=$ah rise=3
meas tran trl2 when v(dout)=$ah fall=3
meas tran trt2 when v(dout)=$ah rise=4
let ho5=(trt1-trl1)*1e9
let ho15=(trt2-trl2)*1e9
echo "holdoff_5mv_ns = $&ho5"
echo "holdoff_15mv_ns = $&ho15"
meas tran vf find v(gout) when v(dout)=$ah fall=5
let fall_mv=(vf-$vtv)*1000
let hyst_mv=$rmv - fall_mv
echo "fall_trip_mv = $&fall_mv"
echo "hysteresis_mv = $&hyst_mv"
let dly=(td-tg)*1e9
let dlyh=(th-tg)*1e9
let pkmv=(pk-$vtv)*1000+10
echo "gout_peak_mv = $&pkmv"
echo "delay_1pe_disc_ns = $&dly"
echo "delay_1pe_hit_ns = $&dlyh"
let tw=(tdf-td)*1e9
echo "width_1pe_ns = $&tw"
.endc
.end
