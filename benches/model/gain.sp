* model/gain: the gain stage's parameters for the channel model (scripts/model_bench.py)
*
* bias and gain awake, the fast phase over; gout loaded by the disc (threshold 1.39 V below AVDD
* through the bench pin). tia_out and tia_ref are driven from voltage sources at the rgc's
* operating levels (v_to, v_tr from the rgc run), so that the rgc's output pole, which the rgc
* run measures with this stage as its load, is not counted twice.
*   a_g      |v(gout)/v(tia_out)| at 1 MHz
*   tau_g    1/(2 pi f_3dB) of that transfer (s)
*   dv_gout  AVDD - gout at the operating point (V)
*   step_K   gout's rise 95 ns into a step of K x 5.7 mV at tia_out (V), K = 1, 20, 50, 100, 200:
*            the script fits the tanh limit's swing to them
.param v_to={vdd-1.25}
.param v_tr={vdd-1.25}
.param vpe=5.7m
Vavdd AVDD 0 {vdd}
Xi iref AVDD irefpin
Xbias iref ip_rgcs in_rgcb ikeep ip_gain in_gain in_disc pwr_a pwr_ab AVDD 0 bias
* the rgc's bias lines, loaded by diodes like its own
XL1 in_rgcb in_rgcb AVDD AVDD sg13_hv_pmos w=4u l=2u
XL4 ip_rgcs ip_rgcs 0 0 sg13_hv_nmos w=2u l=4u
XL6 ikeep ikeep 0 0 sg13_hv_nmos w=1u l=20u
Vpwr pwr_s 0 {vdd}
Rpwr pwr_s pwr_a 100
Vpwrb pwrb_s 0 0
Rpwrb pwrb_s pwr_ab 100
Vfast fast_s 0 0
Rfast fast_s fast_a 100
Vfastb fastb_s 0 {vdd}
Rfastb fastb_s fast_ab 100
* tia_out: the operating level, then steps of 1, 20, 50, 100 and 200 PE (2 ns edges, 100 ns long,
* 300 ns apart)
Vto tia_out 0 dc {v_to} ac 1 pwl(0 {v_to} 100n {v_to} 102n {v_to+vpe} 200n {v_to+vpe} 202n {v_to}
+ 400n {v_to} 402n {v_to+20*vpe} 500n {v_to+20*vpe} 502n {v_to}
+ 700n {v_to} 702n {v_to+50*vpe} 800n {v_to+50*vpe} 802n {v_to}
+ 1000n {v_to} 1002n {v_to+100*vpe} 1100n {v_to+100*vpe} 1102n {v_to}
+ 1300n {v_to} 1302n {v_to+200*vpe} 1400n {v_to+200*vpe} 1402n {v_to})
Vtr tia_ref 0 dc {v_tr}
Xgain tia_out tia_ref gout ip_gain in_gain fast_a fast_ab pwr_a pwr_ab AVDD 0 gain
Vtl tl 0 dc -1.39
Xt vth AVDD tl 0 vthpin ofs=0
Xdisc gout vth dout in_disc pwr_a pwr_ab AVDD 0 disc
Cdo dout 0 10f
.nodeset v(gout)={vdd-1.45}
.option itl1=1000
.control
set num_threads=1
op
let dv_gout = v(avdd) - v(gout)
echo "dv_gout = $&dv_gout"
ac dec 20 1e5 1e9
let h = mag(v(gout))
meas ac a_g find h at=1e6
let h3 = a_g/sqrt(2)
meas ac f3 when h=h3 fall=1 from=1e6
let tau_g = 1/(2*pi*f3)
echo "a_g = $&a_g"
echo "tau_g = $&tau_g"
tran 0.5n 1500n
meas tran b1 find v(gout) at=99n
meas tran a1 find v(gout) at=197n
meas tran b20 find v(gout) at=399n
meas tran a20 find v(gout) at=497n
meas tran b50 find v(gout) at=699n
meas tran a50 find v(gout) at=797n
meas tran b100 find v(gout) at=999n
meas tran a100 find v(gout) at=1097n
meas tran b200 find v(gout) at=1299n
meas tran a200 find v(gout) at=1397n
let step_1 = a1 - b1
let step_20 = a20 - b20
let step_50 = a50 - b50
let step_100 = a100 - b100
let step_200 = a200 - b200
echo "step_1 = $&step_1"
echo "step_20 = $&step_20"
echo "step_50 = $&step_50"
echo "step_100 = $&step_100"
echo "step_200 = $&step_200"
.endc
.end
