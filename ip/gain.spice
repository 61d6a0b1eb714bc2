* gain: Clupix source-degenerated differential gain stage (AVDD domain, sg13_hv devices).
*
* An NMOS pair MA/MB takes tia_out (main RGC) against tia_ref (replica RGC, through the
* gear-shifted RC filter RREF/CREF, whose capacitor returns to AVDD as both inputs do). Each
* source has its own long-L 200 uA tail (MTA, MTB) and the rppd RS joins the sources, so the
* differential current is (tia_out - tia_ref)/(RS + 2/gm). hv PMOS sources feed each drain: MPA
* (90 uA) on the main side, MPB (110 uA) on gout, less the servo's sink (about 20 uA).
* RLB = 14 k on the replica-side drain (gout, rises with light) and RLA = RLB/4 on the main side.
* Gain = RLB/(RS + 2/gm), about 3.5: a ratio of two rppd resistors of one width.
*
* Baseline servo: the gout baseline is AVDD - RBR x 10 uA (RBR = 10 RLB, the 10 uA in_gain
* line from the bias block), whatever the mismatch of the tails, the sources and the replica's
* tracking. A transconductor (MSA/MSB on the tail MQT, PMOS mirror MSLA/MSLB) integrates
* gout - vref on CI; trg steers a bounded sink (MC1/MC2) at gout. Slow: about 7 nA of tail,
* unity gain about 7 kHz, so a pulse's tail and the noise are untouched; while fast_a = 1 a
* second transconductor on 20 uA joins trg through a switch and the loop settles within the fast
* phase (about 2 MHz).
*
* Bias: ip_gain (10 uA sourced) feeds the NMOS diode MND. The tails copy it (ratio 20) through
* filtered gate lines; MNB copies it 1:1 into the PMOS diode MPD, whose filtered line feeds MPA
* and MPB, so the drain sources can never lead the tails at wake-up (gout stays below AVDD).
* Each gate line is RC-filtered (rhigh and the devices' gate capacitance), and each filter
* resistor is shorted by a switch while fast_a = 1, like the tia_ref filter. Asleep (pwr_a = 0)
* the NMOS lines go to AVSS and the PMOS lines and the servo node trg to AVDD, so nothing conducts.
*
* Junction areas: as/ad/ps/pd are left at 0 so that the kit's model computes them from w and ng
* (the kit's own expressions in the hv MOS subcircuits).
*
.subckt gain tia_out tia_ref gout ip_gain in_gain fast_a fast_ab pwr_a pwr_ab AVDD AVSS

* ---- signal pair ----
* MA/MB: 400u/0.45u, ng=20 (20u fingers): 200 uA is 0.5 uA/um, gm/I_D about 21 /V at tt and
* >= 18 /V at slow_hot (kit model, device sweep), so 2/gm <= 0.56 k, under 16% of RS.
XMA da  tia_out sa AVSS sg13_hv_nmos w=400u l=0.45u ng=20
XMB gout tref   sb AVSS sg13_hv_nmos w=400u l=0.45u ng=20
* RS: rppd 2u x 19.4u = 2.52 k (259 ohm/sq). The body effect (n about 1.2) multiplies RS:
* gain = RLB/(n RS + 2/gm) = 14 k/(3.02 k + 0.47 k) = 4.0 at DC, 3.5 at signal frequencies (gainb
* step); 2.52 k rather than 2.62 k centres the 1-PE peak in its window with the followers' load.
XRS sa sb AVSS rppd w=2u l=19.4u
* RLB: rppd 2u x 108u = 14 k, the same width as RS so that the gain is a ratio of squares.
XRLB AVDD gout AVSS rppd w=2u l=108u
* RLA: RLB/4 = 3.5 k on the main side keeps the main drain 0.4 V below AVDD (PMOS headroom).
XRLA AVDD da AVSS rppd w=2u l=27u

* ---- tails: one long-L 200 uA NMOS under each source (no cascode: the headroom is one V_Dsat) ----
* MTA/MTB: 150u/4u, ng=20, ratio 20 to MND; about 0.3 V saturation voltage (gm/I_D about 5.5 /V)
* keeps the tail's gm, and so its noise and its gate line's noise at gout, low.
XMTA sa ngta AVSS AVSS sg13_hv_nmos w=150u l=4u ng=20
XMTB sb ngtb AVSS AVSS sg13_hv_nmos w=150u l=4u ng=20
* MND: the tails' diode, 7.5u/4u (one finger of a tail), fed 10 uA by ip_gain.
XMND ip_gain ip_gain AVSS AVSS sg13_hv_nmos w=7.5u l=4u ng=1
* RNA/RNB: one gate-line filter per tail, rhigh 1u x 100u (about 150 k) with the tail's gate
* capacitance (about 2.5 pF): corner near 400 kHz, so the mirror noise (x20) stays out of the
* signal band. Not longer: after fast_a falls the switch's charge decays with this RC. Separate
* lines: the main source sa follows tia_out and couples into its tail's gate through C_gd; on a
* shared line that would move MTB and so gout.
XRNA ip_gain ngta AVSS rhigh w=1u l=100u
XRNB ip_gain ngtb AVSS rhigh w=1u l=100u
* MSNA/MSNB: gear-shift switches across RNA/RNB while fast_a = 1. 0.5u/0.45u: about 5 k on
* (8 k at slow_hot), so the line follows the diode within ns, with half the channel charge of 1u.
* MSNAd/MSNBd: charge dummies (drain = source = the line, gate fast_ab) that take back the channel
* charge the switch leaves on the line when fast_a falls. Most of the charge lands on the line
* (the diode side is a small node that hands it on through the closing switch), so the dummy is
* 0.36u, not half (line jump under 0.07 mV, wake bench).
XMSNA ip_gain fast_a ngta AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMSNB ip_gain fast_a ngtb AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMSNAd ngta fast_ab ngta AVSS sg13_hv_nmos w=0.36u l=0.45u ng=1
XMSNBd ngtb fast_ab ngtb AVSS sg13_hv_nmos w=0.36u l=0.45u ng=1
* MKN1..3: asleep (pwr_ab = AVDD) the diode and both gate lines go to AVSS.
XMKN1 ip_gain pwr_ab AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1
XMKN2 ngta pwr_ab AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1
XMKN3 ngtb pwr_ab AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1

* ---- drain sources: hv PMOS into each drain, their line derived from the tails' diode ----
* MNB: a copy of MND (7.5u/4u), 10 uA into MPD: the sources follow the tails' line, so at
* wake-up they cannot conduct before the tails do.
XMNB pdg ip_gain AVSS AVSS sg13_hv_nmos w=7.5u l=4u ng=1
* MPD: the sources' diode, 20u/2u (two fingers).
XMPD pdg pdg AVDD AVDD sg13_hv_pmos w=20u l=2u ng=2
* MPA: 180u/2u, ng=18, ratio 9 to MPD: 90 uA, so the main load carries 110 uA. MPB: 220u/2u,
* ng=22, ratio 11: 110 uA; less the servo's 20 uA sink, gout's load carries 110 uA too. About
* 0.2 V saturation voltage (gm/I_D about 7 /V); L = 2u for output resistance (it shunts RLB) and
* a low gm (its noise and its gate line's reach gout x RLB).
XMPA da  pgt AVDD AVDD sg13_hv_pmos w=180u l=2u ng=18
XMPB gout pgt AVDD AVDD sg13_hv_pmos w=220u l=2u ng=22
* RPF: gate-line filter as RNA/RNB (150 k with the sources' gate capacitance).
XRPF pdg pgt AVSS rhigh w=1u l=100u
* MSP: gear-shift switch across RPF while fast_ab = 0. 2u/0.45u: its source sits about 1 V below
* its n-well (AVDD), and at 1u or less the line lagged the diode when the fast phase ended.
* MSPd: its charge dummy on fast_a, 1.0u (half: the PMOS charge splits about evenly here).
XMSP pdg fast_ab pgt AVDD sg13_hv_pmos w=2u l=0.45u ng=1
XMSPd pgt fast_a pgt AVDD sg13_hv_pmos w=1u l=0.45u ng=1
* MKP1/MKP2: asleep (pwr_a = 0) both ends of the PMOS gate line go to AVDD.
XMKP1 pdg pwr_a AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1
XMKP2 pgt pwr_a AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1

* CN: neutralisation, MIM 12.1u x 12.1u = 220 fF from the main drain to the PMOS gate line.
* gout couples into pgt through C_gd of MPB (negative feedback at signal frequencies, none at
* DC); the main drain swings the other way at 1/4 of gout's swing, so CN plus C_gd of MPA cancels
* it and the gain is flat from DC to the gout pole.
XCN da pgt cap_cmim w=12.1u l=12.1u

* ---- tia_ref filter: about 50 k rhigh and 4 pF MIM (corner 0.8 MHz), shorted while fast ----
* RREF: rhigh 1u x 33u (1480 ohm/sq with heads) = 50 k.
XRREF tia_ref tref AVSS rhigh w=1u l=33u
* CREF: MIM 51.6u x 51.6u = 4.0 pF (1.5 fF/um2), to AVDD: tia_ref hangs from AVDD through the
* replica's load, so above the corner tref follows AVDD ripple as tia_out does.
XCREF tref AVDD cap_cmim w=51.6u l=51.6u
* MSRN/MSRP: transmission gate across RREF while fast_a = 1; minimum size to keep the charge it
* leaves on CREF when it opens small (and partly cancelled between the two devices).
XMSRN tia_ref fast_a  tref AVSS sg13_hv_nmos w=1u l=0.45u ng=1
XMSRP tia_ref fast_ab tref AVDD sg13_hv_pmos w=1u l=0.45u ng=1
* MSRNd/MSRPd: half-size charge dummies on CREF, each on the complementary phase of its switch.
XMSRNd tref fast_ab tref AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMSRPd tref fast_a  tref AVDD sg13_hv_pmos w=0.5u l=0.45u ng=1

* ---- baseline servo ----
* RBR: the baseline reference, rppd 2u x 1080u = 10 x RLB, carrying the bias block's 10 uA
* in_gain line: vref = AVDD - 140 k x 10 uA, referred to AVDD and tracking RLB over process and
* temperature. CBR: MIM 16u x 16u (0.38 pF) to AVDD, so vref follows AVDD ripple; it settles
* within 0.1 us at wake-up.
XRBR AVDD in_gain AVSS rppd w=2u l=1080u
XCBR in_gain AVDD cap_cmim w=16u l=16u
* RSI: rhigh 0.5u x 18.5u (about 50 k) from gout to the servo's inputs: their gates (about
* 0.25 pF) are no load at signal frequencies, and the pole (about 13 MHz) stays above the fast
* loop's crossover.
XRSI gout gsv AVSS rhigh w=0.5u l=18.5u
* MSA/MSB: the servo's pair, 20u/3u (60 um2): 1.3 mV sigma of offset; weak inversion in the
* slow mode, moderate in the fast one.
XMSA sm  gsv   st AVSS sg13_hv_nmos w=20u l=3u ng=1
XMSB trg in_gain st AVSS sg13_hv_nmos w=20u l=3u ng=1
* MSLA/MSLB: PMOS mirror, 10u/6u (60 um2), diode on the gout side; the output drives trg:
* gout above vref raises trg and the servo's sink current.
XMSLA sm sm AVDD AVDD sg13_hv_pmos w=10u l=6u ng=1
XMSLB trg sm AVDD AVDD sg13_hv_pmos w=10u l=6u ng=1
* CI: the integrator, MIM 31.6u x 31.6u = 1.5 pF to AVDD: trg and the steering pair's other gate
* (pgt) both follow AVDD, so ripple does not steer the sink. Not larger: with 5 pF the fast loop
* was still moving gout by 8 mV per 100 ns when the fast phase ended at slow_hot, with 2.5 pF by
* 3 mV (wake bench).
XCI trg AVDD cap_cmim w=31.6u l=31.6u
* steered sink: MC1/MC2 share 40 uA (MCT on the filtered tail line ngtb, 4 x MND); MC1 sinks
* its part from gout, MC2 returns the rest to AVDD. trg against pgt steers it: 20 uA nominal,
* 0 to 40 uA at most whatever trg does (about 0.28 V at gout either way, the baseline's mismatch
* spread with margin), so the loop stays bounded while an operating point is solved.
* RC1/RC2: rppd 1u x 38u (10 k) source degeneration: about 40 uS from trg to gout's sink, 0.6 V/V
* of loop gain through RLB, and the pair's own noise reaches gout degenerated.
XMCT tn ngtb AVSS AVSS sg13_hv_nmos w=30u l=4u ng=4
XRC1 tn tc1 AVSS rppd w=1u l=38u
XRC2 tn tc2 AVSS rppd w=1u l=38u
* MC1/MC2: 20u/1u: moderate inversion at 20 uA; MC1's drain sits on gout (V_DS about 0.4 V at
* the lowest baseline).
XMC1 gout trg tc1 AVSS sg13_hv_nmos w=20u l=1u ng=2
XMC2 AVDD pgt tc2 AVSS sg13_hv_nmos w=20u l=1u ng=2
* MKT: asleep (pwr_a = 0) trg goes to AVDD.
XMKT trg pwr_a AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1
* slow tail, about 7 nA: MQ1 (1u/20u, 1/37.5 of MND: about 270 nA) into the PMOS diode MQ2
* (2u/8u); MQ3 (0.5u/80u, 1/40 of MQ2) into the NMOS diode MQ4; MQT (1u/20u) copies MQ4 into st.
XMQ1 q1 ip_gain AVSS AVSS sg13_hv_nmos w=1u l=20u ng=1
XMQ2 q1 q1 AVDD AVDD sg13_hv_pmos w=2u l=8u ng=1
XMQ3 q3 q1 AVDD AVDD sg13_hv_pmos w=0.5u l=80u ng=1
XMQ4 q3 q3 AVSS AVSS sg13_hv_nmos w=1u l=20u ng=1
XMQT st q3 AVSS AVSS sg13_hv_nmos w=1u l=20u ng=1
* fast transconductor, on only while fast_a = 1: its own pair MFA/MFB and PMOS mirror MFLA/MFLB
* (12u/4u) on the tail MQF (20 uA), its output tf joined to trg by the PMOS switch MSW (gate
* fast_ab) with the half-size dummy MSWd. Sharing the slow transconductor's pair and mirror at
* 20 uA, the fast phase ended with the mirror's diode still charged for 20 uA: its discharge was
* sourced into trg (about 0.15 pC, 50 mV on trg) and gout settled 17 to 24 mV below its final
* value, recovering only with the slow loop (wake bench, tt); fading the tail over 0.2 us did not
* help. The switch opens first and leaves only its channel charge on CI (about 1 fC).
* MFA/MFB: 10u/2u and 9.82u/2u. Each transconductor balances a little off vref (its drains and
* mirror sit at unlike voltages), and whatever the fast one leaves, the slow one corrects only over
* about 100 us: equal halves left gout 1.3 to 2.3 mV off its final value after the fast phase.
* MFB 2% narrower brings the two balance points within 0.35 mV of each other at the four corners
* (gainb, operating points with fast_a high and low).
XMFA fm  gsv     sf AVSS sg13_hv_nmos w=10u l=2u ng=1
XMFB tf  in_gain sf AVSS sg13_hv_nmos w=9.82u l=2u ng=1
XMFLA fm fm AVDD AVDD sg13_hv_pmos w=12u l=4u ng=1
XMFLB tf fm AVDD AVDD sg13_hv_pmos w=12u l=4u ng=1
XMSW tf fast_ab trg AVDD sg13_hv_pmos w=1u l=0.45u ng=1
XMSWd trg fast_a trg AVDD sg13_hv_pmos w=0.5u l=0.45u ng=1
* MFU: holds tf at AVDD while the fast transconductor is off (no node left hanging).
XMFU tf fast_a AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1
* MQF: the fast tail, 15u/4u, copies its own diode MNF2 (1.5u/4u, 2 uA from MPF2, 4u/2u on the
* sources' diode pdg, which comes up within the fast phase) ten times. Its gate is switched: MQS
* joins it to MNF2 while fast_a = 1, MQK holds it at AVSS otherwise. The diode is its own: with
* the tails' diode ip_gain there, the two switches' overlap shorted ip_gain to AVSS for a moment
* when fast_a fell, the tails' filtered lines fell, and gout rose to AVDD for microseconds.
XMPF2 nf2 pdg AVDD AVDD sg13_hv_pmos w=4u l=2u ng=1
XMNF2 nf2 nf2 AVSS AVSS sg13_hv_nmos w=1.5u l=4u ng=1
XMQF sf qg AVSS AVSS sg13_hv_nmos w=15u l=4u ng=2
XMQS nf2 fast_a qg AVSS sg13_hv_nmos w=1u l=0.45u ng=1
XMQK qg fast_ab AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1
* MKQ1..3: asleep the PMOS diode q1 goes to AVDD and the NMOS diodes q3 and nf2 to AVSS.
XMKQ1 q1 pwr_a AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1
XMKQ2 q3 pwr_ab AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1
XMKQ3 nf2 pwr_ab AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1
* Operating-point guess for the servo's integrator node, about 1 V below AVDD at every corner
* (vdd is the supply parameter of every bench): trg is driven only by nA, so without it the
* operating point's gmin and source stepping held trg far from its solution until late and failed
* at some corners (doc/notes/gain.md). A guess only: the solution does not depend on it.
.nodeset v(trg)={vdd-1}
.ends gain
