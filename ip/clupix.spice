* clupix: the whole Clupix hard macro, analog top and sequencer.
*
* The sequencer subcircuit `seq` comes from the deck, which includes one of its two views
* first: ip/seq_cosim.spice (the RTL in Icarus through d_cosim, for function benches;
* it draws no supply current) or build/seq/seq_cells.spice (the RTL synthesised to the kit's
* standard cells, for the supply-current benches). Both are built by `make seq`.
*
.include clupix_afe.spice

.subckt clupix in vth iref clk rst_n en hit ready AVDD AVSS DVDD DVSS
Xafe in vth iref pwr fast hit_raw awake AVDD AVSS DVDD DVSS clupix_afe
Xseq clk rst_n en hit_raw awake pwr fast hit ready DVDD DVSS seq
.ends clupix
