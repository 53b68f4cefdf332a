#!/usr/bin/env bash
# Sequencer bench in Icarus

set -euo pipefail

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"
log=$work/logic.log

# Compile
echo "logic: compiling tb/seq_tb.sv with rtl/seq.sv into $work"
iverilog -g2012 -Wall -Wno-timescale -o "$work/seq_tb.vvp" -s seq_tb tb/seq_tb.sv rtl/seq.sv

# Run
# The figure line is held back and printed once, after the log has been checked.
echo "logic: running"
vvp -n "$work/seq_tb.vvp" 2>&1 | tee "$log" | sed '/^failures = /d'

figure=$(tail -n 1 "$log")
if ! [[ $figure =~ ^failures\ =\ [0-9]+$ ]]; then
    echo "logic: the bench did not end with its figure line, see $log" >&2
    exit 1
fi
echo "$figure"
