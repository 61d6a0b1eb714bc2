#!/usr/bin/env bash
# seq_flow.sh: the sequencer (rtl/seq.sv) through the kit's stock OpenROAD flow (ORFS, platform
# ihp-sg13g2, design settings in flow/seq_config.mk), then its slack at the slow and the fast
# corner, one corner a session (flow/seq_sta.tcl). Prints, for the flow bench (flow.NAME):
#   violations            detailed-routing violations plus the markers of the platform's
#                         KLayout deck on the GDS (its global density rules off: a block)
#   setup_slack_slow_ns   hold_slack_slow_ns   (slow Liberty, 1.08 V 125 C; RC +11 %)
#   setup_slack_fast_ns   hold_slack_fast_ns   (fast Liberty, 1.32 V -40 C; RC -11 %)
# and exits non-zero when a step fails or a report is missing, or when the routed netlist fails
# the RTL's Icarus bench or the reset test. The flow's `make lvs` fails as installed on this kit
# (the platform names no LVS deck, so it writes "LVS not supported"), so the routed block has no
# LVS here.
# Usage, from anywhere:  flow/seq_flow.sh [WORK]
# WORK defaults to $SIGNOFF_DIR (a signoff run's folder), else build/flow.
# Environment: FLOW_HOME (default /opt/orfs/flow), NUM_CORES (default 2).
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
NUM_CORES=${NUM_CORES:-2}
W=${1:-${SIGNOFF_DIR:-$ROOT/build/flow}}
WORK=$(mkdir -p "$W" && cd "$W" && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

test -f "$FLOW_HOME/Makefile" || { echo "seq_flow: no ORFS flow at $FLOW_HOME"; exit 1; }
for t in openroad yosys klayout iverilog vvp; do
  command -v $t >/dev/null || { echo "seq_flow: missing tool: $t"; exit 1; }
done

# a fresh run each time
rm -rf "$WORK/orfs"
mkdir -p "$WORK/orfs"
ORFS=(make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/seq_config.mk" SEQ_ROOT="$ROOT"
      WORK_HOME="$WORK/orfs" NUM_CORES="$NUM_CORES")

t0=$(date +%s)
"${ORFS[@]}" finish > "$WORK/flow.log" 2>&1 || { tail -40 "$WORK/flow.log"; echo "seq_flow: ORFS finish failed"; exit 1; }
t1=$(date +%s)
echo "seq_flow: ORFS finish in $((t1 - t0)) s"

REP=$WORK/orfs/reports/ihp-sg13g2/seq/base
RES=$WORK/orfs/results/ihp-sg13g2/seq/base
for f in "$RES/6_final.odb" "$RES/6_final.gds" "$REP/5_route_drc.rpt"; do
  test -f "$f" || { echo "seq_flow: missing $f"; exit 1; }
done

# The platform's KLayout deck (ORFS `make drc` runs it with its defaults). Its global density
# rules (Activ, GatPoly, Metal1 to TopMetal2 over the whole chip, or 800 um windows) are the
# chip's, met by the chip's fill: on this 104 um block they mark the die as a whole, so they are
# switched off here, by the deck's own densityRules switch, as signoff's DRC of a block does.
klayout -zz -rd in_gds="$RES/6_final.gds" -rd report_file="$WORK/drc.lyrdb" -rd densityRules=false \
  -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" > "$WORK/drc.log" 2>&1 \
  || { tail -40 "$WORK/drc.log"; echo "seq_flow: KLayout DRC failed"; exit 1; }
test -f "$WORK/drc.lyrdb" || { echo "seq_flow: no KLayout DRC report"; exit 1; }
t2=$(date +%s)
echo "seq_flow: KLayout DRC in $((t2 - t1)) s"

# detailed routing writes one "violation type" line for each marker left after its last pass;
# the KLayout report one <item> for each marker
route_v=$(grep -c -i "violation type" "$REP/5_route_drc.rpt" || true)
drc_v=$(grep -c "<item>" "$WORK/drc.lyrdb" || true)
echo "seq_flow: detailed-routing violations $route_v, KLayout DRC markers $drc_v"
grep -E "^[A-Za-z0-9_.]+(/[A-Za-z0-9_.]+)*: [1-9]" "$WORK/drc.log" || true
echo "violations = $((route_v + drc_v))"

for corner in slow fast; do
  SEQ_CORNER=$corner SEQ_ODB="$RES/6_final.odb" SEQ_ROOT="$ROOT" \
    FLOW_HOME="$FLOW_HOME" openroad -no_init -no_splash -exit "$ROOT/flow/seq_sta.tcl" \
    > "$WORK/sta_$corner.log" 2>&1 || { tail -40 "$WORK/sta_$corner.log"; echo "seq_flow: STA at $corner failed"; exit 1; }
  grep -E "^(setup|hold)_slack_|^seq_sta:" "$WORK/sta_$corner.log"
done
# the routed netlist (sizing, buffers and hold repair since synthesis) in Icarus with the kit's
# cell models: the RTL's bench and the reset test, each must pass
KV=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
for tb in seq_tb seq_reset_tb; do
  iverilog -g2012 -DGATES -o "$WORK/gl_$tb.vvp" "$KV/sg13g2_udp.v" "$KV/sg13g2_stdcell.v" \
    "$RES/6_final.v" "$ROOT/tb/$tb.sv" > "$WORK/gl_$tb.log" 2>&1 \
    || { grep -v "sorry: ifnone" "$WORK/gl_$tb.log" | tail -20; echo "seq_flow: $tb does not build on the routed netlist"; exit 1; }
  vvp -n "$WORK/gl_$tb.vvp" > "$WORK/gl_$tb.out" 2>&1 \
    || { tail -20 "$WORK/gl_$tb.out"; echo "seq_flow: $tb fails on the routed netlist"; exit 1; }
  echo "seq_flow: routed netlist, $tb: $(grep -E "passed|^unknowns" "$WORK/gl_$tb.out" | tail -1 | sed "s/ = / /; s/^seq_tb: //")"
done

t3=$(date +%s)
echo "seq_flow: total $((t3 - t0)) s"
