#!/usr/bin/env bash
# Sequencer logic checks
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT

seeds=(1 2 3 4 5 6 7 8)

# Build the Verilator bench
echo "run_logic: building tb_breve_seq with Verilator in $work"
verilator --binary --timing --x-initial unique --timescale 1ns/1ps -Wno-fatal -Wno-lint -Wno-style \
    --top-module tb_breve_seq -Mdir "$work/verilator" -o tb_breve_seq \
    "$root/rtl/breve_seq.sv" "$root/tests/logic/tb_breve_seq.sv" > "$work/verilator.log" 2>&1 || {
    cat "$work/verilator.log"
    echo "run_logic: Verilator build failed" >&2
    exit 1
}

# Run every seed from both power-up conditions
failures=0
for seed in "${seeds[@]}"; do
    for start in low high; do
        options=(+verilator+rand+reset+2 "+verilator+seed+$seed" "+seed=$seed")
        if [[ "$start" == high ]]; then
            options+=(+start_high)
        fi
        echo "run_logic: seed $seed, EN $start at t = 0"
        log="$work/tb_${seed}_${start}.log"
        "$work/verilator/tb_breve_seq" "${options[@]}" > "$log" 2>&1 || {
            cat "$log"
            echo "run_logic: bench run failed" >&2
            exit 1
        }
        grep -E '^(tb_breve_seq|  )' "$log" || true
        count="$(sed -n 's/^RESULT failures \([0-9][0-9]*\)$/\1/p' "$log")"
        if [[ -z "$count" ]]; then
            echo "run_logic: no result from the bench" >&2
            exit 1
        fi
        failures=$((failures + count))
    done
done

# Build and run the Icarus reset test
echo "run_logic: building reset_test with Icarus"
iverilog -g2012 -o "$work/reset_test.vvp" "$root/rtl/breve_seq.sv" "$root/tests/logic/reset_test.sv"
echo "run_logic: running reset_test"
vvp -n "$work/reset_test.vvp" > "$work/reset_test.log" 2>&1 || {
    cat "$work/reset_test.log"
    echo "run_logic: reset test run failed" >&2
    exit 1
}
grep -E '^(reset_test|  )' "$work/reset_test.log" || true
x_outputs="$(sed -n 's/^RESULT x_outputs \([0-9][0-9]*\)$/\1/p' "$work/reset_test.log")"
if [[ -z "$x_outputs" ]]; then
    echo "run_logic: no result from the reset test" >&2
    exit 1
fi

echo "failures = $failures"
echo "x_outputs = $x_outputs"
