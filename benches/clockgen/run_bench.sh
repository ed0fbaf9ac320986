#!/bin/sh
set -u
out=build/clockgen
log=$out/clockgen_tb.log
mkdir -p "$out"

# BUILD
if ! iverilog -g2012 -Wall -o "$out/clockgen_tb.vvp" benches/clockgen/clockgen_tb.sv rtl/clockgen.sv; then
    echo "clockgen_tb: compilation failed" >&2
    exit 1
fi

# RUN
vvp -n "$out/clockgen_tb.vvp" > "$log" 2>&1
status=$?
cat "$log"

# The figure counts only if the bench reached its closing line.
if [ "$status" -ne 0 ] || ! grep -Eq '^failures = [0-9]+$' "$log"; then
    echo "clockgen_tb: simulation failed or ended early (status $status)" >&2
    exit 1
fi
