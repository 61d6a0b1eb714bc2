* rgc: Clupix regulated common-gate input stage (AVDD domain, sg13_hv devices), the drawn core.
*
* Main stage: common-gate NMOS M1 (source = in, drain = tia_out),
* common-source booster M2 (gate = in, drain = M1's gate through the gate stopper R_G) with a PMOS
* current-source load ML, an NMOS sink MS at `in`, rppd load R_D from AVDD to tia_out with the MIM
* C_D across it. Photocurrent flows into `in`, takes current from M1, and tia_out rises.
* Replica: the same at one quarter of every current, 4 R_D and C_D/4, no detector; output tia_ref.
* Sleep keeper: holds `in` at the booster's V_GS while pwr_a = 0 and sinks the SiPM dark current.
*
* Currents (typical): sink 0.5 mA, booster 0.2 mA, replica 0.125 + 0.05 mA, keeper about 0.1 uA
* asleep. Unit devices: M1, M2, ML and MS are four separate unit instances in the main stage and one
* in the replica (4:1 by unit count, independent mismatch draws); R_D is two 5 k units in parallel
* and R_Dr the same two units in series; C_D is four 0.5 pF units and C_Dr one.
*
* Junction areas: as/ad/ps/pd are left at 0, so the kit's model computes them from w and ng
* (the kit's own expressions, sg13g2_moshv_mod.lib).
*
* Internal nets the benches probe: g1m/bgm (main M1 gate / booster output, the two ends of R_G),
* g1r/bgr (the same in the replica), inr (replica input), ng/pg (filtered sink / load gate lines).
* R_G is the only DC path of g1m (and R_Gr of g1r): the stability bench measures it there and
* injects across it (Tian's probe realised with current sources).
*
.subckt rgc in tia_out tia_ref ip_rgcs in_rgcb ikeep fast_a fast_ab pwr_a pwr_ab AVDD AVSS

* ================= main stage =================
* M1: 4 x 25u/0.45u (100u) at 0.5 mA: gm + gmb about 5.7 mS; with the booster's loop gain of
* about 50 this gives R_in about 4 ohm. V_GS about 0.95 V (body effect at 0.7 V) keeps the gate
* at 1.82 V at slow_cold, 1.17 V below AVDD for the PMOS load.
XM1a tia_out g1m in AVSS sg13_hv_nmos w=25u l=0.45u ng=2
XM1b tia_out g1m in AVSS sg13_hv_nmos w=25u l=0.45u ng=2
XM1c tia_out g1m in AVSS sg13_hv_nmos w=25u l=0.45u ng=2
XM1d tia_out g1m in AVSS sg13_hv_nmos w=25u l=0.45u ng=2
* R_G: gate stopper, rppd 2u/1u, about 164 ohm: with M1's 0.1 pF its pole is near 10 GHz and
* its noise is divided by the booster gain; it is the element the stability bench breaks at.
XRGm bgm g1m AVSS rppd w=2u l=1u
* M2: 4 x 50u/0.6u (200u) at 0.2 mA: gm/I_D about 13 /V, so the booster's channel noise is
* about 2 nV/rtHz; L = 0.6u for output resistance (loop gain about 50). Its V_GS sets `in`
* (0.61 V fast_hot to 0.79 V slow_cold).
XM2a bgm in AVSS AVSS sg13_hv_nmos w=50u l=0.6u ng=2
XM2b bgm in AVSS AVSS sg13_hv_nmos w=50u l=0.6u ng=2
XM2c bgm in AVSS AVSS sg13_hv_nmos w=50u l=0.6u ng=2
XM2d bgm in AVSS AVSS sg13_hv_nmos w=50u l=0.6u ng=2
* ML: 4 x 10u/4u PMOS, 50 uA each: a large overdrive (about 1 V) keeps its gm small, so its noise
* referred to the booster input is about a sixth of M2's power; V_Dsat about 0.75 V still leaves
* 0.4 V margin at slow_hot.
XMLa bgm pg AVDD AVDD sg13_hv_pmos w=10u l=4u ng=1
XMLb bgm pg AVDD AVDD sg13_hv_pmos w=10u l=4u ng=1
XMLc bgm pg AVDD AVDD sg13_hv_pmos w=10u l=4u ng=1
XMLd bgm pg AVDD AVDD sg13_hv_pmos w=10u l=4u ng=1
* MS: 4 x 20u/2u, 125 uA each: overdrive about 0.45 V keeps gm near 2 mS (white current noise
* about 5 pA/rtHz) while V_Dsat stays 0.19 V below `in` at fast_hot; L = 2u for matching.
XMSa in ng AVSS AVSS sg13_hv_nmos w=20u l=2u ng=2
XMSb in ng AVSS AVSS sg13_hv_nmos w=20u l=2u ng=2
XMSc in ng AVSS AVSS sg13_hv_nmos w=20u l=2u ng=2
XMSd in ng AVSS AVSS sg13_hv_nmos w=20u l=2u ng=2
* R_D: two 5 k rppd units (2u/38.4u) in parallel, 2.5 k: Z_T, and tia_out = AVDD - 1.25 V.
XRDa AVDD tia_out AVSS rppd w=2u l=38.4u
XRDb AVDD tia_out AVSS rppd w=2u l=38.4u
* C_D: four 0.5 pF cap_cmim units (18.2u square) across R_D, 2 pF: R_D C_D = 5 ns.
XCDa AVDD tia_out cap_cmim w=18.2u l=18.2u
XCDb AVDD tia_out cap_cmim w=18.2u l=18.2u
XCDc AVDD tia_out cap_cmim w=18.2u l=18.2u
XCDd AVDD tia_out cap_cmim w=18.2u l=18.2u

* ================= replica (one unit of each) =================
XM1r tia_ref g1r inr AVSS sg13_hv_nmos w=25u l=0.45u ng=2
XRGr bgr g1r AVSS rppd w=2u l=1u
XM2r bgr inr AVSS AVSS sg13_hv_nmos w=50u l=0.6u ng=2
XMLr bgr pg AVDD AVDD sg13_hv_pmos w=10u l=4u ng=1
XMSr inr ng AVSS AVSS sg13_hv_nmos w=20u l=2u ng=2
* R_Dr: the same two 5 k units in series, 10 k = 4 R_D.
XRDra AVDD rdr AVSS rppd w=2u l=38.4u
XRDrb rdr tia_ref AVSS rppd w=2u l=38.4u
* C_Dr: one 0.5 pF unit = C_D/4.
XCDr AVDD tia_ref cap_cmim w=18.2u l=18.2u
* C_Cr: one 0.5 pF unit at the replica booster output. Without a detector the replica's input
* pole is near 1 GHz, and its loop crossed at 1.7 GHz with 41 deg; this makes the booster output
* the dominant pole (crossover about 140 MHz, margin above 80 deg). DC tracking is unchanged.
XCCr bgr AVSS cap_cmim w=18.2u l=18.2u

* ================= bias diodes, filtered and gear-shifted gate lines =================
* MND: NMOS diode fed by ip_rgcs (10 uA), 1.6u/2u = 1/12.5 of a sink unit: the sink density.
XMND ip_rgcs ip_rgcs AVSS AVSS sg13_hv_nmos w=1.6u l=2u ng=1
* R_FN: rhigh 0.5u/320u (about 1.04 M) with C_FN 2 pF (cap_cmim 36.5u square) and the sink gates
* (about 0.6 pF): corner about 60 kHz typical, at most about 90 kHz (rhigh bcs, 85 C). C_FN is
* small so that the line slews and settles within a 1 us fast phase from 10 uA; R_FN is long so
* that its noise on the sink gates stays below 1 pA/rtHz at 10 MHz.
XRFN ip_rgcs ng AVSS rhigh w=0.5u l=320u
XCFN ng AVSS cap_cmim w=36.5u l=36.5u
* SFN: shorts R_FN while fast_a = 1 (gate at AVDD, line at about 1.1 V: 0.5u/0.45u is 4.7 k on,
* 8 k at slow_hot; the line follows the diode within 25 ns). SFNd: dummy on ng driven by fast_ab,
* absorbs SFN's channel charge when it opens. With 2u and a 1u dummy the line still fell 0.65 mV
* (tt) when fast_a fell and tia_out and tia_ref rose 3 mV together, decaying with R_FN C_FN
* (about 3 us); the gain's tia_ref filter lags that common move, and gout followed. Most of the
* charge lands on the line, so the dummy is two thirds of the switch, not half: 0.5u and 0.33u
* leave the line within 0.035 mV (wake bench: tt, slow_hot, fast_hot).
XSFN ip_rgcs fast_a ng AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XSFNd ng fast_ab ng AVSS sg13_hv_nmos w=0.33u l=0.45u ng=1
* PDN: asleep (pwr_ab = AVDD) pulls the NMOS gate line to AVSS.
XPDN ng pwr_ab AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1
* MPD: PMOS diode drained by in_rgcb (10 uA), 2u/4u = 1/5 of a load unit: the load density.
XMPD in_rgcb in_rgcb AVDD AVDD sg13_hv_pmos w=2u l=4u ng=1
* R_FP / C_FP: rhigh 0.5u/160u (about 520 k) with 1 pF (cap_cmim 25.8u square) referred to AVDD,
* plus the load gates (about 0.5 pF): corner about 200 kHz typical, at most about 310 kHz. The
* line starts at AVDD after sleep and must fall 1.8 V from 10 uA within the fast phase.
XRFP in_rgcb pg AVSS rhigh w=0.5u l=160u
XCFP AVDD pg cap_cmim w=25.8u l=25.8u
* SFP: shorts R_FP while fast_a = 1. An NMOS: the line sits near 1.2 V, where a PMOS switch with
* its n-well at AVDD is off at slow_cold (body effect). 0.5u/0.45u as SFN; SFPd: its charge dummy,
* two thirds of it as on ng.
XSFP in_rgcb fast_a pg AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XSFPd pg fast_ab pg AVSS sg13_hv_nmos w=0.33u l=0.45u ng=1
* PUP: asleep (pwr_a = 0) pulls the PMOS gate line to AVDD.
XPUP pg pwr_a AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1

* ================= sleep keeper =================
* A plain diode at ikeep cannot serve: at the booster's density it is in moderate inversion, and
* 1.6 uA of dark current (90x) raises its V_GS by 1.4 V. The keeper is a current comparator
* instead: MKS (a copy of the reference diode MK) senses `in`; its current, compared with
* 4 ikeep, drives a 1:20 mirror that sinks the dark current from `in`. MKS's current moves only
* by dark/80, so `in` stays at MK's V_GS; a constant pull-up of ikeep/2 holds `in` up against
* junction leakage with no dark current. Loop: about 15 uS into 100 pF, a single pole, no overshoot.
* MK: reference diode, 0.5u/20u at ikeep (about 18 nA, 14 nA at slow_cold): within 20% of the
* booster's current density; L = 20u was chosen by simulation so that its V_GS matches the
* booster's within 30 mV at all four corners (long-channel V_th differs from L = 0.6u).
XMK ikeep ikeep AVSS AVSS sg13_hv_nmos w=0.5u l=20u ng=1
* MKS: sense device, a copy of MK with its gate at `in`.
XMKS kp in AVSS AVSS sg13_hv_nmos w=0.5u l=20u ng=1
* MKP1/MKP2: PMOS mirror 1:4 of MKS's current into kq; long L for weak-inversion ratio accuracy.
XMKP1 kp kp AVDD AVDD sg13_hv_pmos w=1u l=4u ng=1
XMKP2 kq kp AVDD AVDD sg13_hv_pmos w=4u l=4u ng=1
* MKR1: 4 x MK, sinks 4 ikeep from kq: kq rises only when MKS carries more than ikeep.
XMKR1 kq ikeep AVSS AVSS sg13_hv_nmos w=2u l=20u ng=1
* MKN1/MKN2: 1:20 mirror from kq; MKN2 sinks the dark current from `in` (1.6 uA at V_GS < 0.8 V).
XMKN1 kq kq AVSS AVSS sg13_hv_nmos w=0.5u l=1u ng=1
XMKN2 in kq AVSS AVSS sg13_hv_nmos w=10u l=1u ng=1
* MKR2/MKP4/MKP5: constant pull-up into `in`, about ikeep/2 (MKP5 twice MKP4's length).
XMKR2 ku ikeep AVSS AVSS sg13_hv_nmos w=0.5u l=20u ng=1
XMKP4 ku ku AVDD AVDD sg13_hv_pmos w=1u l=4u ng=1
XMKP5 in ku AVDD AVDD sg13_hv_pmos w=1u l=8u ng=1
* Awake the keeper is off: MKU1/MKU2 (gate pwr_ab = 0) park kp and ku at AVDD, so MKP2 and MKP5
* are off; MKD (gate pwr_a = AVDD) holds kq at AVSS, so MKN2 is off. `in` then sees only their
* drain junctions and MKS's gate (under 50 fF).
XMKU1 kp pwr_ab AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMKU2 ku pwr_ab AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMKD kq pwr_a AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends rgc
