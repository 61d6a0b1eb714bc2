# seq: design settings for the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2), read by
# flow/seq_flow.sh. Paths are absolute (the flow runs in its own folder); SEQ_ROOT is the project's.
export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/rtl/seq.sv
export SDC_FILE      = $(SEQ_ROOT)/flow/seq.sdc
# the SDC again after the clock tree (SDC_FILE is unset by then)
export SEQ_SDC       = $(SEQ_ROOT)/flow/seq.sdc

# about 60 cells (1200 um2): the platform's power grid needs a core wider than 54 um (two
# TopMetal straps of each net, PDN-0185 at 53 um), so 25 %, a core of about 69 um
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# repair at both timing corners, with a margin on hold
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.10

# the tree is built with the SDC's clock, then timing is repaired against the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQ_ROOT)/flow/seq_post_cts.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the cells' grid: 0.48 in x, 0.42 in y on Metal1 to Metal5; a 0.3 layer adjustment
export MAKE_TRACKS   = $(SEQ_ROOT)/flow/seq_tracks.tcl
export FASTROUTE_TCL = $(SEQ_ROOT)/flow/seq_fastroute.tcl

# fillers only: no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
