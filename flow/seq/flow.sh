#!/bin/sh
# YANTOR sequencer through the kit's stock OpenROAD flow ($FLOW_HOME,
# sky130hd), from the project's root:
#   flow/seq/flow.sh build   synthesis to routed layout into build/flow/seq/
#                            (make seq-flow), then the routed netlist as
#                            SPICE for the pd bench: build/flow/seq/yantor_seq.sp
#   flow/seq/flow.sh report  the seq_flow bench: times the routed layout at the
#                            slow and fast corners with the SDC's derate and
#                            prints violations, setup_slack_ns, hold_slack_ns
#                            and derate_pct (flow/seq/report.tcl)
# NUM_CORES (default 1) is passed to the flow.
set -eu
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
WORK=$ROOT/build/flow/seq
RES=$WORK/results/sky130hd/yantor_seq/base
CELLS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd

case "${1:-}" in
build)
    rm -rf "$WORK"
    mkdir -p "$WORK"
    make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/seq/config.mk" \
        YANTOR_ROOT="$ROOT" WORK_HOME="$WORK" NUM_CORES="${NUM_CORES:-1}" finish
    # the routed netlist with its supply pins, then the cells' transistors
    # from the kit's SPICE
    YANTOR_RES=$RES YANTOR_WORK=$WORK openroad -no_init -exit -no_splash "$ROOT/flow/seq/write_cdl.tcl" \
        > "$WORK/write_cdl.log" 2>&1 || { cat "$WORK/write_cdl.log"; exit 1; }
    python3 "$ROOT/flow/seq/cdl2spice.py" "$WORK/yantor_seq.cdl" \
        "$CELLS/spice/sky130_fd_sc_hd.spice" > "$WORK/yantor_seq.sp"
    ;;
report)
    test -f "$RES/6_final.odb" || { echo "seq_flow: no routed layout $RES/6_final.odb (make seq-flow)"; exit 1; }
    YANTOR_ROOT=$ROOT YANTOR_WORK=$WORK YANTOR_RES=$RES openroad -no_init -exit -no_splash "$ROOT/flow/seq/report.tcl"
    ;;
*)
    echo "usage: flow/seq/flow.sh build|report"; exit 2 ;;
esac
