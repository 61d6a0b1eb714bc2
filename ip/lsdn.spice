* lsdn: Clupix down level shifter, AVDD-level logic (0 to AVDD, referred to DVSS = AVSS) to
* DVDD logic.
*
* The plan, section 3 (lsdn). The input sees only thick-oxide (hv) gates: an hv inverter
* MHP/MHN supplied from DVDD gives x = NOT(in) at DVDD level (with in = AVDD the hv PMOS has
* its gate above its source and is off; with in = 0 it has V_SG = DVDD). A thin-oxide inverter
* gives out = in; no thin-oxide gate sees more than DVDD. No static current in either state.
* The leading edge (in rising) is pulled by the hv NMOS with up to AVDD on its gate: fast.
*
* Junction areas: as/ad/ps/pd are left at 0 so that the kit's model computes them from w and ng.
*
.subckt lsdn in out DVDD DVSS
* MHN: hv NMOS 2u/0.45u, gate up to AVDD.
XMHN x in DVSS DVSS sg13_hv_nmos w=2u l=0.45u ng=1
* MHP: hv PMOS 8u/0.45u, ng=2: only DVDD (1.08 V at slow_cold, 0.25 V over V_th) drives it, so
* it is wide to keep the trailing edge within a few ns.
XMHP x in DVDD DVDD sg13_hv_pmos w=8u l=0.45u ng=2
* MLP/MLN: thin-oxide output inverter, drives a kit buffer input or the sequencer.
XMLP out x DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=1
XMLN out x DVSS DVSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends lsdn
