* gainb: gain stage alone (bias + gain, loaded by disc), driven from 2.5 k sources like the rgc outputs
* Prints: gain (small-signal, 100 kHz), gout baseline, gout bandwidth and pole, gain-stage output
* noise (10 kHz to 1 GHz, source resistors noiseless), 1..50 PE step linearity, and V_DS - V_Dsat
* of every signal-path device. tia_out/tia_ref rest at AVDD - 1.4 V (near the rgc's level at
* slow_cold, the least headroom); one photoelectron is 5.7 mV at tia_out.
.param vto={vdd-1.4}
.param vpe=5.7m
Vdd AVDD 0 {vdd}
Vss AVSS 0 0
* iref: 10 uA with 10 Meg, 1 nH + 1 pF at the pin
Iref 0 irefp 10u
Rref irefp 0 10Meg
Lref irefp iref 1n
Cref iref 0 1p
* control lines: logic sources with 1 ns edges through 100 ohm (AVDD level, as lsup drives them)
Vpwr pwrs 0 {vdd}
Rpwr pwrs pwr_a 100
Vpwrb pwrbs 0 0
Rpwrb pwrbs pwr_ab 100
Vf fs 0 0
Rf fs fast_a 100
Vfb fbs 0 {vdd}
Rfb fbs fast_ab 100
Xb iref ip_rgcs in_rgcb ikeep ip_gain in_gain in_disc pwr_a pwr_ab AVDD AVSS bias
* loads on the rgc's bias outputs: diodes like rgc's own
XL1 in_rgcb in_rgcb AVDD AVDD sg13_hv_pmos w=4u l=2u
XL4 ip_rgcs ip_rgcs AVSS AVSS sg13_hv_nmos w=2u l=4u
XL6 ikeep ikeep AVSS AVSS sg13_hv_nmos w=1u l=20u
* tia_out: baseline plus PE steps (1, 2, 5, 10, 20, 50 PE, 2 ns edges, 300 ns apart), 2.5 k
Vto to 0 dc {vto} ac 1 pwl(0 {vto} 100n {vto} 102n {vto+vpe} 200n {vto+vpe} 202n {vto}
+ 400n {vto} 402n {vto+2*vpe} 500n {vto+2*vpe} 502n {vto}
+ 700n {vto} 702n {vto+5*vpe} 800n {vto+5*vpe} 802n {vto}
+ 1000n {vto} 1002n {vto+10*vpe} 1100n {vto+10*vpe} 1102n {vto}
+ 1300n {vto} 1302n {vto+20*vpe} 1400n {vto+20*vpe} 1402n {vto}
+ 1600n {vto} 1602n {vto+50*vpe} 1700n {vto+50*vpe} 1702n {vto})
Rto to tia_out 2.5k noisy=0
Vtr tr 0 {vto}
Rtr tr tia_ref 2.5k noisy=0
Xg tia_out tia_ref gout ip_gain in_gain fast_a fast_ab pwr_a pwr_ab AVDD AVSS gain
* gout is loaded by the discriminator; vth from AVDD through 10 k (+1 nH, 1 pF pad)
Vth AVDD vths 0.2
Rth vths vthp 10k
Lth vthp vth 1n
Cth vth 0 1p
Xd gout vth dout in_disc pwr_a pwr_ab AVDD AVSS disc
* dout loaded by an lsdn-sized gate
XLd 0 dout 0 0 sg13_hv_nmos w=1u l=0.45u
* rshunt: 10 pA/V from every node; the comparator near its trip and the servo's nA nodes made the
* operating point fail without it at some corners (doc/notes/gain.md)
.option rshunt=1e11 itl1=1000
.control
set num_threads=1
op
let vb=v(gout)
let vbase_avdd=v(avdd)-v(gout)
echo "gout_baseline_v = $&vb"
echo "gout_below_avdd_v = $&vbase_avdd"
let isupply=-i(vdd)*1e6
echo "avdd_current_ua = $&isupply"
* V_DS - V_Dsat of the signal-path devices (positive = saturated)
let m_ma=abs(@n.xg.xma.nsg13_hv_nmos[vds])-abs(@n.xg.xma.nsg13_hv_nmos[vdss])
let m_mb=abs(@n.xg.xmb.nsg13_hv_nmos[vds])-abs(@n.xg.xmb.nsg13_hv_nmos[vdss])
let m_mta=abs(@n.xg.xmta.nsg13_hv_nmos[vds])-abs(@n.xg.xmta.nsg13_hv_nmos[vdss])
let m_mtb=abs(@n.xg.xmtb.nsg13_hv_nmos[vds])-abs(@n.xg.xmtb.nsg13_hv_nmos[vdss])
let m_mpa=abs(@n.xg.xmpa.nsg13_hv_pmos[vds])-abs(@n.xg.xmpa.nsg13_hv_pmos[vdss])
let m_mpb=abs(@n.xg.xmpb.nsg13_hv_pmos[vds])-abs(@n.xg.xmpb.nsg13_hv_pmos[vdss])
let m_d1=abs(@n.xd.xm1.nsg13_hv_pmos[vds])-abs(@n.xd.xm1.nsg13_hv_pmos[vdss])
let m_dt=abs(@n.xd.xmt.nsg13_hv_pmos[vds])-abs(@n.xd.xmt.nsg13_hv_pmos[vdss])
echo "vdsat_margin_ma_v = $&m_ma"
echo "vdsat_margin_mb_v = $&m_mb"
echo "vdsat_margin_mta_v = $&m_mta"
echo "vdsat_margin_mtb_v = $&m_mtb"
echo "vdsat_margin_mpa_v = $&m_mpa"
echo "vdsat_margin_mpb_v = $&m_mpb"
echo "vdsat_margin_disc_m1_v = $&m_d1"
echo "vdsat_margin_disc_tail_v = $&m_dt"
let gmid=@n.xg.xmb.nsg13_hv_nmos[gm]/@n.xg.xmb.nsg13_hv_nmos[ids]
echo "pair_gm_over_id = $&gmid"
* large signal: tia_out steps; disc threshold far above so the pair sits as when linear
tran 0.5n 1900n
* each step: gout 95 ns after the step (the 5 ns pole settled) minus gout just before it
meas tran b1 find v(gout) at=99n
meas tran a1 find v(gout) at=195n
meas tran b2 find v(gout) at=399n
meas tran a2 find v(gout) at=495n
meas tran b5 find v(gout) at=699n
meas tran a5 find v(gout) at=795n
meas tran b10 find v(gout) at=999n
meas tran a10 find v(gout) at=1095n
meas tran b20 find v(gout) at=1299n
meas tran a20 find v(gout) at=1395n
meas tran b50 find v(gout) at=1599n
meas tran a50 find v(gout) at=1695n
let p1=a1-b1
let p2=a2-b2
let p5=a5-b5
let p10=a10-b10
let p20=a20-b20
let p50=a50-b50
let n=vector(6)
let y=vector(6)
let n[0]=1
let n[1]=2
let n[2]=5
let n[3]=10
let n[4]=20
let n[5]=50
let y[0]=p1
let y[1]=p2
let y[2]=p5
let y[3]=p10
let y[4]=p20
let y[5]=p50
let slope=mean(n*y)/mean(n*n)
let dev=abs(y/(slope*n)-1)*100
let lin=vecmax(dev)
let p1mv=p1*1000
let p50v=p50
let slope_mv=slope*1000
echo "step_1pe_mv = $&p1mv"
echo "step_50pe_v = $&p50v"
echo "step_slope_mv_per_pe = $&slope_mv"
echo "step_linearity_pct = $&lin"
let gstep=slope/5.7m
echo "gain = $&gstep"
setplot op1
* threshold 10 mV over the baseline (the disc then sits at its trip point, as in use)
let vthdrop=v(avdd)-vb-0.01
alter vth dc=$&vthdrop
op
let vthchk=v(vth)-v(gout)
echo "vth_minus_gout_v = $&vthchk"
ac dec 40 1k 3g
meas ac gdb find vdb(gout) at=100k
meas ac glo find vdb(gout) at=1k
meas ac f3 when vdb(gout)=gdb-3 fall=1 from=1meg
let gain_ss=10^(gdb/20)
let tau_ns=1e9/(2*3.14159265*f3)
let gain_1k=10^(glo/20)
echo "gain_100k = $&gain_ss"
echo "gain_1k = $&gain_1k"
echo "gout_f3db_mhz = $&f3"
echo "gout_pole_ns = $&tau_ns"
noise v(gout) Vto dec 20 10k 1g
let vn=onoise_total*1000
echo "gain_noise_mv = $&vn"
.endc
.end
