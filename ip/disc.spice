* disc: Clupix leading-edge discriminator (AVDD domain, sg13_hv devices).
*
* The plan, section 3 (disc) and section 4 (threshold). A continuous-time comparator:
* - first stage: hv PMOS pair M1 (gout) / M2 (vth), n-wells tied to the common source cs, on a
*   60 uA tail; hv NMOS diode loads M3 (d1) / M4 (d2). d2 rises when gout > vth.
* - push-pull second stage: M6 (gate d2) sinks from o2; M7 (gate d1, a copy of M6) feeds the PMOS
*   diode M8, whose copy M5 sources into o2. When gout > vth, M6 pulls harder and M5 gives less.
* - a third stage M9/M10 (o3, switching where o2 passes its balance level) and two inverters:
*   out, AVDD-level logic, high when gout > vth.
* - hysteresis on the falling trip only: while out = 1, MH sources I_h (1/16 of the tail) into d2
*   (as if M2 carried I_h more), so gout must fall to vth - I_h/gm1 to turn out off; while
*   out = 0, I_h is steered to AVSS and the rising trip stays at vth.
* Bias: in_disc (10 uA sunk) is drawn from the PMOS diode MPD; the tail and MH copy it.
* Asleep (pwr_a = 0): the PMOS gate line goes to AVDD (no current), d1/d2 to AVSS, o2 to AVDD,
* so out = 0 (lsdn never sees a floating input) and nothing conducts. About 190 uA awake (the 60 uA tail and two 55 uA push-pull branches set the 1-PE delay).
*
* Junction areas: as/ad/ps/pd are left at 0 so that the kit's model computes them from w and ng.
*
.subckt disc gout vth out in_disc pwr_a pwr_ab AVDD AVSS

* ---- bias: PMOS diode fed by in_disc ----
* MPD: 8u/2u, ng=1; L = 2u for matching with the tail and MH.
XMPD in_disc in_disc AVDD AVDD sg13_hv_pmos w=8u l=2u ng=1
* MKP: asleep (pwr_a = 0) the PMOS gate line goes to AVDD.
XMKP in_disc pwr_a AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1

* ---- first stage: PMOS pair, NMOS diode loads (a preamplifier of gain gm1/gm3, about 4) ----
* MT: tail 60 uA = 6 x MPD (6 fingers of 8u/2u): 30 uA a side sets gm1 and so the speed of the
* diode-loaded first stage (its pole is C(d1)/gm3, about 4 ns).
XMT cs in_disc AVDD AVDD sg13_hv_pmos w=48u l=2u ng=6
* M1/M2: 120u/1u, ng=6: W*L = 120 um2 (4.5 mV um: 0.41 mV sigma a device). L = 1u, not the
* minimum: at L = 0.5u the kit's 3 nm length mismatch and the V_th roll-off added as much again
* (thr with 50 samples gave 1.4 mV sigma). 30 uA each is weak inversion (gm/I_D about 17 /V),
* n-well tied to cs (no body effect). No larger: the pair's gate capacitance is part of the
* 5 ns gout pole.
XM1 d1 gout cs cs sg13_hv_pmos w=120u l=1u ng=6
XM2 d2 vth  cs cs sg13_hv_pmos w=120u l=1u ng=6
* M3/M4: diode loads 16u/6.25u: W*L = 100 um2, strong inversion so gm3/gm1 is about 0.27 and
* their mismatch (7 mV um) adds 0.27 x 0.7 mV at the input. Diode loads keep d1/d2 within tens
* of mV of their balance, so a decision needs no slewing of the first stage.
XM3 d1 d1 AVSS AVSS sg13_hv_nmos w=16u l=6.25u ng=1
XM4 d2 d2 AVSS AVSS sg13_hv_nmos w=16u l=6.25u ng=1

* ---- push-pull second stage ----
* M6 (gate d2) sinks from o2; M7 (gate d1) feeds the PMOS diode M8, whose copy M5 sources into
* o2. gout > vth: I(M2) > I(M1), M6 pulls harder than M5 gives, o2 falls. M6 = M7 and M5 = M8,
* so o2 balances exactly where I(M1) = I(M2): no systematic offset.
* M6/M7: 12u/3u (about 1.5 x the load current, 30 uA): W*L = 36 um2; their mismatch reaches the
* input divided by the first stage's gain (about 0.3 mV sigma). Shorter than the loads to keep
* the d1/d2 capacitance, and so the first stage's pole, small (about 4 ns).
XM6 o2 d2 AVSS AVSS sg13_hv_nmos w=16u l=3u ng=1
XM7 p8 d1 AVSS AVSS sg13_hv_nmos w=16u l=3u ng=1
* M8/M5: PMOS mirror 1:1, 24u/2u, ng=2: W*L = 48 um2, moderate inversion (V_SG about 1 V) so both
* stay saturated with o2 near p8; their mismatch is about 0.2 mV at the input.
XM8 p8 p8 AVDD AVDD sg13_hv_pmos w=24u l=2u ng=2
XM5 o2 p8 AVDD AVDD sg13_hv_pmos w=24u l=2u ng=2
* RO: rppd 0.5u x 230u = 120 k from o2 to p8, the level o2 takes at balance (o2 = p8 when
* I(M1) = I(M2), so no current flows in RO there and the trip is unmoved). It holds o2 within
* a few hundred mV of balance while the comparator waits, so a decision needs no long slew of
* o2. The o2 gain (gm6 x RO, about 40 per mV at the input) keeps the third stage's own error
* (about 12 mV at o2) to about 0.3 mV at the input.
XRO o2 p8 AVSS rppd w=0.5u l=230u

* ---- third stage and output ----
* M9 (gate o2) / M10 (gate d1): quarter-width copies of M5/M8 and M7 at the same lengths, so o3
* switches exactly where o2 passes the balance level of the second stage (o2 = p8, where
* I(M1) = I(M2)): the rising trip stays at vth whatever the finite gain of o2. o3 rises when
* gout > vth. About 9 uA.
XM9 o3 o2 AVDD AVDD sg13_hv_pmos w=6u l=2u ng=1
XM10 o3 d1 AVSS AVSS sg13_hv_nmos w=4u l=3u ng=1
* MOAP/MOAN: o3b = NOT(o3).
* MOBP/MOBN: out = NOT(o3b), drives lsdn and the steering gates.
XMOAP o3b o3 AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1
XMOAN o3b o3 AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1
XMOBP out o3b AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1
XMOBN out o3b AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1
* ---- hysteresis ----
* MH: I_h = 10 uA x 2.2/8 = 2.75 uA, 2.2u/2u: h = I_h/gm1, about 7 mV at tt and 8 mV at slow_hot
* (3.5 sigma of the 2.2 mV rms noise at gout there), so that one photoelectron falling through
* the threshold at 0.2 mV/ns gives one edge.
XMH hs in_disc AVDD AVDD sg13_hv_pmos w=2.2u l=2u ng=1
* MHS1: on while out = 1 (o3b low): I_h into d2. MHS2: on while out = 0: I_h to AVSS.
XMHS1 d2 o3b hs AVDD sg13_hv_pmos w=1u l=0.45u ng=1
XMHS2 AVSS out hs AVDD sg13_hv_pmos w=1u l=0.45u ng=1

* ---- power-down ----
* MKD1/MKD2: d1, d2 to AVSS asleep; MKO: o2 to AVDD asleep; MKO3: o3 to AVSS asleep (out = 0).
XMKD1 d1 pwr_ab AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1
XMKD2 d2 pwr_ab AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1
XMKO o2 pwr_a AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1
XMKO3 o3 pwr_ab AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends disc
