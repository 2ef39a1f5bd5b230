#!/bin/sh
# Run one cell bench at the typical corner
set -e
bench=$1
root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/cell/$bench"
mkdir -p "$work"

# Netlist every cell the bench includes
for cell in $(sed -n 's|^\.include .*build/netlist/\([a-z0-9_]*\)\.spice.*|\1|p' "$root/benches/cell/$bench.sp"); do
  (cd "$root" && scripts/netlist.sh "$cell")
done

# Run the deck from a folder of its own
sed "s|\$ROOT|$root|g" "$root/benches/cell/$bench.sp" > "$work/run.sp"
cp "$PDK_ROOT/sky130A/libs.tech/combined/spinit" "$work/.spiceinit" 2>/dev/null || true
cd "$work" && ngspice -b run.sp > run.log 2>&1 || { tail -30 run.log; exit 1; }
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+' run.log || true
