#!/usr/bin/env bash
# Behavioural view bench
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
usage="usage: run_behavioural.sh [--simulator icarus|verilator|both] [--codes N] [--parameters JSON] [RUN_FOLDER]"
simulator=both
codes=65536
parameters=""
run=""
while [[ $# -gt 0 ]]; do
    case "$1" in
        --simulator) simulator="${2:?$usage}"; shift 2 ;;
        --codes) codes="${2:?$usage}"; shift 2 ;;
        --parameters) parameters="$(realpath "${2:?$usage}")"; shift 2 ;;
        -h|--help) echo "$usage"; exit 0 ;;
        -*) echo "$usage" >&2; exit 2 ;;
        *) run="$1"; shift ;;
    esac
done
# Run in signoff's folder when signoff runs it
run="${run:-${SIGNOFF_DIR:-$root/build/behavioural}}"
run="$(mkdir -p "$run" && cd "$run" && pwd)"
view="$root/behavioural/breve_loop_behavioural.sv"
case "$simulator" in
    icarus) simulators=(icarus) ;;
    verilator) simulators=(verilator) ;;
    both) simulators=(icarus verilator) ;;
    *) echo "$usage" >&2; exit 2 ;;
esac

# Keep numpy and the builds on one core
export OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 MKL_NUM_THREADS=1

# Check the tools
tools=(python3 iverilog vvp)
for name in "${simulators[@]}"; do
    case "$name" in
        icarus) tools+=(iverilog vvp) ;;
        verilator) tools+=(verilator) ;;
    esac
done
for tool in "${tools[@]}"; do
    command -v "$tool" >/dev/null || { echo "run_behavioural: missing tool: $tool" >&2; exit 1; }
done
python3 -c "import numpy, scipy" || { echo "run_behavioural: numpy or scipy missing" >&2; exit 1; }

# Check the committed view's coefficients, or write another set into a copy
if [[ -z "$parameters" ]]; then
    parameters="$root/tests/cases/loop_parameters_typical.json"
    python3 "$root/scripts/behavioural_coefficients.py" --check "$parameters"
else
    cp "$view" "$run/breve_loop_behavioural.sv"
    view="$run/breve_loop_behavioural.sv"
    python3 "$root/scripts/behavioural_coefficients.py" --view "$view" "$parameters"
fi
sources=("$root/tests/behavioural/tb_breve_loop_behavioural.sv" "$view" "$root/rtl/breve_seq.sv")

# Build and run each simulator
for name in "${simulators[@]}"; do
    log="$run/build_$name.log"
    echo "run_behavioural: building with $name in $run"
    case "$name" in
        icarus)
            iverilog -g2012 -I "$root/tests/behavioural" -o "$run/tb_icarus.vvp" "${sources[@]}" > "$log" 2>&1 || {
                cat "$log"; echo "run_behavioural: Icarus build failed" >&2; exit 1; }
            command=(vvp -n "$run/tb_icarus.vvp")
            ;;
        verilator)
            verilator --binary --timing -j 1 -Wno-fatal -Wno-lint -Wno-style -I"$root/tests/behavioural" \
                --top-module tb_breve_loop_behavioural -Mdir "$run/verilator" -o tb_verilator \
                "${sources[@]}" > "$log" 2>&1 || {
                cat "$log"; echo "run_behavioural: Verilator build failed" >&2; exit 1; }
            command=("$run/verilator/tb_verilator")
            ;;
    esac

    echo "run_behavioural: running $codes codes with $name"
    log="$run/run_$name.log"
    "${command[@]}" "+codes=$codes" "+codes_file=$run/codes_$name.txt" \
        "+inputs_file=$run/inputs_$name.txt" > "$log" 2>&1 || {
        cat "$log"; echo "run_behavioural: $name run failed" >&2; exit 1; }
    grep -E '^(tb_breve_loop_behavioural|  )' "$log" || true

    for field in valid_edge valid_clocks failures; do
        value="$(sed -n "s/^RESULT $field \([0-9][0-9]*\)\$/\1/p" "$log")"
        if [[ -z "$value" ]]; then
            echo "run_behavioural: no $field from the $name run" >&2
            exit 1
        fi
        printf -v "${field}_$name" '%s' "$value"
    done
done

# Compare the simulators
reference="${simulators[0]}"
if [[ ${#simulators[@]} -gt 1 ]]; then
    for name in "${simulators[@]:1}"; do
        if ! cmp -s "$run/codes_$reference.txt" "$run/codes_$name.txt" \
                || ! cmp -s "$run/inputs_$reference.txt" "$run/inputs_$name.txt"; then
            echo "run_behavioural: $name and $reference records differ" >&2
            exit 1
        fi
    done
    echo "run_behavioural: the ${simulators[*]} records are identical"
fi

# Read the codes beside the model
figures="$run/figures.txt"
python3 "$root/tests/behavioural/behavioural_figures.py" "$parameters" \
    "$run/codes_$reference.txt" "$run/inputs_$reference.txt" > "$figures" || {
    cat "$figures"; echo "run_behavioural: figures failed" >&2; exit 1; }
for field in sndr_db hd3_dbc model_sndr_db replay_sndr_db agreement; do
    grep -q "^$field = " "$figures" || { echo "run_behavioural: no $field in the figures" >&2; exit 1; }
done

# Run the view into the decimator with Icarus, as an SoC connects them
echo "run_behavioural: building tb_behavioural_decimator with Icarus in $run"
log="$run/build_decimator.log"
iverilog -g2012 -I "$root/tests/behavioural" -o "$run/tb_decimator.vvp" "$root/tests/behavioural/tb_behavioural_decimator.sv" \
    "$view" "$root/rtl/breve_seq.sv" "$root/rtl/breve_decimator.sv" > "$log" 2>&1 || {
    cat "$log"; echo "run_behavioural: Icarus build of the decimator testbench failed" >&2; exit 1; }
echo "run_behavioural: running the view into the decimator"
log="$run/run_decimator.log"
vvp -n "$run/tb_decimator.vvp" "+codes_file=$run/decimator_codes.txt" \
    "+words_file=$run/decimator_words.txt" > "$log" 2>&1 || {
    cat "$log"; echo "run_behavioural: decimator testbench run failed" >&2; exit 1; }
grep -E '^(tb_behavioural_decimator|  )' "$log" || true
decimator_failures="$(sed -n 's/^RESULT failures \([0-9][0-9]*\)$/\1/p' "$log")"
if [[ -z "$decimator_failures" ]]; then
    echo "run_behavioural: no failures count from the decimator run" >&2
    exit 1
fi
decimator_figures="$run/decimator_figures.txt"
python3 "$root/tests/behavioural/decimator_figures.py" "$parameters" "$run/decimator_codes.txt" \
    "$run/decimator_words.txt" > "$decimator_figures" || {
    cat "$decimator_figures"; echo "run_behavioural: decimator figures failed" >&2; exit 1; }
for field in words_differing sndr_words_behavioural_db sndr_words_model_db; do
    grep -qE "^$field = -?[0-9]" "$decimator_figures" || {
        echo "run_behavioural: no $field in the decimator figures" >&2; exit 1; }
done

# Report
failures=0
for name in "${simulators[@]}"; do
    edge="valid_edge_$name"
    clocks="valid_clocks_$name"
    count="failures_$name"
    echo "${name}_valid_after_en_clocks = ${!edge}"
    echo "${name}_valid_clocks = ${!clocks}"
    echo "${name}_failures = ${!count}"
    failures=$((failures + ${!count}))
done
grep ' = ' "$figures"
echo "decimator_failures = $decimator_failures"
grep ' = ' "$decimator_figures"
failures=$((failures + decimator_failures))
echo "codes_file = $run/codes_$reference.txt"
if [[ $failures -ne 0 ]]; then
    echo "run_behavioural: $failures testbench checks failed" >&2
    exit 1
fi
