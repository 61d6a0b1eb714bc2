* lsup: Clupix up level shifter, DVDD logic (1.08 to 1.32 V) to AVDD (3.0 to 3.6 V). No static
* current: in either state one pull-down is on and the PMOS above it is off.
*
* Junction areas: as/ad/ps/pd are left at 0 so that the kit's model computes them from w and ng.
*
.subckt lsup in out outb DVDD DVSS AVDD AVSS

* ---- input keeper ----
* MKI: hv NMOS 0.5u/20u from in to DVSS, gate a: holds in low while the latch reads 0 (a high),
* with no current then. With DVDD missing, a follows the rising AVDD and its pull-down's gate-drain
* overlap lifted the floating in 0.43 V above the missing DVDD (startup, slow_cold, AVDD first);
* held, it stays at DVSS. About 2 uA at a = 3 V: the sequencer's buffer overrides it when pwr or
* fast rises, until a falls and turns it off.
XMKI in a DVSS DVSS sg13_hv_nmos w=0.5u l=20u ng=1

* ---- DVDD inverter (thin oxide; its gates see at most DVDD) ----
XMLP inb in DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=1
XMLN inb in DVSS DVSS sg13_lv_nmos w=1u l=0.13u ng=1

* ---- latch: node a pulled low when in = 1, node b when in = 0; out = NOT(a), outb = NOT(b) ----
* MN1/MN2: hv NMOS 10u/0.45u, ng=2. At slow_cold their gate sees 1.08 V, about 0.2 V over V_th:
* some 50 uA, five times what the weak PMOS give at V_SG = AVDD, so they win.
XMN1 a in  AVSS AVSS sg13_hv_nmos w=10u l=0.45u ng=2
XMN2 b inb AVSS AVSS sg13_hv_nmos w=10u l=0.45u ng=2
* MP1/MP2: weak hv PMOS (about 10 uA at V_SG = 3 V), MP1 0.5u/2u, MP2 0.35u/2.8u: MP1 twice MP2 so
* that, with DVDD missing (in = inb = 0, both pull-downs off), the latch powers up with a = AVDD,
* b = 0 (out = 0: asleep). Short for their strength: each one's gate is the other latch node, and
* at 1u/4u and 0.5u/4u the falling node's 3.6 V edge, through the gate capacitance, kicked the
* node held low 0.26 to 0.30 V below AVSS (fast_hot; ls bench 0.28 V); at these sizes 0.15 V.
XMP1 a b AVDD AVDD sg13_hv_pmos w=0.5u l=2u ng=1
XMP2 b a AVDD AVDD sg13_hv_pmos w=0.35u l=2.8u ng=1
* CA/CB: MIM 7u x 7u (74 fF) each, a to AVDD and b to AVSS: a follows a rising AVDD, b stays
* low. Not larger: 150 fF also cut the kick above, but doubled the PMOS side's edge (out falling,
* 10.5 to 19 ns at tt), which skews fast_a against fast_ab and spoils the switch-charge
* cancellation in the gear-shifted filters (startup settled 0.25 us later at slow_cold).
XCA AVDD a cap_cmim w=7u l=7u
XCB b AVSS cap_cmim w=7u l=7u

* ---- output buffers x1 / x4 / x16 for about 2 pF of switch gates (PMOS 2.5 x NMOS width) ----
XB1P a1 a AVDD AVDD sg13_hv_pmos w=1.25u l=0.45u ng=1
XB1N a1 a AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XB2P a2 a1 AVDD AVDD sg13_hv_pmos w=5u l=0.45u ng=1
XB2N a2 a1 AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1
* final stage: 8u NMOS / 20u PMOS drive 2 pF in about 1 ns
XB3P out a2 AVDD AVDD sg13_hv_pmos w=20u l=0.45u ng=4
XB3N out a2 AVSS AVSS sg13_hv_nmos w=8u l=0.45u ng=2
XC1P b1 b AVDD AVDD sg13_hv_pmos w=1.25u l=0.45u ng=1
XC1N b1 b AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XC2P b2 b1 AVDD AVDD sg13_hv_pmos w=5u l=0.45u ng=1
XC2N b2 b1 AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1
XC3P outb b2 AVDD AVDD sg13_hv_pmos w=20u l=0.45u ng=4
XC3N outb b2 AVSS AVSS sg13_hv_nmos w=8u l=0.45u ng=2
.ends lsup
