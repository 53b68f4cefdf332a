#!/usr/bin/env bash
# Sequencer reset test in Icarus

set -euo pipefail

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"
log=$work/reset.log

# Compile
echo "reset: compiling tb/seq_reset_tb.sv with rtl/seq.sv into $work"
iverilog -g2012 -Wall -Wno-timescale -o "$work/seq_reset_tb.vvp" -s seq_reset_tb tb/seq_reset_tb.sv rtl/seq.sv

# Run
# The figure line is held back and printed once, after the log has been checked.
echo "reset: running"
vvp -n "$work/seq_reset_tb.vvp" 2>&1 | tee "$log" | sed '/^unknown_outputs = /d'

figure=$(tail -n 1 "$log")
if ! [[ $figure =~ ^unknown_outputs\ =\ [0-9]+$ ]]; then
    echo "reset: the test did not end with its figure line, see $log" >&2
    exit 1
fi
echo "$figure"
