#!/bin/sh
# Bench seq_rtl (signoff/yantor.toml): the sequencer's self-checking bench
# around the real-number model (tb/seq/seq_tb.sv, row seq_bench) and its reset
# test (tb/seq/seq_reset_tb.sv, row seq_reset), in Icarus.  From the
# project's root; works in $SIGNOFF_DIR (build/tb_seq by hand).  Prints both
# benches' logs, whose last lines are the figures failures and
# unknown_outputs; exits non-zero when a bench does not build or finish.
#   tb/seq/run.sh       on rtl/seq.sv (the bench seq_rtl)
#   tb/seq/run.sh gl    on the flow's routed netlist with the kit's cell
#                       models, 0.1 ns a cell (make seq-gl; by hand, outside
#                       sign-off), in build/tb_seq_gl
set -eu
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
IVERILOG=${IVERILOG:-iverilog}
cd "$ROOT"
if [ "${1:-}" = gl ]; then
    OUT=$ROOT/build/tb_seq_gl
    NET=build/flow/seq/results/sky130hd/yantor_seq/base/6_final.v
    CELLS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    [ -f "$NET" ] || { echo "seq_rtl: ERROR, no routed netlist $NET (make seq-flow)"; exit 1; }
    DUT="$NET $CELLS/primitives.v $CELLS/sky130_fd_sc_hd.v"
    GLFLAGS="-DFUNCTIONAL -DUNIT_DELAY=#0.1"
else
    OUT=${SIGNOFF_DIR:-$ROOT/build/tb_seq}
    DUT=rtl/seq.sv
    GLFLAGS=
fi
mkdir -p "$OUT"

MODEL=model/yantor_model.sv
if [ ! -f "$MODEL" ]; then
    echo "seq_rtl: ERROR, no real-number model ($MODEL)"
    exit 1
fi

# the bench comes first: its timescale then covers rtl/seq.sv
$IVERILOG -g2012 -Wall -Wno-timescale $GLFLAGS -s seq_tb -o "$OUT/seq_tb.vvp" \
    tb/seq/seq_tb.sv $DUT "$MODEL"
$IVERILOG -g2012 -Wall -Wno-timescale $GLFLAGS -s seq_reset_tb -o "$OUT/seq_reset_tb.vvp" \
    tb/seq/seq_reset_tb.sv $DUT

status=0
for b in seq_tb seq_reset_tb; do
    vvp -n "$OUT/$b.vvp" > "$OUT/$b.log" 2>&1 || status=1
    cat "$OUT/$b.log"
    grep -q "^$b: done" "$OUT/$b.log" || { echo "seq_rtl: ERROR, $b did not finish"; status=1; }
done
exit $status
