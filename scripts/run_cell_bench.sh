#!/bin/sh
# Run one cell bench at one corner
# Usage: scripts/run_cell_bench.sh BENCH [tt|ss_cold|ff_hot|ss_hot|ff_cold]
set -e
bench=$1
corner=${2:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
deck="$root/benches/cell/$bench.sp"
work="$root/build/cell/$bench/$corner"
models="$PDK_ROOT/sky130A/libs.tech/combined"
mkdir -p "$work"

# Pick the corner, as the sign-off corners define it
case $corner in
  tt)      fet=tt; res=nom;  cap=nom;  rescap=res_typical__cap_typical; vdd=1.8;  temp=27 ;;
  ss_cold) fet=ss; res=high; cap=high; rescap=res_high__cap_high;       vdd=1.62; temp=0 ;;
  ff_hot)  fet=ff; res=low;  cap=low;  rescap=res_low__cap_low;         vdd=1.98; temp=70 ;;
  ss_hot)  fet=ss; res=low;  cap=low;  rescap=res_low__cap_low;         vdd=1.62; temp=70 ;;
  ff_cold) fet=ff; res=high; cap=high; rescap=res_high__cap_high;       vdd=1.98; temp=0 ;;
  *) echo "run_cell_bench: unknown corner $corner" >&2; exit 2 ;;
esac

# Netlist every cell the bench includes
for cell in $(sed -n 's|^\.include .*build/netlist/\([a-z0-9_]*\)\.spice.*|\1|p' "$deck"); do
  (cd "$root" && scripts/netlist.sh "$cell")
done

# Write the corner's models in place of the deck's typical library line
header="$work/corner.spice"
{
  printf '.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n'
  for part in "parameters_fet_$fet" "parameters_res_$res" "parameters_cap_$cap" models_global \
      models_fet models_bjt models_diodes models_resistors models_capacitors; do
    echo ".include $models/continuous/$part.spice"
  done
  echo ".include $models/corners/$fet.spice"
  echo ".include $models/corners/$fet/specialized_cells.spice"
  echo ".include $models/rescap/$rescap.spice"
  echo ".include $models/rescap/${rescap}__lin.spice"
  echo ".temp $temp"
} > "$header"
grep -q '^\.lib .*sky130\.lib\.spice tt$' "$deck" && grep -q '^\.param vdd=1\.8$' "$deck" || {
  echo "run_cell_bench: $bench.sp must hold the typical library line and .param vdd=1.8" >&2
  exit 2
}
sed -e "s|^\.lib .*sky130\.lib\.spice tt$|.include $header|" \
    -e "s|^\.param vdd=1\.8$|.param vdd=$vdd|" \
    -e "s|\$ROOT|$root|g" "$deck" > "$work/run.sp"

# Run the deck from a folder of its own
cp "$models/spinit" "$work/.spiceinit"
echo "run_cell_bench: $bench at $corner"
cd "$work" && ngspice -b run.sp > run.log 2>&1 || { tail -30 run.log; exit 1; }
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+' run.log || true
