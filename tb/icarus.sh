#!/usr/bin/env bash
# Sequencer tests in Icarus

set -euo pipefail

if [ $# -ne 2 ]; then
    echo "usage: tb/icarus.sh TOP FIGURE (for example seq_tb failures)" >&2
    exit 2
fi
top=$1
name=$2
if [ ! -f "tb/$top.sv" ]; then
    echo "$top: tb/$top.sv not found; run from the repository root" >&2
    exit 1
fi

work=${SIGNOFF_DIR:-build/$top}
mkdir -p "$work"
log=$work/$top.log

# Compile
echo "$top: compiling tb/$top.sv with rtl/seq.sv into $work"
iverilog -g2012 -Wall -Wno-timescale -o "$work/$top.vvp" -s "$top" "tb/$top.sv" rtl/seq.sv

# Run
# The figure line is held back and printed once, after the log has been checked.
echo "$top: running"
vvp -n "$work/$top.vvp" 2>&1 | tee "$log" | sed "/^$name = /d"

figure=$(tail -n 1 "$log")
if ! [[ $figure =~ ^$name\ =\ [0-9]+$ ]]; then
    echo "$top: the test did not end with its $name line, see $log" >&2
    exit 1
fi
echo "$figure"
