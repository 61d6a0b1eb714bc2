* model/rgc: the rgc block's parameters for the channel model (scripts/model_bench.py)
*
* bias and rgc awake, the fast phase over, with the bench SiPM, pad and bond wire on `in`;
* tia_out and tia_ref loaded by their next stage, the gain stage (itself loaded by the disc).
* Control lines from bench sources at AVDD level through 100 ohm (lsup is not part of the run).
* A test current drives `in`; Vpr carries what enters the rgc, so that R_in and Z_T are the
* block's own, and the detector's 100 pF stays outside them.
*   v_in0    `in` at the operating point (V)
*   v_to, v_tr   tia_out and tia_ref there (V)
*   r_in     Re(v(in)/i_rgc) at 1 MHz (ohm)
*   z_t      |v(tia_out)/i_rgc| at 1 MHz (ohm)
*   tau_t    1/(2 pi f_3dB) of v(tia_out)/i_rgc (s)
Vavdd AVDD 0 {vdd}
Xi iref AVDD irefpin
Xbias iref ip_rgcs in_rgcb ikeep ip_gain in_gain in_disc pwr_a pwr_ab AVDD 0 bias
Vpwr pwr_s 0 {vdd}
Rpwr pwr_s pwr_a 100
Vpwrb pwrb_s 0 0
Rpwrb pwrb_s pwr_ab 100
Vfast fast_s 0 0
Rfast fast_s fast_a 100
Vfastb fastb_s 0 {vdd}
Rfastb fastb_s fast_ab 100
Xs in cath sn sa sa sipm
Iin 0 in dc 0 ac 1
Vpr in rin 0
Xrgc rin tia_out tia_ref ip_rgcs in_rgcb ikeep fast_a fast_ab pwr_a pwr_ab AVDD 0 rgc
Xgain tia_out tia_ref gout ip_gain in_gain fast_a fast_ab pwr_a pwr_ab AVDD 0 gain
* the disc with its threshold 1.39 V below AVDD through the bench pin: gout's load
Vtl tl 0 dc -1.39
Xt vth AVDD tl 0 vthpin ofs=0
Xdisc gout vth dout in_disc pwr_a pwr_ab AVDD 0 disc
Cdo dout 0 10f
.nodeset v(gout)={vdd-1.45}
.option itl1=1000
.control
set num_threads=1
op
let vin0 = v(in)
echo "v_in0 = $&vin0"
let v_to = v(tia_out)
let v_tr = v(tia_ref)
echo "v_to = $&v_to"
echo "v_tr = $&v_tr"
ac dec 20 1e5 1e9
let zt = v(tia_out)/i(vpr)
let ztm = mag(zt)
let zin = v(in)/i(vpr)
let zinr = real(zin)
meas ac r_in find zinr at=1e6
meas ac z_t find ztm at=1e6
let zt3 = z_t/sqrt(2)
meas ac f3 when ztm=zt3 fall=1 from=1e6
let tau_t = 1/(2*pi*f3)
echo "r_in = $&r_in"
echo "z_t = $&z_t"
echo "tau_t = $&tau_t"
.endc
.end
