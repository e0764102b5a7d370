#!/usr/bin/env bash
# Run the conversion counter testbench
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
build=${1:-build/rtl}
mkdir -p "$build"

echo "compiling wt_convert_tb into $build"
iverilog -g2012 -Wall -Wno-timescale -s wt_convert_tb -o "$build/wt_convert_tb.vvp" \
    "$root/tests/rtl/wt_convert_tb.sv" "$root/rtl/wt_convert.sv" "$root/rtl/wt_ratio.sv"

# Take the readout slope for errors in C
slope=$(sed -n 's/^slope *= *//p' "$root/benches/readout.txt")
if [[ -z $slope ]]; then
    echo "no slope in benches/readout.txt" >&2
    exit 1
fi

echo "running wt_convert_tb"
status=0
vvp -N "$build/wt_convert_tb.vvp" "+readout_slope=$slope" | tee "$build/wt_convert_tb.log" || status=$?

# Accept only a clean exit that ends on a summary with no failures
summary=$(tail -n 1 "$build/wt_convert_tb.log")
if [[ $status -ne 0 || ! $summary =~ ^[0-9]+\ passed,\ 0\ failed$ ]]; then
    echo "wt_convert_tb failed (status $status)" >&2
    exit 1
fi
