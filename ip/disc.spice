* disc: Clupix leading-edge discriminator (AVDD domain, sg13_hv devices).
*
* gout and the threshold each pass an hv NMOS source follower (MFG, MFV: a matched pair) before
* the comparator, so the comparator's state-dependent input capacitance never reaches the 14 k
* gout node; the followers' own input capacitance does not change with the comparator's state.
* The threshold pin reaches its follower through RVT with CVT to AVDD: the node holds still
* during a pulse and follows AVDD ripple as gout does.
* - first stage: hv PMOS pair M1 (gof) / M2 (vof), n-wells on AVDD, on a 100 uA tail; hv NMOS
*   diode loads M3 (d1) / M4 (d2). d2 rises when gout > vth.
* - push-pull second stage: M6 (gate d2) sinks from o2; M7 (gate d1, a copy of M6) feeds the PMOS
*   diode M8, whose copy M5 sources into o2. When gout > vth, M6 pulls harder and M5 gives less.
* - a third stage M9/M10 (o3, switching where o2 passes its balance level) and two inverters:
*   out, AVDD-level logic, high when gout > vth.
* - hysteresis on the falling trip: while a hit lasts (out = 1, for up to about 3 us), MH
*   sources I_h into d2, so gout must fall below vth by about I_h/gm1 (over the followers' gain)
*   to turn out off.
* - re-trigger hold-off: for about 100 ns after out falls, MHO sources I_H into d1, which holds
*   the rising trip well above vth while the pulse's tail and its noise pass the release point;
*   then the rising trip returns to vth. The small hysteresis keeps the release point above the
*   baseline at the lowest threshold; the hold-off keeps one hit a photoelectron under noise.
* Bias: in_disc (10 uA sunk) is drawn from the PMOS diode MPD; the tail, the followers' line,
* MH and MHO copy it.
* Asleep (pwr_a = 0): the PMOS gate line goes to AVDD (no current), the followers' NMOS line,
* d1 and d2 to AVSS, o2 to AVDD, so out = 0 (lsdn never sees a floating
* input) and nothing conducts.
*
* Junction areas: as/ad/ps/pd are left at 0 so that the kit's model computes them from w and ng.
*
.subckt disc gout vth out in_disc pwr_a pwr_ab AVDD AVSS

* ---- bias: PMOS diode fed by in_disc ----
* MPD: 8u/2u, ng=1; L = 2u for matching with the tail, MH and MHO.
XMPD in_disc in_disc AVDD AVDD sg13_hv_pmos w=8u l=2u ng=1
* MKP: asleep (pwr_a = 0) the PMOS gate line goes to AVDD.
XMKP in_disc pwr_a AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1

* ---- threshold line: RC to AVDD ----
* RVT: rppd 1u x 75u, about 20 k; with the 10 k pin source and CVT the node's time constant is
* about 0.2 us: a pulse's coupling through the follower's gate is held, and AVDD ripple above
* the pad's corner reaches the node through CVT as it reaches gout through the load resistor.
XRVT vth vtf AVSS rppd w=1u l=75u
* CVT: MIM 65.8u x 65.8u = 6.5 pF to AVDD.
XCVT vtf AVDD cap_cmim w=65.8u l=65.8u

* ---- input followers: matched hv NMOS on gout and on the threshold ----
* MFG/MFV: 80u/3u (240 um2): 0.45 mV sigma each (7 mV um), 40 uA each. Their input capacitance
* grows with their area and sets part of the gout pole (480 um2 slowed it from 5.9 to 7.8 ns), so
* the threshold error is bought back in the comparator's own devices. It does not depend on the
* comparator's state (the 1-PE peak moves under 1% with the threshold, iso bench).
XMFG AVDD gout gof AVSS sg13_hv_nmos w=80u l=3u ng=4
XMFV AVDD vtf vof AVSS sg13_hv_nmos w=80u l=3u ng=4
* MFSG/MFSV: 40 uA sinks, 136u/8.5u (1156 um2); their mismatch reaches the input as
* dVt x gm_sink/gm_follower. W/L 16 keeps V_Dsat low: at slow_cold the followers' outputs sit
* near 0.6 V.
XMFSG gof nf AVSS AVSS sg13_hv_nmos w=136u l=8.5u ng=8
XMFSV vof nf AVSS AVSS sg13_hv_nmos w=136u l=8.5u ng=8
* MNF: the sinks' diode, 34u/8.5u (a quarter of a sink), fed 10 uA by MPF (a copy of MPD).
XMPF nf in_disc AVDD AVDD sg13_hv_pmos w=8u l=2u ng=1
XMNF nf nf AVSS AVSS sg13_hv_nmos w=34u l=8.5u ng=2
* MKF: asleep the sinks' line goes to AVSS.
XMKF nf pwr_ab AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1

* ---- first stage: PMOS pair, NMOS diode loads (a preamplifier of gain gm1/gm3, about 2.5) ----
* MT: tail 100 uA = 10 x MPD (10 fingers of 8u/2u): 50 uA a side sets gm1 and so the speed of the
* diode-loaded first stage, whose nodes carry the large loads and second-stage devices.
XMT cs in_disc AVDD AVDD sg13_hv_pmos w=80u l=2u ng=10
* M1/M2: 480u/1.5u, ng=24 (720 um2): 0.17 mV sigma a device (4.5 mV um); 50 uA each is weak
* inversion. Their gate capacitance is driven by the followers, not by gout. n-wells on AVDD:
* tied to cs, the gate-to-well capacitance was bootstrapped only while the gout side conducted,
* and the gout pole moved 10% with the threshold; the followers' level shift leaves the tail
* room for the body effect.
XM1 d1 gof cs AVDD sg13_hv_pmos w=480u l=1.5u ng=24
XM2 d2 vof cs AVDD sg13_hv_pmos w=480u l=1.5u ng=24
* M3/M4: diode loads 48u/8u, ng=4 (384 um2), gm3/gm1 about 0.4: their mismatch adds
* 0.4 x 0.5 mV at the input. V_GS stays low enough (moderate inversion) that the pair keeps
* saturated with its gates at the followers' level (about 0.6 V at slow_cold).
XM3 d1 d1 AVSS AVSS sg13_hv_nmos w=48u l=8u ng=4
XM4 d2 d2 AVSS AVSS sg13_hv_nmos w=48u l=8u ng=4

* ---- push-pull second stage ----
* M6 (gate d2) sinks from o2; M7 (gate d1) feeds the PMOS diode M8, whose copy M5 sources into
* o2. M6 = M7 and M5 = M8, so o2 balances exactly where I(M1) = I(M2): no systematic offset.
* M6/M7: copies of the loads, 48u/8u (384 um2): their mismatch reaches the input divided by the
* first stage's gain.
XM6 o2 d2 AVSS AVSS sg13_hv_nmos w=48u l=8u ng=4
XM7 p8 d1 AVSS AVSS sg13_hv_nmos w=48u l=8u ng=4
* M8/M5: PMOS mirror 1:1, 96u/4u, ng=8 (384 um2), moderate inversion so both stay saturated with
* o2 near p8.
XM8 p8 p8 AVDD AVDD sg13_hv_pmos w=96u l=4u ng=8
XM5 o2 p8 AVDD AVDD sg13_hv_pmos w=96u l=4u ng=8
* RO: rppd 0.5u x 230u = 120 k from o2 to p8, the level o2 takes at balance (no current flows
* in RO there, so the trip is unmoved). It holds o2 within a few hundred mV of balance while the
* comparator waits, so a decision needs no long slew of o2.
XRO o2 p8 AVSS rppd w=0.5u l=230u

* ---- third stage and output ----
* M9 (gate o2) / M10 (gate d1): eighth-width copies of M5/M8 and of M7, at the same lengths,
* so o3 switches where o2 passes the second stage's balance level: the rising trip stays at vth
* whatever the finite gain of o2. o3 rises when gout > vth. Not wider: at wake-up o2 falls
* about 1 V and M9's gate-drain capacitance kicked o3 0.5 V below AVSS at quarter width.
XM9 o3 o2 AVDD AVDD sg13_hv_pmos w=12u l=4u ng=1
XM10 o3 d1 AVSS AVSS sg13_hv_nmos w=6u l=8u ng=1
* MOAP/MOAN: o3b = NOT(o3). MOBP/MOBN: out = NOT(o3b), drives lsdn and the steering gates.
XMOAP o3b o3 AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1
XMOAN o3b o3 AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1
XMOBP out o3b AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1
XMOBN out o3b AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1

* ---- hysteresis, while a hit lasts ----
* MH: I_h about 2 uA, 1.2u/2u: h = I_h/gm1 over the followers' gain, about 3.5 to 4.5 mV at
* gout, so that the release at the lowest threshold (baseline + 10 mV) stays above the baseline
* with a 3-sigma offset; the hold-off, not h, keeps noise at the release from re-triggering.
XMH hs in_disc AVDD AVDD sg13_hv_pmos w=1.2u l=2u ng=1
* MHS1: on while hy is low: I_h into d2. MHS2: otherwise (hyb low) I_h goes to AVSS.
XMHS1 d2 hy hs AVDD sg13_hv_pmos w=1u l=0.45u ng=1
XMHS2 AVSS hyb hs AVDD sg13_hv_pmos w=1u l=0.45u ng=1
* hy: pkh = NOR(o3b, dh) is a pulse of about 15 ns at the rising edge of out: o3b falls, and
* dh (eh, below, through RPH into CPH) follows about 15 ns later, so MHN discharges hy once, at
* the edge. pkh is logic and rests low in every steady state, never past the rails (a capacitor
* coupling the edge into a resistor to AVSS took the node 0.4 to 0.6 V below AVSS at start-up).
* MHF pulls hy back to AVDD as soon as out falls;
* if out stays high, RH recharges CH and ends the hysteresis after about 3 us (RH CH ln 2). In a
* steady state hy sits at AVDD through RH, so no operating point holds a latch: the comparator
* has one DC solution at any input, and a hit cannot hold out high for ever. A resistor, not a
* current source, charges CH, so hy has a firm DC level while an operating point is solved.
* RPH: rhigh 0.5u x 74u, about 200 k. CPH: MIM 8.2u x 8.2u, about 100 fF (RC ln 2 about 15 ns).
XRPH eh dh AVSS rhigh w=0.5u l=74u
XCPH dh AVSS cap_cmim w=8.2u l=8.2u
* eh: out delayed by two minimum inverters. MHAP/MHBP/MHAN/MHBN: the NOR.
XMEH1P ehb out AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1
XMEH1N ehb out AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1
XMEH2P eh ehb AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1
XMEH2N eh ehb AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1
XMHAP pkm o3b AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1
XMHBP pkh dh pkm AVDD sg13_hv_pmos w=2u l=0.45u ng=1
XMHAN pkh o3b AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1
XMHBN pkh dh AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1
* MHN: 10u/0.45u, discharges CH (3 pF) within about 7 ns of the edge.
XMHN hy pkh AVSS AVSS sg13_hv_nmos w=10u l=0.45u ng=2
XMHF hy out AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1
* RH: rhigh 0.5u x 533u, about 1.45 M. CH: MIM 44.7u x 44.7u, about 3 pF.
XRH AVDD hy AVSS rhigh w=0.5u l=533u
XCH hy AVSS cap_cmim w=44.7u l=44.7u
* hyb = NOT(hy).
XMHIP hyb hy AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1
XMHIN hyb hy AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1

* ---- re-trigger hold-off ----
* MHO: I_H about 10 uA (a copy of MPD): while it flows into d1 the rising trip sits about
* 15 to 20 mV above vth at gout, above the 1-PE peak's excess over the lowest threshold.
XMHO ho in_disc AVDD AVDD sg13_hv_pmos w=16u l=2u ng=2
* MHO1: on while the timer runs (hob low): I_H into d1. MHO3: otherwise (hon low) I_H goes to
* AVSS, so MHO's drain is never left floating.
XMHO1 d1 hob ho AVDD sg13_hv_pmos w=1u l=0.45u ng=1
XMHO3 AVSS hon ho AVDD sg13_hv_pmos w=1u l=0.45u ng=1
* timer: pk = NOR(out, dp) is a pulse of about 7 ns at the falling edge of out: out falls, and
* dp (ep, below, through RP into CP) rises about 7 ns later, so MRN discharges rb once, at the
* edge; pk is logic and rests low in every steady state, never past the rails. In a steady state
* MRN is off and rb sits at AVDD through RR, so the hold-off never takes part in an operating
* point: only the edge starts it. RR then recharges CR, and rb passes the inverter's threshold about 60 to 100 ns later
* (RR CR ln 2), ending the hold-off.
* RP: rhigh 0.5u x 74u, about 200 k. CP: MIM 5.8u x 5.8u, about 50 fF.
XRP ep dp AVSS rhigh w=0.5u l=74u
XCP dp AVSS cap_cmim w=5.8u l=5.8u
* ep: o3b delayed by two minimum inverters. MPAP/MPBP/MPAN/MPBN: the NOR.
XMEP1P epb o3b AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1
XMEP1N epb o3b AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1
XMEP2P ep epb AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1
XMEP2N ep epb AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1
XMPAP pm out AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1
XMPBP pk dp pm AVDD sg13_hv_pmos w=2u l=0.45u ng=1
XMPAN pk out AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1
XMPBN pk dp AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1
* MRN: 4u/0.45u, discharges CR within about 3 ns of the edge.
XMRN rb pk AVSS AVSS sg13_hv_nmos w=4u l=0.45u ng=1
* RR: rhigh 0.5u x 70u, about 190 k. CR: MIM 16.3u x 16.3u, about 0.4 pF. With 410 k the hold-off
* ran past 200 ns at slow_hot and a photoelectron 300 ns after the last was missed (hitsn).
XRR AVDD rb AVSS rhigh w=0.5u l=70u
XCR rb AVSS cap_cmim w=16.3u l=16.3u
* inverters: hon = NOT(rb) (high during the hold-off), hob = NOT(hon).
XMIAP hon rb AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1
XMIAN hon rb AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1
XMIBP hob hon AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1
XMIBN hob hon AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1

* ---- power-down ----
* MKD1/MKD2: d1, d2 to AVSS asleep; MKO: o2 to AVDD asleep; MKO3: o3 to AVSS asleep (out = 0).
XMKD1 d1 pwr_ab AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1
XMKD2 d2 pwr_ab AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1
XMKO o2 pwr_a AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1
XMKO3 o3 pwr_ab AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1
* MKOd/MKO3d: dummies on the complementary control line (drain = source = the node): at wake-up
* the control edges coupled through MKO and MKO3 into the small nodes o2 and o3 (o2 0.34 V above
* AVDD, o3 0.5 V below AVSS, wake bench, tt); each dummy couples the opposite edge.
XMKOd o2 pwr_ab o2 AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMKO3d o3 pwr_a o3 AVDD sg13_hv_pmos w=1u l=0.45u ng=1
.ends disc
