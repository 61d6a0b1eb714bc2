* ls: level shifters lsup and lsdn at their corner supplies (DVDD 1.08 V at the slow corners)
* lsup: in from a DVDD logic source (1 ns edges, 100 ohm); out and outb each load 2 pF (the
* pwr_a/fast_a switch gates). lsdn: in from an AVDD logic source (1 ns edges, 100 ohm), as the
* disc output gives it; out loads a kit buffer input. Prints delays (50% to 50%), the static
* current of each shifter in both states (averaged over quiet windows), lsup powering up with
* DVDD = 0 (AVDD ramps in 10 us; out must stay at 0, outb at AVDD), and how far the inner nodes
* are kicked past their rails by the input edges (lsdn's x against DVDD and DVSS, lsup's latch
* nodes a and b below AVSS), in V.
Vdd1 AVDD1 0 {vdd}
Vdv1 DVDD1 0 {dvdd}
Vin1 ins 0 pwl(0 0 100n 0 101n {dvdd} 300n {dvdd} 301n 0)
Rin1 ins in1 100
Xup in1 out1 outb1 DVDD1 0 AVDD1 0 lsup
Cl1 out1 0 2p
Cl1b outb1 0 2p
* lsdn on its own DVDD source
Vdv2 DVDD2 0 {dvdd}
Vin2 in2s 0 pwl(0 0 100n 0 101n {vdd} 300n {vdd} 301n 0)
Rin2 in2s in2 100
Xdn in2 out2 DVDD2 0 lsdn
* kit buffer ports: X A VDD VSS
Xbuf ob2 out2 DVDD2 0 sg13g2_buf_1
* power-up with DVDD missing
Vdd3 AVDD3 0 pwl(0 0 10u {vdd})
Vdv3 DVDD3 0 0
Xup3 0 out3 outb3 DVDD3 0 AVDD3 0 lsup
Cl3 out3 0 2p
Cl3b outb3 0 2p
.include $ROOT/build/kit.inc
.control
set num_threads=1
tran 0.02n 12u 0 0.5n
let ah=v(avdd1)[0]/2
let dh=v(dvdd1)[0]/2
set ahv=$&ah
set dhv=$&dh
meas tran t_in1r when v(in1)=$dhv rise=1
meas tran t_out1r when v(out1)=$ahv rise=1
meas tran t_in1f when v(in1)=$dhv fall=1
meas tran t_out1f when v(out1)=$ahv fall=1
meas tran t_outb1f when v(outb1)=$ahv fall=1
let up_rise=(t_out1r-t_in1r)*1e9
let up_fall=(t_out1f-t_in1f)*1e9
let up_outb=(t_outb1f-t_in1r)*1e9
echo "lsup_delay_rise_ns = $&up_rise"
echo "lsup_delay_fall_ns = $&up_fall"
echo "lsup_delay_outb_fall_ns = $&up_outb"
meas tran t_in2r when v(in2)=$ahv rise=1
meas tran t_out2r when v(out2)=$dhv rise=1
meas tran t_in2f when v(in2)=$ahv fall=1
meas tran t_out2f when v(out2)=$dhv fall=1
let dn_rise=(t_out2r-t_in2r)*1e9
let dn_fall=(t_out2f-t_in2f)*1e9
echo "lsdn_delay_rise_ns = $&dn_rise"
echo "lsdn_delay_fall_ns = $&dn_fall"
* static currents, nA: in high (200-290 ns) and low (450-950 ns)
meas tran iup_a_hi avg i(vdd1) from=200n to=290n
meas tran iup_d_hi avg i(vdv1) from=200n to=290n
meas tran iup_a_lo avg i(vdd1) from=450n to=950n
meas tran iup_d_lo avg i(vdv1) from=450n to=950n
meas tran idn_hi avg i(vdv2) from=200n to=290n
meas tran idn_lo avg i(vdv2) from=450n to=950n
let s1=abs(iup_a_hi)*1e9
let s2=abs(iup_a_lo)*1e9
let s3=abs(iup_d_hi)*1e9
let s4=abs(iup_d_lo)*1e9
let s5=abs(idn_hi)*1e9
let s6=abs(idn_lo)*1e9
echo "lsup_static_avdd_high_na = $&s1"
echo "lsup_static_avdd_low_na = $&s2"
echo "lsup_static_dvdd_high_na = $&s3"
echo "lsup_static_dvdd_low_na = $&s4"
echo "lsdn_static_dvdd_high_na = $&s5"
echo "lsdn_static_dvdd_low_na = $&s6"
meas tran o3 find v(out3) at=12u
meas tran o3b find v(outb3) at=12u
meas tran o3max max v(out3) from=0 to=12u
echo "lsup_powerup_out_v = $&o3"
echo "lsup_powerup_outb_v = $&o3b"
echo "lsup_powerup_out_max_v = $&o3max"
meas tran xmx max v(xdn.x) from=50n to=1u
meas tran xmn min v(xdn.x) from=50n to=1u
meas tran amn min v(xup.a) from=50n to=1u
meas tran bmn min v(xup.b) from=50n to=1u
let xo = xmx - v(dvdd2)[0]
let xu = -xmn
let lu = -amn
if bmn lt amn
  let lu = -bmn
end
echo "lsdn_x_over_dvdd_v = $&xo"
echo "lsdn_x_under_dvss_v = $&xu"
echo "lsup_latch_under_avss_v = $&lu"
.endc
.end
