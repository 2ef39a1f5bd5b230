#!/bin/sh
# Netlist one xschem cell
# Run from the project's root, so the project's own symbols are found for parent cells.
set -e
cell=$1
: "${PDK_ROOT:?set PDK_ROOT to the folder that holds sky130A}"
: "${PDK:=sky130A}"
export PDK_ROOT PDK

# Make the xschem folder first, because parallel first runs race to create it
mkdir -p "$HOME/.xschem" build/netlist

xschem -n -s -q -x --rcfile "$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc" \
  --tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(pwd)/xschem" \
  -o build/netlist -N "$cell.spice" "xschem/$cell.sch"
grep -q "^\.subckt $cell " "build/netlist/$cell.spice"
