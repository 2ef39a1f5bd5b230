#!/usr/bin/env bash
# Decimator checks
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
usage="usage: run_decimator.sh [--response FILE]"
response=""
while [[ $# -gt 0 ]]; do
    case "$1" in
        --response) response="${2:?$usage}"; shift 2 ;;
        -h|--help) echo "$usage"; exit 0 ;;
        *) echo "$usage" >&2; exit 2 ;;
    esac
done
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
export OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1

for tool in verilator iverilog vvp python3; do
    command -v "$tool" > /dev/null || { echo "run_decimator: $tool not found" >&2; exit 1; }
done

# Build the Verilator bench on one core
echo "run_decimator: building tb_breve_decimator with Verilator in $work"
verilator --binary --timing -j 1 --timescale 1ns/1ps -Wno-fatal -Wno-lint -Wno-style \
    --top-module tb_breve_decimator -Mdir "$work/verilator" -o tb_breve_decimator \
    "$root/rtl/breve_decimator.sv" "$root/tests/decimator/tb_breve_decimator.sv" \
    > "$work/verilator.log" 2>&1 || {
    cat "$work/verilator.log"
    echo "run_decimator: Verilator build failed" >&2
    exit 1
}

# Run the records and compare every word with the model
bench_options=()
[[ -n "$response" ]] && bench_options+=(--response)
python3 "$root/tests/decimator/bench.py" --simulator "$work/verilator/tb_breve_decimator" \
    --work "$work/bench" "${bench_options[@]}" > "$work/bench.log" 2>&1 || {
    cat "$work/bench.log"
    echo "run_decimator: bench failed" >&2
    exit 1
}
grep -v ' = ' "$work/bench.log" || true
if [[ -n "$response" ]]; then
    mkdir -p "$(dirname "$response")"
    cp "$work/bench/response.txt" "$response"
    echo "run_decimator: responses copied to $response"
fi

# Build and run the Icarus reset test
echo "run_decimator: building reset_test with Icarus"
iverilog -g2012 -o "$work/reset_test.vvp" "$root/rtl/breve_decimator.sv" \
    "$root/tests/decimator/reset_test.sv" > "$work/iverilog.log" 2>&1 || {
    cat "$work/iverilog.log"
    echo "run_decimator: Icarus build failed" >&2
    exit 1
}
echo "run_decimator: running reset_test"
vvp -n "$work/reset_test.vvp" > "$work/reset_test.log" 2>&1 || {
    cat "$work/reset_test.log"
    echo "run_decimator: reset test run failed" >&2
    exit 1
}
grep -E '^(reset_test|  )' "$work/reset_test.log" || true
x_outputs="$(sed -n 's/^RESULT x_outputs \([0-9][0-9]*\)$/\1/p' "$work/reset_test.log")"
if [[ -z "$x_outputs" ]]; then
    echo "run_decimator: no result from the reset test" >&2
    exit 1
fi

# Every figure the bench must print
figures=(failures ripple_db alias_db sndr_loss_db ripple_ecg_db alias_ecg_db tone_floor_ecg_db
         alias_ecg_impulse_db impulse_floor_ecg_db sndr_ecg_db sndr_words_db sndr_codes_db
         group_delay_us group_delay_ecg_us)
for name in "${figures[@]}"; do
    grep -qE "^$name = -?[0-9]" "$work/bench.log" || {
        echo "run_decimator: no figure $name from the bench" >&2
        exit 1
    }
done
grep ' = ' "$work/bench.log"
echo "x_outputs = $x_outputs"
