* seq, co-simulated: rtl/seq.sv compiled by Icarus (build/seq/seq.vvp, make seq) and run inside
* ngspice by d_cosim (simulation="ivlng"), for the function benches. It draws no supply current:
* the supply-current benches use the kit-cell flavour (build/seq/seq_cells.spice).
*
* Inputs: adc_bridge, one threshold at DVDD/2 (the deck's .param dvdd), referred to ground: the
* deck's DVSS is its ground. Outputs: dac_bridge (0 to dvdd) into a kit sg13g2_buf_1 powered from
* DVDD/DVSS, so the analog blocks and the bench loads see a real CMOS driver with real edges.
* Bridge delays are set (XSPICE defaults to 1 ns): adc 10 ps, d_cosim 20 ps (at least the Verilog
* side's 10 ps tick, the timescale precision of rtl/seq.sv, so that an output is never due before
* ngspice's time), dac edges 100 ps. The hit path (hit = hit_raw & ready, combinational in the RTL)
* thus gains about 0.1 ns from the bridges, plus the buffer's own delay (tens of ps).
* d_cosim maps the module's inputs, in their order, onto its input vector and its outputs onto its
* output vector: [clk rst_n en hit_raw awake] -> [pwr fast hit ready].
* $ROOT: signoff writes the project's root in its place (in included files too) and links the
* .vvp into the run's folder; for a deck run directly, build/seq/seq_cosim_local.spice is this file
* with the root written in (make seq).
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.subckt seq clk rst_n en hit_raw awake pwr fast hit ready DVDD DVSS
Ain [clk rst_n en hit_raw awake] [d_clk d_rst_n d_en d_hit_raw d_awake] seq_adc
.model seq_adc adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p)
Artl [d_clk d_rst_n d_en d_hit_raw d_awake] [d_pwr d_fast d_hit d_ready] seq_rtl
.model seq_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/seq/seq.vvp"] delay=20p)
Aout [d_pwr d_fast d_hit d_ready] [a_pwr a_fast a_hit a_ready] seq_dac
.model seq_dac dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=100p t_fall=100p)
* output drivers: kit buffers on DVDD/DVSS
Xpwr pwr a_pwr DVDD DVSS sg13g2_buf_1
Xfast fast a_fast DVDD DVSS sg13g2_buf_1
Xhit hit a_hit DVDD DVSS sg13g2_buf_1
Xready ready a_ready DVDD DVSS sg13g2_buf_1
.ends seq
