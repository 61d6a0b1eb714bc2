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
* MN1/MN2: hv NMOS 20u/0.45u, ng=4. At slow_cold their gate sees 1.08 V, about 0.2 V over V_th:
* some 100 uA, several times what the long, narrow PMOS give at V_SG = AVDD, so they win.
XMN1 a in  AVSS AVSS sg13_hv_nmos w=20u l=0.45u ng=4
XMN2 b inb AVSS AVSS sg13_hv_nmos w=20u l=0.45u ng=4
* MP1/MP2: hv PMOS, L = 4u to keep them weak (about 10 uA at V_SG = 3 V); MP1 twice MP2 so that,
* with DVDD missing (in = inb = 0, both pull-downs off), the latch powers up with a = AVDD, b = 0
* (out = 0: asleep).
XMP1 a b AVDD AVDD sg13_hv_pmos w=1u l=4u ng=1
XMP2 b a AVDD AVDD sg13_hv_pmos w=0.5u l=4u ng=1
* CA/CB: MIM 10u x 10u (150 fF) each, a to AVDD and b to AVSS: a follows a rising AVDD, b stays
* low. They also hold the latch node that its pull-down leaves when the pull-down's gate falls:
* with 7u x 7u (74 fF) the channel charge of MN1 kicked a 0.34 V below AVSS at fast_hot (wake
* bench, fast falling), and b 0.28 V (pwr rising). The weak PMOS then takes about twice as long
* to raise the node (tens of ns, on pwr and fast only).
XCA AVDD a cap_cmim w=10u l=10u
XCB b AVSS cap_cmim w=10u l=10u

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
