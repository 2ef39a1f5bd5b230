#!/usr/bin/env bash
# Breve digital flow and figures
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$here")
: "${FLOW_HOME:?set FLOW_HOME to the OpenROAD flow folder}"
: "${PDK_ROOT:?set PDK_ROOT to the kit folder}"

# Pick the design
design=${1:-}
[[ -n "$design" ]] || { echo "usage: flow/run.sh DESIGN (breve_seq or breve_decimator)" >&2; exit 1; }
[[ "$design" != sky130hd && -f "$here/$design.mk" && -f "$here/$design.sdc" ]] || { echo "flow: no $here/$design.mk or .sdc" >&2; exit 1; }
export FLOW_DESIGN=$design
out="$root/build/flow/$design"
work="$out/work"
reports="$work/reports/sky130hd/$design/base"
results="$work/results/sky130hd/$design/base"

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Start from an empty work folder
# ORFS does not rebuild when its configuration changes, so old results would pass for new ones.
rm -rf "$out"
mkdir -p "$out"

# Drop any parent make's job settings
# Under make -j the flow's own make joins the parent's job server and builds its steps out
# of order, which stops it at the floorplan.
unset MAKEFLAGS MFLAGS MAKELEVEL

# Run the flow to the final GDS, then KLayout DRC
# Make runs from the output folder with --file, never with -C, because extraction writes
# DESIGN.totCap into make's working folder, which under -C is the kit's own tree.
cd "$out"
start=$(date +%s)
run_make() {
    echo "flow: make $1"
    make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/$design.mk" WORK_HOME="$work" \
        "$1" > "$out/flow_$1.log" 2>&1 || {
        tail -20 "$out/flow_$1.log" >&2
        fail "make $1 failed, log in $out/flow_$1.log"
    }
}
run_make finish
[[ -s "$results/6_final.gds" ]] || fail "missing $results/6_final.gds"

# Check the final GDS in Magic beside KLayout DRC
# The flow's KLayout deck checks metal and via rules only, so Magic's full deck covers the
# cells' own layers.
# It runs in an empty folder, so that no stray .mag of the design can stand in for the GDS.
magic_log="$out/magic_drc.log"
mkdir -p "$out/magic"
(cd "$out/magic" && FLOW_GDS="$results/6_final.gds" magic -dnull -noconsole \
    -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$here/magic_drc.tcl" \
    < /dev/null > "$magic_log" 2>&1) &
magic_job=$!
run_make drc
wait "$magic_job" || fail "Magic DRC failed, log in $magic_log"
echo "flow: took $(( $(date +%s) - start )) s"

logs="$work/logs/sky130hd/$design/base"
for file in "$results/6_final.odb" "$results/6_final.gds" "$reports/6_drc.lyrdb" "$logs/5_2_route.log"; do
    [[ -s "$file" ]] || fail "missing $file"
done
[[ -f "$reports/5_route_drc.rpt" ]] || fail "missing $reports/5_route_drc.rpt"

# Count routing, antenna and layout violations
# The router's report holds one 'violation type:' line for each marker left after its last
# pass, and is empty when it is clean, so its own closing count must agree with it.
route_violations=$(grep -cE '^\s*violation type:' "$reports/5_route_drc.rpt" || true)
router_count=$(sed -n 's/.*DRT-0199\].*Number of violations = \([0-9][0-9]*\)\..*/\1/p' "$logs/5_2_route.log" | tail -1)
[[ -n "$router_count" ]] || fail "no closing violation count in $logs/5_2_route.log"
(( router_count == route_violations )) || fail "router counted $router_count violations, its report $route_violations"

net_antennas=$(sed -n 's/.*ANT-0002\] Found \([0-9][0-9]*\) net violations.*/\1/p' "$logs/5_2_route.log" | tail -1)
pin_antennas=$(sed -n 's/.*ANT-0001\] Found \([0-9][0-9]*\) pin violations.*/\1/p' "$logs/5_2_route.log" | tail -1)
[[ -n "$net_antennas" && -n "$pin_antennas" ]] || fail "no antenna check in $logs/5_2_route.log"

grep -q '</report-database>' "$reports/6_drc.lyrdb" || fail "unreadable KLayout DRC report"
drc_violations=$(grep -c '<item>' "$reports/6_drc.lyrdb" || true)

# Read Magic's count
grep '^magic_drc: ' "$magic_log" || true
magic_violations=$(sed -n 's/^magic_drc_violations = \([0-9][0-9]*\)$/\1/p' "$magic_log")
[[ -n "$magic_violations" ]] || fail "no Magic DRC count in $magic_log"

echo "route_violations = $route_violations"
echo "antenna_violations = $(( net_antennas + pin_antennas ))"
echo "klayout_drc_violations = $drc_violations"
echo "magic_drc_violations = $magic_violations"
echo "violations = $(( route_violations + net_antennas + pin_antennas + drc_violations + magic_violations ))"

# Time each corner alone
# One OpenROAD session for each corner, so that each Liberty is read alone.
for corner in slow fast; do
    log="$out/figures_$corner.log"
    FLOW_WORK="$work" FIGURE_CORNER=$corner openroad -no_init -no_splash -threads 2 -exit "$here/figures.tcl" \
        > "$log" 2>&1 || {
        tail -20 "$log" >&2
        fail "timing at the $corner corner failed, log in $log"
    }
    for name in setup_slack hold_slack slack; do
        line=$(grep -E "^${name}_${corner}_ns = -?[0-9]+\.[0-9]+$" "$log" || true)
        [[ -n "$line" ]] || fail "no ${name}_${corner}_ns in $log"
        echo "$line"
    done
done

# Report the routed area
area=$(sed -n 's/^Design area \([0-9.]*\) um^2 \([0-9.]*\)% utilization\.$/\1 \2/p' "$out/figures_slow.log" | tail -1)
[[ -n "$area" ]] || fail "no design area in $out/figures_slow.log"
echo "area_um2 = ${area% *}"
echo "utilization_percent = ${area#* }"
