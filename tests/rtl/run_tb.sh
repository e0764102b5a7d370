#!/usr/bin/env bash
# Run the logic testbenches
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
build=${1:-build/rtl}
mkdir -p "$build"

# Take the readout line for errors in C and the code's reference
slope=$(sed -n 's/^slope *= *//p' "$root/benches/readout.txt")
intercept=$(sed -n 's/^intercept *= *//p' "$root/benches/readout.txt")
if [[ -z $slope || -z $intercept ]]; then
    echo "no slope or intercept in benches/readout.txt" >&2
    exit 1
fi

# Compile and run one testbench
# Accept only a clean exit that ends on a summary with no failures.
run_bench() {
    local name=$1
    shift
    local sources=()
    local arguments=()
    for item in "$@"; do
        if [[ $item == +* ]]; then
            arguments+=("$item")
        else
            sources+=("$root/$item")
        fi
    done

    echo "compiling $name into $build"
    if ! iverilog -g2012 -Wall -Wno-timescale -s "$name" -o "$build/$name.vvp" "${sources[@]}"; then
        echo "$name failed to compile" >&2
        return 1
    fi

    echo "running $name"
    local status=0
    vvp -N "$build/$name.vvp" "${arguments[@]}" | tee "$build/$name.log" || status=$?
    local summary
    summary=$(tail -n 1 "$build/$name.log")
    if [[ $status -ne 0 || ! $summary =~ ^[0-9]+\ passed,\ 0\ failed$ ]]; then
        echo "$name failed (status $status)" >&2
        return 1
    fi
}

# Run both at once, each line tagged with its testbench
run_bench wt_convert_tb tests/rtl/wt_convert_tb.sv rtl/wt_convert.sv rtl/wt_ratio.sv "+readout_slope=$slope" \
    > >(sed -u 's/^/wt_convert_tb: /') 2>&1 &
convert=$!
run_bench wt_thermal_tb rtl/wt_readout_pkg.sv tests/rtl/wt_thermal_tb.sv rtl/wt_thermal.sv rtl/wt_ratio.sv rtl/wt_convert.sv rtl/wt_digital.sv \
    "+readout_slope=$slope" "+readout_intercept=$intercept" > >(sed -u 's/^/wt_thermal_tb: /') 2>&1 &
thermal=$!

failures=0
wait "$convert" || failures=$((failures + 1))
wait "$thermal" || failures=$((failures + 1))
if [[ $failures -ne 0 ]]; then
    echo "$failures of 2 testbenches failed" >&2
    exit 1
fi
echo "both testbenches passed"
