* wires: estimated wire loads of the Clupix analog top (schematic only).
*
* Kept out of every block that LVS reads: the blocks' schematics hold devices only, and these
* capacitors stand for the routing between blocks until a drawn layout replaces them. Values
* are first estimates, about 0.1 fF/um of Metal2-Metal4 wire to substrate and neighbours over
* the lengths a compact 300 um x 250 um channel floorplan gives. Estimated here: gout,
* disc_out, ip_gain, in_gain, in_disc and the four control lines. The nets of the drawn rgc
* core (in, tia_out, tia_ref, ip_rgcs, in_rgcb, ikeep) carry their extracted capacitance
* instead, and their ports here connect to nothing.
*
.subckt wires in tia_out tia_ref gout disc_out ip_rgcs in_rgcb ikeep ip_gain in_gain in_disc
+ pwr_a pwr_ab fast_a fast_ab AVSS
* signal nets: gain -> disc about 100 um
Cgout gout AVSS 12f
Cdisc disc_out AVSS 10f
* bias current lines: bias block to each block, 150 to 250 um each
Cb4 ip_gain AVSS 15f
Cb5 in_gain AVSS 15f
Cb6 in_disc AVSS 15f
* control lines from the up shifters, across the whole channel, about 400 um each
Cc1 pwr_a AVSS 40f
Cc2 pwr_ab AVSS 40f
Cc3 fast_a AVSS 40f
Cc4 fast_ab AVSS 40f
.ends wires
