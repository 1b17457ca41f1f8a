#!/bin/sh
# ============================================================================
# run.sh
# Sequencer testbench in Icarus, from the project root
# ============================================================================
set -eu

out="${SIGNOFF_DIR:-build/seq}"
mkdir -p "$out"

# ---------------------------------------------------------------- compile
# Warnings fail the run too, so that a bench that Icarus has compiled other
# than as written is never counted as a pass.
iverilog -g2012 -Wall -s rx_sequencer_tb -o "$out/rx_sequencer_tb.vvp" \
    rtl/rx_sequencer.sv \
    benches/seq/rx_sequencer_model.sv \
    benches/seq/rx_sequencer_tb.sv >"$out/compile.log" 2>&1 || {
    cat "$out/compile.log"
    echo "run.sh: compile failed" >&2
    exit 1
}
if [ -s "$out/compile.log" ]; then
    cat "$out/compile.log"
    echo "run.sh: the compiler printed messages" >&2
    exit 1
fi

# ---------------------------------------------------------------- simulate
status=0
vvp -n "$out/rx_sequencer_tb.vvp" >"$out/seq.log" 2>&1 || status=$?
cat "$out/seq.log"
if [ "$status" -ne 0 ]; then
    echo "run.sh: simulation exited with status $status" >&2
    exit 1
fi

# ---------------------------------------------------------------- figures
# The two figures must be the last lines, in this order
tail -n 2 "$out/seq.log" >"$out/figures.txt"
if ! sed -n 1p "$out/figures.txt" | grep -Eq '^failures = [0-9]+$' ||
   ! sed -n 2p "$out/figures.txt" | grep -Eq '^unknown_outputs = [0-9]+$'; then
    echo "run.sh: the bench did not finish with its two figures" >&2
    exit 1
fi
