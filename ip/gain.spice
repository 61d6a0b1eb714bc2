* gain: Clupix source-degenerated differential gain stage (AVDD domain, sg13_hv devices).
*
* The plan, section 3 (gain) and section 4 (budgets). An NMOS pair MA/MB takes tia_out (main
* RGC) against tia_ref (replica RGC, through the gear-shifted RC filter RREF/CREF). Each source
* has its own long-L 200 uA tail (MTA, MTB) and the rppd RS joins the sources, so the
* differential current is (tia_out - tia_ref)/(RS + 2/gm). Each drain gets a 90 uA hv PMOS
* source (MPA, MPB), so each load resistor carries 110 uA: RLB = 14 k on the replica-side drain
* (gout, rises with light) and RLA = RLB/4 on the main side. Gain = RLB/(RS + 2/gm), about 3.4;
* it is a ratio of two rppd resistors of one width, with 2/gm below 20% of RS.
*
* Bias: ip_gain (10 uA sourced) feeds the NMOS diode MND (tails, ratio 20); in_gain (10 uA
* sunk) is drawn from the PMOS diode MPD (drain sources, ratio 9). Each gate line is
* RC-filtered (rhigh and the devices' gate capacitance) because a common-mode tail or source
* current reaches gout unattenuated (x RLB); each filter resistor is shorted by a switch while
* fast_a = 1, like the tia_ref filter. Asleep (pwr_a = 0) the NMOS gate line is pulled to AVSS
* and the PMOS gate line to AVDD, so nothing conducts.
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
* RS: rppd 2u x 20.2u = 2.62 k (259 ohm/sq). The body effect (n about 1.2) multiplies RS:
* gain = RLB/(n RS + 2/gm) = 14 k/(3.15 k + 0.47 k) = 3.4 at signal frequencies (gainb step).
XRS sa sb AVSS rppd w=2u l=20.2u
* RLB: rppd 2u x 108u = 14 k, the same width as RS so that the gain is a ratio of squares;
* 110 uA puts gout at AVDD - 1.4 V (1.5 at slow_hot, 1.3 at fast_hot).
XRLB AVDD gout AVSS rppd w=2u l=108u
* RLA: RLB/4 = 3.5 k on the main side keeps the main drain 0.4 V below AVDD (PMOS headroom).
XRLA AVDD da AVSS rppd w=2u l=27u

* ---- tails: one long-L 200 uA NMOS under each source (no cascode: the headroom is one V_Dsat) ----
* MTA/MTB: 150u/4u, ng=20, ratio 20 to MND; about 0.3 V saturation voltage (gm/I_D about 5.5 /V)
* keeps the tail's gm, and so its noise and its gate line's noise at gout, low; sources sit at
* 0.72 V at slow_cold (gainb), leaving about 0.4 V over V_Dsat.
XMTA sa ngta AVSS AVSS sg13_hv_nmos w=150u l=4u ng=20
XMTB sb ngtb AVSS AVSS sg13_hv_nmos w=150u l=4u ng=20
* MND: the tails' diode, 7.5u/4u (one finger of a tail), fed 10 uA by ip_gain.
XMND ip_gain ip_gain AVSS AVSS sg13_hv_nmos w=7.5u l=4u ng=1
* RNA/RNB: one gate-line filter per tail, rhigh 1u x 100u (about 150 k) with the tail's gate
* capacitance (about 2.5 pF): corner near 400 kHz, so the mirror noise (x20) stays out of the
* signal band. Not longer: after fast_a falls the switch's charge decays with this RC, and with
* 400 k gout took 3 us to come within 1 mV after wake-up (150 k: 2.2 us, gain noise +0.05 mV). Separate lines: the main source sa follows tia_out and couples into its tail's
* gate through C_gd; on a shared line that would move MTB and so gout.
XRNA ip_gain ngta AVSS rhigh w=1u l=100u
XRNB ip_gain ngtb AVSS rhigh w=1u l=100u
* MSNA/MSNB: gear-shift switches across RNA/RNB while fast_a = 1. 0.5u/0.45u: about 5 k on
* (8 k at slow_hot), so the line follows the diode within ns, with half the channel charge of 1u.
* MSNAd/MSNBd: charge dummies (drain = source = the line, gate fast_ab) that take back the channel
* charge the switch leaves on the line when fast_a falls. Without them each tail line fell 1.7 mV
* (tt) and gout rose 23 mV, decaying with the filter's RC (the wake-up note, gain). Most of the
* charge lands on the line (the diode side is a small node that hands it on through the closing
* switch), so the dummy is 0.36u, not half: set by the wake bench (line jump under 0.07 mV).
XMSNA ip_gain fast_a ngta AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMSNB ip_gain fast_a ngtb AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMSNAd ngta fast_ab ngta AVSS sg13_hv_nmos w=0.36u l=0.45u ng=1
XMSNBd ngtb fast_ab ngtb AVSS sg13_hv_nmos w=0.36u l=0.45u ng=1
* MKN1..3: asleep (pwr_ab = AVDD) the diode and both gate lines go to AVSS.
XMKN1 ip_gain pwr_ab AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1
XMKN2 ngta pwr_ab AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1
XMKN3 ngtb pwr_ab AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1

* ---- drain sources: 90 uA hv PMOS into each drain ----
* MPA/MPB: 180u/2u, ng=18, ratio 9 to MPD: 90 uA, so each load resistor carries 110 uA and gout
* sits about 1.4 V below AVDD (with 100 uA it sat 1.18 V below at fast_hot, leaving MPB too
* little V_DS at 50 PE). About 0.2 V saturation voltage (gm/I_D about 7 /V); L = 2u for output
* resistance (it shunts RLB) and a low gm (its noise and its gate line's reach gout x RLB).
XMPA da  pgt AVDD AVDD sg13_hv_pmos w=180u l=2u ng=18
XMPB gout pgt AVDD AVDD sg13_hv_pmos w=180u l=2u ng=18
* MPD: the sources' diode, 20u/2u (two fingers), drawn 10 uA by in_gain.
XMPD in_gain in_gain AVDD AVDD sg13_hv_pmos w=20u l=2u ng=2
* RPF: gate-line filter as RNA/RNB (150 k with the sources' gate capacitance).
XRPF in_gain pgt AVSS rhigh w=1u l=100u
* MSP: gear-shift switch across RPF while fast_ab = 0. 2u/0.45u: its source sits about 1 V below
* its n-well (AVDD), and at 1u or less (34 k on at 0.5u, slow_hot) the line lagged the diode by
* 0.7 mV when the fast phase ended. MSPd: its charge dummy on fast_a, 1.0u (half: the PMOS charge
* splits about evenly here; 1.45u over-corrected by 0.3 mV at slow_hot, wake bench).
XMSP in_gain fast_ab pgt AVDD sg13_hv_pmos w=2u l=0.45u ng=1
XMSPd pgt fast_a pgt AVDD sg13_hv_pmos w=1u l=0.45u ng=1
* MKP1/MKP2: asleep (pwr_a = 0) both ends of the PMOS gate line go to AVDD.
XMKP1 in_gain pwr_a AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1
XMKP2 pgt pwr_a AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1

* CN: neutralisation, MIM 12.1u x 12.1u = 220 fF from the main drain to the PMOS gate line.
* gout couples into pgt through C_gd of MPB (negative feedback: -9% gain at signal frequencies,
* none at DC); the main drain swings the other way at 1/4 of gout's swing, so CN plus C_gd of MPA
* (about 4 x C_gd of MPB in all) cancels it and the gain is flat from DC to the gout pole.
XCN da pgt cap_cmim w=12.1u l=12.1u
* ---- tia_ref filter: about 50 k rhigh and 4 pF MIM (corner 0.8 MHz), shorted while fast ----
* RREF: rhigh 1u x 33u (1480 ohm/sq with heads) = 50 k.
XRREF tia_ref tref AVSS rhigh w=1u l=33u
* CREF: MIM 51.6u x 51.6u = 4.0 pF (1.5 fF/um2).
XCREF tref AVSS cap_cmim w=51.6u l=51.6u
* MSRN/MSRP: transmission gate across RREF while fast_a = 1; minimum size to keep the charge it
* leaves on CREF when it opens small (and partly cancelled between the two devices).
XMSRN tia_ref fast_a  tref AVSS sg13_hv_nmos w=1u l=0.45u ng=1
XMSRP tia_ref fast_ab tref AVDD sg13_hv_pmos w=1u l=0.45u ng=1
* MSRNd/MSRPd: half-size charge dummies on CREF, each on the complementary phase of its switch.
XMSRNd tref fast_ab tref AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMSRPd tref fast_a  tref AVDD sg13_hv_pmos w=0.5u l=0.45u ng=1
.ends gain
