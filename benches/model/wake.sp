* model/wake: the wake-up time constant for the channel model (scripts/model_bench.py)
*
* bias and gain (gout loaded by the disc) from sleep: pwr_a rises at 100 ns with the fast phase
* (as the sequencer starts it); tia_out and tia_ref held at the rgc's operating levels (v_to,
* v_tr). The final value is the awake operating point of the same deck.
*   t_pwr     pwr_a's crossing of AVDD/2 (s)
*   t_63      gout's crossing of 63.2 % of its way from sleep to the final value (s)
*   g_sleep, g_final   gout asleep and awake (V)
.param v_to={vdd-1.25}
.param v_tr={vdd-1.25}
.param pw0=0
Vavdd AVDD 0 {vdd}
Xi iref AVDD irefpin
Xbias iref ip_rgcs in_rgcb ikeep ip_gain in_gain in_disc pwr_a pwr_ab AVDD 0 bias
XL1 in_rgcb in_rgcb AVDD AVDD sg13_hv_pmos w=4u l=2u
XL4 ip_rgcs ip_rgcs 0 0 sg13_hv_nmos w=2u l=4u
XL6 ikeep ikeep 0 0 sg13_hv_nmos w=1u l=20u
* pwr and fast rise at 100 ns (1 ns edges through 100 ohm); pw0 = vdd gives the awake state
Vpwr pwr_s 0 pwl(0 {pw0} 100n {pw0} 101n {vdd})
Rpwr pwr_s pwr_a 100
Vpwrb pwrb_s 0 pwl(0 {vdd-pw0} 100n {vdd-pw0} 101n 0)
Rpwrb pwrb_s pwr_ab 100
Vfast fast_s 0 pwl(0 0 100n 0 101n {vdd})
Rfast fast_s fast_a 100
Vfastb fastb_s 0 pwl(0 {vdd} 100n {vdd} 101n 0)
Rfastb fastb_s fast_ab 100
Vto tia_out 0 dc {v_to}
Vtr tia_ref 0 dc {v_tr}
Xgain tia_out tia_ref gout ip_gain in_gain fast_a fast_ab pwr_a pwr_ab AVDD 0 gain
Vtl tl 0 dc -1.39
Xt vth AVDD tl 0 vthpin ofs=0
Xdisc gout vth dout in_disc pwr_a pwr_ab AVDD 0 disc
Cdo dout 0 10f
.option rshunt=1e11 itl1=1000
.control
set num_threads=1
save v(gout) v(pwr_a) v(avdd)
tran 1n 1000n 0 2n
let g_sleep = v(gout)[0]
set gsv = $&g_sleep
let ah = v(avdd)[0]/2
set ahv = $&ah
meas tran t_pwr when v(pwr_a)=$ahv rise=1
alterparam pw0={vdd}
reset
op
let g_final = v(gout)
set gfv = $&g_final
setplot tran1
let g63 = $gsv + 0.632*($gfv - $gsv)
set g63v = $&g63
meas tran t_63 when v(gout)=$g63v cross=1 from=100n
let g_sleep = $gsv
let g_final = $gfv
echo "g_sleep = $&g_sleep"
echo "g_final = $&g_final"
echo "t_pwr = $&t_pwr"
echo "t_63 = $&t_63"
.endc
.end
