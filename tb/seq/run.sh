#!/bin/sh
# Bench seq_rtl (signoff/yantor.toml): the sequencer's self-checking bench
# around the real-number model (tb/seq/seq_tb.sv, row seq_bench) and its reset
# test (tb/seq/seq_reset_tb.sv, row seq_reset), in Icarus.  From the
# project's root; works in $SIGNOFF_DIR (build/tb_seq by hand).  Prints both
# benches' logs, whose last lines are the figures failures and
# unknown_outputs; exits non-zero when a bench does not build or finish.
set -eu
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
OUT=${SIGNOFF_DIR:-$ROOT/build/tb_seq}
IVERILOG=${IVERILOG:-iverilog}
mkdir -p "$OUT"
cd "$ROOT"

MODEL=model/yantor_model.sv
if [ ! -f "$MODEL" ]; then
    echo "seq_rtl: ERROR, no real-number model ($MODEL)"
    exit 1
fi

# the bench comes first: its timescale then covers rtl/seq.sv
$IVERILOG -g2012 -Wall -Wno-timescale -s seq_tb -o "$OUT/seq_tb.vvp" \
    tb/seq/seq_tb.sv rtl/seq.sv "$MODEL"
$IVERILOG -g2012 -Wall -Wno-timescale -s seq_reset_tb -o "$OUT/seq_reset_tb.vvp" \
    tb/seq/seq_reset_tb.sv rtl/seq.sv

status=0
for b in seq_tb seq_reset_tb; do
    vvp -n "$OUT/$b.vvp" > "$OUT/$b.log" 2>&1 || status=1
    cat "$OUT/$b.log"
    grep -q "^$b: done" "$OUT/$b.log" || { echo "seq_rtl: ERROR, $b did not finish"; status=1; }
done
exit $status
