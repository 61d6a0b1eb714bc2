* fe: rgc block bench (front end alone): DC levels, Z_T, R_in, bandwidth, noise, 1-PE peak,
* sleep levels of `in` with dark current, and the worst V_DS - V_Dsat of the signal path.
* Not a locked bench: run directly with the corner header that signoff writes (models, .temp,
* .param vdd) and the cells bias and rgc before this deck. Bench conventions:
* SiPM 100 pF + 10 ohm, cathode 30 V through 10 k with 100 nF, 1 nH bond wire and
* 1 pF pad at `in`, iref 10 uA with 10 Meg and 1 nH + 1 pF at its pin.
* The control lines come from bench sources through 100 ohm at AVDD level: lsup is not part of
* this block bench; the channel benches drive them through the real lsup.
* tia_out and tia_ref are loaded by a dummy gain-pair gate (hv NMOS 80u/0.5u, source and drain at
* AVSS: the gate capacitance in inversion, a little more than the degenerated pair presents).
.param pw={vdd}
Vavdd AVDD 0 {vdd}
* ---- reference current pin and bias block
Iref 0 iref_p 10u
Rref iref_p 0 10Meg
Cref iref_p 0 1p
Lref iref_p iref 1n
Xbias iref ip_rgcs in_rgcb ikeep ip_gain in_gain in_disc pwr_a pwr_ab AVDD 0 bias
* the bias outputs that other blocks take, loaded by diodes like theirs
XLg1 in_gain in_gain AVDD AVDD sg13_hv_pmos w=4u l=2u
XLg2 in_disc in_disc AVDD AVDD sg13_hv_pmos w=4u l=2u
XLg3 ip_gain ip_gain 0 0 sg13_hv_nmos w=2u l=2u
* ---- control lines: awake (pw = vdd) or asleep (pw = 0); the fast phase is over
Vpwr pwr_s 0 {pw}
Rpwr pwr_s pwr_a 100
Vpwrb pwrb_s 0 {vdd-pw}
Rpwrb pwrb_s pwr_ab 100
Vfast fast_s 0 0
Rfast fast_s fast_a 100
Vfastb fastb_s 0 {vdd}
Rfastb fastb_s fast_ab 100
* ---- the block
Xdut in tia_out tia_ref ip_rgcs in_rgcb ikeep fast_a fast_ab pwr_a pwr_ab AVDD 0 rgc
* ---- pad, bond wire, SiPM; photocurrent across the 100 pF: 160 fC, 1 ns rise, 50 ns decay
* (EXP: A (exp(-t/50n) - exp(-t/1n)) carries A x 49 ns, A = 3.2653 uA)
Cpad in 0 1p
Lbond in anode 1n
Rsipm anode inner 10
Csipm inner cath 100p
Iph cath inner dc 0 ac 0 exp(0 3.2653u 20n 1n 20n 50n)
Idark cath inner dc 0
Rhv hv cath 10k
Chv cath 0 100n
Vhv hv 0 30
* test current for R_in (off except in its own AC run)
Iin 0 in dc 0 ac 0
* ---- next-stage loads
XLm 0 tia_out 0 0 sg13_hv_nmos w=80u l=0.5u
XLr 0 tia_ref 0 0 sg13_hv_nmos w=80u l=0.5u
* asleep the `in` node sees only nA: a starting hint for the operating point
.nodeset v(in)=0.75

.control
set num_threads=1
let bad = 0
* ---------------- awake operating point ----------------
op
let v_in = v(in)
let v_out = v(tia_out)
let v_ref = v(tia_ref)
let v_g1 = v(xdut.g1m)
let i_avdd = -i(vavdd)*1e3
echo "in_v = $&v_in"
set vact = "$&v_in"
echo "tia_out_v = $&v_out"
echo "tia_ref_v = $&v_ref"
echo "m1_gate_v = $&v_g1"
echo "avdd_ma = $&i_avdd"
* worst V_DS - V_Dsat over the signal-path devices (main and replica)
let mg = 10
let x = @n.xdut.xm1a.nsg13_hv_nmos[vds] - @n.xdut.xm1a.nsg13_hv_nmos[vdss]
let mg = min(mg, x)
let x = @n.xdut.xm1b.nsg13_hv_nmos[vds] - @n.xdut.xm1b.nsg13_hv_nmos[vdss]
let mg = min(mg, x)
let x = @n.xdut.xm1c.nsg13_hv_nmos[vds] - @n.xdut.xm1c.nsg13_hv_nmos[vdss]
let mg = min(mg, x)
let x = @n.xdut.xm1d.nsg13_hv_nmos[vds] - @n.xdut.xm1d.nsg13_hv_nmos[vdss]
let mg = min(mg, x)
let x = @n.xdut.xm2a.nsg13_hv_nmos[vds] - @n.xdut.xm2a.nsg13_hv_nmos[vdss]
let mg = min(mg, x)
let x = @n.xdut.xm2b.nsg13_hv_nmos[vds] - @n.xdut.xm2b.nsg13_hv_nmos[vdss]
let mg = min(mg, x)
let x = @n.xdut.xm2c.nsg13_hv_nmos[vds] - @n.xdut.xm2c.nsg13_hv_nmos[vdss]
let mg = min(mg, x)
let x = @n.xdut.xm2d.nsg13_hv_nmos[vds] - @n.xdut.xm2d.nsg13_hv_nmos[vdss]
let mg = min(mg, x)
let x = @n.xdut.xmla.nsg13_hv_pmos[vds] - @n.xdut.xmla.nsg13_hv_pmos[vdss]
let mg = min(mg, x)
let x = @n.xdut.xmlb.nsg13_hv_pmos[vds] - @n.xdut.xmlb.nsg13_hv_pmos[vdss]
let mg = min(mg, x)
let x = @n.xdut.xmlc.nsg13_hv_pmos[vds] - @n.xdut.xmlc.nsg13_hv_pmos[vdss]
let mg = min(mg, x)
let x = @n.xdut.xmld.nsg13_hv_pmos[vds] - @n.xdut.xmld.nsg13_hv_pmos[vdss]
let mg = min(mg, x)
let x = @n.xdut.xmsa.nsg13_hv_nmos[vds] - @n.xdut.xmsa.nsg13_hv_nmos[vdss]
let mg = min(mg, x)
let x = @n.xdut.xmsb.nsg13_hv_nmos[vds] - @n.xdut.xmsb.nsg13_hv_nmos[vdss]
let mg = min(mg, x)
let x = @n.xdut.xmsc.nsg13_hv_nmos[vds] - @n.xdut.xmsc.nsg13_hv_nmos[vdss]
let mg = min(mg, x)
let x = @n.xdut.xmsd.nsg13_hv_nmos[vds] - @n.xdut.xmsd.nsg13_hv_nmos[vdss]
let mg = min(mg, x)
let x = @n.xdut.xm1r.nsg13_hv_nmos[vds] - @n.xdut.xm1r.nsg13_hv_nmos[vdss]
let mg = min(mg, x)
let x = @n.xdut.xm2r.nsg13_hv_nmos[vds] - @n.xdut.xm2r.nsg13_hv_nmos[vdss]
let mg = min(mg, x)
let x = @n.xdut.xmlr.nsg13_hv_pmos[vds] - @n.xdut.xmlr.nsg13_hv_pmos[vdss]
let mg = min(mg, x)
let x = @n.xdut.xmsr.nsg13_hv_nmos[vds] - @n.xdut.xmsr.nsg13_hv_nmos[vdss]
let mg = min(mg, x)
echo "vds_margin_min_v = $&mg"
* ---------------- Z_T and bandwidth (photocurrent across the 100 pF) ----------------
alter @iph[acmag]=1
ac dec 50 1e4 3e9
let zt = mag(v(tia_out))
let ztdb = db(v(tia_out))
let zt1 = -1
meas ac zt1 find zt at=1e6
if zt1 gt 0
  let ztk = zt1/1e3
  echo "zt_1mhz_kohm = $&ztk"
else
  echo "ERROR: Z_T at 1 MHz not found"
  let bad = bad + 1
end
let zref = ztdb[0]
let zref3 = zref - 3
let f3 = -1
meas ac f3 when ztdb=zref3 fall=1
if f3 gt 0
  let f3m = f3/1e6
  echo "bw_3db_mhz = $&f3m"
else
  echo "ERROR: -3 dB point not found"
  let bad = bad + 1
end
* ---------------- R_in: test current into `in` ----------------
alter @iph[acmag]=0
alter @iin[acmag]=1
ac lin 1 1e6 1e6
let rin = real(v(in))
let rinm = mag(v(in))
echo "rin_ohm = $&rin"
echo "zin_mag_1mhz_ohm = $&rinm"
alter @iin[acmag]=0
* ---------------- noise, referred to the photocurrent ----------------
noise v(tia_out) iph lin 2 10e6 20e6
* the spectrum is the plot before the integrated one
setplot previous
let in10 = inoise_spectrum[0]
let in20 = inoise_spectrum[1]
let in10p = in10*1e12
echo "inoise_10mhz_pa = $&in10p"
* the same as a series voltage at `in` acting on the detector and pad (101 pF): an upper bound on
* e_n, since it still holds the white current noise
let cin = 101e-12
let enub = in10/(2*pi*10e6*cin)*1e9
echo "en_bound_10mhz_nv = $&enub"
* e_n and the white current noise apart, from 10 and 20 MHz: i^2 = iw^2 + (e_n w C)^2
let den = (2*pi*cin)^2*(20e6^2 - 10e6^2)
let en2 = (in20^2 - in10^2)/den
if en2 gt 0
  let enf = sqrt(en2)*1e9
  let iw2 = in10^2 - en2*(2*pi*10e6*cin)^2
  echo "en_fit_nv = $&enf"
  if iw2 gt 0
    let iwp = sqrt(iw2)*1e12
    echo "iwhite_fit_pa = $&iwp"
  else
    echo "note: white current noise fit below zero (e_n term dominates)"
  end
else
  echo "ERROR: noise fit failed (noise not rising with frequency)"
  let bad = bad + 1
end
* ---------------- 1-PE transient ----------------
tran 0.05n 320n
let pk = -1
let base = -1
meas tran base find v(tia_out) at=19n
meas tran pk max v(tia_out) from=20n to=320n
if pk gt 0
  let pkmv = (pk - base)*1e3
  echo "pe_peak_tia_out_mv = $&pkmv"
else
  echo "ERROR: 1-PE peak not found"
  let bad = bad + 1
end
* ---------------- asleep: `in` with 0, 16 nA and 1.6 uA of dark current ----------------
alterparam pw = 0
reset
* a DC sweep of the dark current, so that each point starts from the one before
dc idark 0 1.6u 16n
let nd = length(v(in))
if nd = 101
  let s0 = v(in)[0]
  let s16 = v(in)[1]
  let s1u6 = v(in)[100]
  let i_sleep = -i(vavdd)[0]*1e6
  echo "sleep_in_0_v = $&s0"
  echo "sleep_in_16n_v = $&s16"
  echo "sleep_in_1u6_v = $&s1u6"
  echo "sleep_avdd_ua = $&i_sleep"
else
  echo "ERROR: dark-current sweep incomplete ($&nd points)"
  let bad = bad + 1
end
let vact = $vact
let d0 = s0 - vact
let d16 = s16 - vact
let d1u6 = s1u6 - vact
echo "sleep_dv_0_v = $&d0"
echo "sleep_dv_16n_v = $&d16"
echo "sleep_dv_1u6_v = $&d1u6"
if bad gt 0
  echo "ERROR: $&bad figure(s) could not be measured"
end
.endc
.end
