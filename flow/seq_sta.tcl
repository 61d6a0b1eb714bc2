# seq_sta.tcl: worst setup and hold slack of the routed sequencer at one timing corner, one
# corner a session (a clock through the gate latch would otherwise mix corners' latencies).
# Environment: SEQ_CORNER (slow or fast), SEQ_ODB (the flow's 6_final.odb), SEQ_ROOT, FLOW_HOME.
# Parasitics: OpenRCX with the platform's rules, scaled +11 % (slow) or -11 % (fast), the
# platform's spread from nominal. The SDC (flow/seq.sdc) carries the 5 % derates.
set corner $::env(SEQ_CORNER)
set plat $::env(FLOW_HOME)/platforms/ihp-sg13g2
switch $corner {
  slow { set lib $plat/lib/sg13g2_stdcell_slow_1p08V_125C.lib; set rc 1.11 }
  fast { set lib $plat/lib/sg13g2_stdcell_fast_1p32V_m40C.lib; set rc 0.89 }
  default { error "seq_sta: unknown corner $corner" }
}
read_liberty $lib
read_db $::env(SEQ_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $plat/rcx_patterns.rules
adjust_rc -res_factor $rc -cc_factor $rc -gndc_factor $rc
set spef [file dirname $::env(SEQ_ODB)]/seq_sta_$corner.spef
write_spef $spef
read_spef $spef

read_sdc $::env(SEQ_ROOT)/flow/seq.sdc
set_propagated_clock [all_clocks]

# every endpoint constrained, no loop cut that the design did not mean
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# worst slack in ns (setup with recovery and gating checks, hold with removal)
set ws [sta::worst_slack -max]
set wh [sta::worst_slack -min]
if { $ws > 1e20 || $wh > 1e20 } { error "seq_sta: no constrained path at $corner" }
puts [format "setup_slack_%s_ns = %.4f" $corner $ws]
puts [format "hold_slack_%s_ns = %.4f" $corner $wh]
