* lsdn: Clupix down level shifter, AVDD-level logic (0 to AVDD, referred to DVSS = AVSS) to
* DVDD logic. Only thick-oxide (hv) gates see the input; no thin-oxide gate sees more than DVDD,
* and no static current flows in either state.
*
* Junction areas: as/ad/ps/pd are left at 0 so that the kit's model computes them from w and ng.
*
.subckt lsdn in out DVDD DVSS
* MHN: hv NMOS 2u/0.45u, gate up to AVDD: pulls x down on the leading edge, fast.
XMHN x in DVSS DVSS sg13_hv_nmos w=2u l=0.45u ng=1
* MHP: hv PMOS 8u/0.45u, ng=2, source at DVDD: off with its gate at AVDD; only DVDD (1.08 V at
* slow_cold, 0.25 V over V_th) drives it on, so it is wide to keep the trailing edge within a few ns.
XMHP x in DVDD DVDD sg13_hv_pmos w=8u l=0.45u ng=2
* CX: MIM 4.5u x 4.5u (30 fF) on x. A 1 ns, 3.3 V edge at `in` couples through the gate-drain
* overlap of MHP and MHN and kicked x 0.43 V past DVDD (tt, wake-up) before MHN took it down; with
* CX 0.14 V at tt and 0.22 V at fast_hot, for about 0.3 ns more on the trailing edge.
XCX x DVSS cap_cmim w=4.5u l=4.5u
* MKD: hv NMOS 0.5u/20u from in to DVSS, gate DVDD: a bleed that holds in low while its AVDD-side
* driver is unpowered. With AVDD missing, a rising DVDD reaches the floating input through MHP's
* gate capacitance (28% of DVDD) and lifted it 0.31 V (tt) to 0.39 V (slow_cold) above the
* missing AVDD; a keeper gated by x did not help, since x stays low while MHP is held off.
* Under 1 uA, and only while in is high (a hit; awake on the acknowledge line): its driver carries it.
XMKD in DVDD DVSS DVSS sg13_hv_nmos w=0.5u l=20u ng=1
* MLP/MLN: thin-oxide output inverter, drives a kit buffer input or the sequencer.
XMLP out x DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=1
XMLN out x DVSS DVSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends lsdn
