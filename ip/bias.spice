* bias: Clupix cascode mirror bank (AVDD domain, sg13_hv devices).
*
* The reference current iref (10 uA from the bench, 10 Meg in parallel) flows through a stacked
* NMOS diode pair (MNR below, wide cascode diode MNC above). Every output is a 10 uA current,
* copied by a cascoded NMOS (sinking) or PMOS (sourcing) mirror and delivered to the diode of
* the block that uses it: the blocks own their mirror gates, filters and power-down pulls, so the
* bias block distributes currents, not gate voltages, across the floorplan.
*
*   in_rgcb  10 uA sunk    from rgc's PMOS diode   (booster loads)
*   in_gain  10 uA sunk    through gain's baseline reference resistor
*   in_disc  10 uA sunk    from disc's PMOS diode  (tail and second stage)
*   ip_rgcs  10 uA sourced into rgc's NMOS diode   (input and replica sinks)
*   ip_gain  10 uA sourced into gain's NMOS diode  (tails)
*   ikeep    about 20 nA sourced into the sleep keeper, always on (1/500 of iref)
*
* Power-down: asleep (pwr_a = 0, pwr_ab = AVDD) a series switch opens every 10 uA output and
* the PMOS flip branch, so no output conducts; iref still flows to AVSS through MNR/MNC (it
* comes from the reference, not from AVDD), and only the keeper's 1/500 mirror draws on AVDD.
*
* Junction areas: as/ad/ps/pd are left at 0, so the kit's model computes them from w and ng
* (the kit's own expressions, sg13g2_moshv_mod.lib).
*
.subckt bias iref ip_rgcs in_rgcb ikeep ip_gain in_gain in_disc pwr_a pwr_ab AVDD AVSS

* ---- NMOS reference: iref -> MNC (cascode diode) -> nr -> MNR (diode) -> AVSS ----
* MNR: 24u/12u (288 um2): against each output copy 0.58 mV sigma of V_th, 0.3% of current at
* about 0.28 V overdrive. The in_gain copy sets the gout baseline through the gain stage's 140 k
* reference resistor (1.4 V), so each 0.1% is 1.4 mV there.
XMNR nr nr AVSS AVSS sg13_hv_nmos w=24u l=12u ng=1
* MNC: 4x wider than MNR, so its V_GS is small and each output mirror keeps about 0.15 V
* across its bottom device above V_Dsat (a low-voltage cascode from one stacked diode).
XMNC iref iref nr AVSS sg13_hv_nmos w=32u l=1u ng=1

* ---- NMOS outputs (sinking): bottom device as MNR, cascode as MNC, series power switch ----
* Switch: 2u/0.45u, 10 uA drops under 20 mV across it when on; gate at AVDD when awake.
XMO1 no1 nr AVSS AVSS sg13_hv_nmos w=24u l=12u ng=1
XMC1 nc1 iref no1 AVSS sg13_hv_nmos w=32u l=1u ng=1
XMS1 in_rgcb pwr_a nc1 AVSS sg13_hv_nmos w=2u l=0.45u ng=1

XMO2 no2 nr AVSS AVSS sg13_hv_nmos w=24u l=12u ng=1
XMC2 nc2 iref no2 AVSS sg13_hv_nmos w=32u l=1u ng=1
XMS2 in_gain pwr_a nc2 AVSS sg13_hv_nmos w=2u l=0.45u ng=1

XMO3 no3 nr AVSS AVSS sg13_hv_nmos w=24u l=12u ng=1
XMC3 nc3 iref no3 AVSS sg13_hv_nmos w=32u l=1u ng=1
XMS3 in_disc pwr_a nc3 AVSS sg13_hv_nmos w=2u l=0.45u ng=1

* flip branch: 10 uA from the PMOS reference diodes below
XMO4 no4 nr AVSS AVSS sg13_hv_nmos w=24u l=12u ng=1
XMC4 nc4 iref no4 AVSS sg13_hv_nmos w=32u l=1u ng=1
XMS4 pc pwr_a nc4 AVSS sg13_hv_nmos w=2u l=0.45u ng=1

* ---- PMOS reference: AVDD -> MPR (diode) -> pr -> MPC (wide cascode diode) -> pc ----
* MPR: hv PMOS has about half the NMOS mobility, so twice the width (16u/2u) for a like overdrive.
XMPR pr pr AVDD AVDD sg13_hv_pmos w=16u l=2u ng=1
* MPC: 4x wider than MPR, the same low-voltage-cascode trick as MNC.
XMPC pc pc pr AVDD sg13_hv_pmos w=64u l=1u ng=1

* ---- PMOS outputs (sourcing), series switch gated by pwr_ab (low when awake) ----
* Switch: 4u/0.4u, under 30 mV at 10 uA.
XMPO1 po1 pr AVDD AVDD sg13_hv_pmos w=16u l=2u ng=1
XMPC1 pq1 pc po1 AVDD sg13_hv_pmos w=64u l=1u ng=1
XMPS1 ip_rgcs pwr_ab pq1 AVDD sg13_hv_pmos w=4u l=0.4u ng=1

XMPO2 po2 pr AVDD AVDD sg13_hv_pmos w=16u l=2u ng=1
XMPC2 pq2 pc po2 AVDD sg13_hv_pmos w=64u l=1u ng=1
XMPS2 ip_gain pwr_ab pq2 AVDD sg13_hv_pmos w=4u l=0.4u ng=1

* ---- Keeper feed, about 20 nA, always on ----
* MNK: W/L = 0.4u/100u is 1/500 of MNR's 24u/12u; a long channel, not a narrow one, so that the
* ratio holds in weak inversion. It sinks from the PMOS diode MPK, which MPKO copies 1:1.
XMNK nk nr AVSS AVSS sg13_hv_nmos w=0.4u l=100u ng=1
* MPK/MPKO: 1u/10u, long so that 20 nA sits near moderate inversion and leaks little.
XMPK nk nk AVDD AVDD sg13_hv_pmos w=1u l=10u ng=1
XMPKO ikeep nk AVDD AVDD sg13_hv_pmos w=1u l=10u ng=1
.ends bias
