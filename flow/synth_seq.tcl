# Synthesis of the sequencer (rtl/seq.sv) to the kit's sg13g2 standard cells, for the benches
# that count supply current (seq as kit cells in SPICE: d_cosim draws none).
# Run from the project's root:  yosys -c flow/synth_seq.tcl   (writes build/seq/seq_syn.v)
# Liberty: the kit's typical corner, 1.20 V, 25 C. The netlist is the same cells at every
# corner; the SPICE benches supply the corner.
yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/seq
file mkdir $out

# read_verilog -sv, not read_slang: from the slang front end the reset of the clock-gate latch
# comes out as logic on its enable and data (a race at the release of rst_n); read_verilog infers
# a latch with an asynchronous reset, which maps onto sg13g2_dlhrq_1.
read_verilog -sv rtl/seq.sv
# the kit's cells as black boxes, so that check knows their pin directions
read_liberty -lib $lib
hierarchy -check -top seq
synth -top seq -flatten
# flops and the clock-gate latch onto the kit's cells (sg13g2_dfrbpq_1, sg13g2_dlhrq_1)
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge
# constants to tie cells, so that the netlist has no literal left
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge
# the map must be complete: only kit cells remain
select -assert-none t:* t:sg13g2_* %d
stat -liberty $lib
check -assert
write_verilog -noattr -noexpr -nohex -nodec $out/seq_syn.v
