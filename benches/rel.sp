* rel: the discriminator's release point against the gout baseline at the lowest threshold
*
* bias + gain + disc + lsdn. tia_out and tia_ref come from 2.5 k sources at AVDD - 1.4 V, as the
* rgc outputs; the gain stage's servo sets the gout baseline, read from the operating point.
* vth: a source referred to AVDD through 10 k (1 nH, 1 pF pad) at that baseline plus 10 mV
* (0.5 PE, the lowest threshold), then a bench source vos in series with the disc's vth input
* standing for the disc's 3-sigma offset (from the thr mismatch runs), once with each sign.
* tia_out steps up 10 mV (gout about 34 mV: out rises), then falls back in 1.5 us (about
* 23 mV/us at gout), so the release comes while the hysteresis holds (2 to 3 us after out rises);
* the comparator's delay at that slope lowers the figure by about 1.5 mV. The release is gout
* where lsdn's output falls. Prints release_lo_mv and release_hi_mv (release minus baseline, the
* disc's threshold lowered and raised by vos) and release_min_mv, the lower.
.param vto={vdd-1.4}
.param vos=3.3m
Vdd AVDD 0 {vdd}
Vss AVSS 0 0
Vdv DVDD 0 {dvdd}
Iref 0 irefp 10u
Rref irefp 0 10Meg
Lref irefp iref 1n
Cref iref 0 1p
Vpwr pwrs 0 {vdd}
Rpwr pwrs pwr_a 100
Vpwrb pwrbs 0 0
Rpwrb pwrbs pwr_ab 100
Vf fs 0 0
Rf fs fast_a 100
Vfb fbs 0 {vdd}
Rfb fbs fast_ab 100
Xb iref ip_rgcs in_rgcb ikeep ip_gain in_gain in_disc pwr_a pwr_ab AVDD AVSS bias
XL1 in_rgcb in_rgcb AVDD AVDD sg13_hv_pmos w=4u l=2u
XL4 ip_rgcs ip_rgcs AVSS AVSS sg13_hv_nmos w=2u l=4u
XL6 ikeep ikeep AVSS AVSS sg13_hv_nmos w=1u l=20u
Vto to 0 pwl(0 {vto} 1u {vto} 1.02u {vto+10m} 1.2u {vto+10m} 2.7u {vto} 4u {vto})
Rto to tia_out 2.5k
Vtr tr 0 {vto}
Rtr tr tia_ref 2.5k
Xg tia_out tia_ref gout ip_gain in_gain fast_a fast_ab pwr_a pwr_ab AVDD AVSS gain
Vth AVDD vths 1.4
Rth vths vthp 10k
Lth vthp vthq 1n
Cth vthq 0 1p
* the disc's offset, in series with its vth input
Vos vthq vth dc {vos}
Xd gout vth dout in_disc pwr_a pwr_ab AVDD AVSS disc
Xs dout hit DVDD 0 lsdn
Xbuf hbuf hit DVDD 0 sg13g2_buf_1
* rshunt: 10 pA/V from every node; the comparator near its trip and the servo's nA nodes made the
* operating point fail without it at some corners (doc/notes/gain.md)
.option rshunt=1e11 itl1=1000
.control
set num_threads=1
op
let base = v(gout)
let drop = v(avdd) - base - 10m
set basev = $&base
set dropv = $&drop
let vosv = v(vthq) - v(vth)
let vosmv = vosv*1e3
set vosmvs = $&vosmv
set vosp = $&vosv
let vosn = -vosv
set vosm = $&vosn
alter vth dc = $dropv
let dh = v(dvdd)/2
set dhv = $&dh
* the disc's threshold lowered by vos
tran 2n 4u
meas tran hh find v(hit) at=1.19u
meas tran vr find v(gout) when v(hit)=$dhv fall=1 td=1.2u
let rp = (vr - $basev)*1e3
set relp = $&rp
set hhp = $&hh
* raised by vos
alter vos dc = $vosm
tran 2n 4u
meas tran hh find v(hit) at=1.19u
meas tran vr find v(gout) when v(hit)=$dhv fall=1 td=1.2u
let rn = (vr - $basev)*1e3
set reln = $&rn
set hhn = $&hh
if ($hhp lt $dhv) or ($hhn lt $dhv)
  echo "rel: the output was not high before the ramp"
  quit 1
end
let rmin = $relp
if $reln lt $relp
  let rmin = $reln
end
echo "vos_mv = $vosmvs"
echo "release_lo_mv = $relp"
echo "release_hi_mv = $reln"
echo "release_min_mv = $&rmin"
.endc
.end
