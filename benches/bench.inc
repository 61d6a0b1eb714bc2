* bench.inc: the Clupix bench fixture (the plan, section 5, bench conventions).
* Included by the benches; nothing here is part of the IP.
*
* SiPM bias: 30 V bench source through 10 k, 100 nF to ground at the cathode.
.subckt sipm_hv cath
Vhv hv 0 30
Rhv hv cath 10k
Chv cath 0 100n
.ends sipm_hv
*
* A pin that leaves the chip: 1 nH of bond wire from the board, 1 pF of pad on the chip side.
.subckt pinbw board chip
Lbw board chip 1n
Cpad chip 0 1p
.ends pinbw
*
