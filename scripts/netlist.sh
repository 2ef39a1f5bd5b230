#!/bin/sh
# Netlist one xschem cell
# Run from the project's root, so the project's own symbols are found for parent cells.
# With "lvs" as the second argument the estimated wire loads are left out, into build/lvs.
set -e
cell=$1
mode=${2:-sim}
: "${PDK_ROOT:?set PDK_ROOT to the folder that holds sky130A}"
: "${PDK:=sky130A}"
export PDK_ROOT PDK

# Pick the output folder and the wire-load setting
case $mode in
  sim) out=build/netlist; tcl="" ;;
  lvs) out=build/lvs; tcl="set lvs_ignore 1; " ;;
  *) echo "netlist.sh: unknown mode $mode" >&2; exit 2 ;;
esac

# Make the xschem folder first, because parallel first runs race to create it
mkdir -p "$HOME/.xschem" "$out"

xschem -n -s -q -x --rcfile "$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc" \
  --tcl "${tcl}set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(pwd)/xschem" \
  -o "$out" -N "$cell.spice" "xschem/$cell.sch"
grep -q "^\.subckt $cell " "$out/$cell.spice"
