#!/bin/sh
# usage: sh benches/clockgen/run.sh TESTBENCH FIGURE, from the project root
set -u
bench=$1
figure=$2
out=build/clockgen
log=$out/$bench.log
mkdir -p "$out"

# BUILD
if ! iverilog -g2012 -Wall -o "$out/$bench.vvp" "benches/clockgen/$bench.sv" rtl/clockgen.sv; then
    echo "$bench: compilation failed" >&2
    exit 1
fi

# RUN
vvp -n "$out/$bench.vvp" > "$log" 2>&1
status=$?
cat "$log"

# The figure counts only if the bench reached its closing line.
if [ "$status" -ne 0 ] || ! grep -Eq "^$figure = [0-9]+\$" "$log"; then
    echo "$bench: simulation failed or ended early (status $status)" >&2
    exit 1
fi
