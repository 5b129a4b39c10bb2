#!/bin/sh
# ============================================================================
# netlist.sh  netlists one xschem leaf cell into build/xschem
# ============================================================================
set -eu
cell=$1
out=${2:-build/xschem}
mkdir -p "$out"

# xschem exits 1 with no netlist when HOME has no .xschem folder
home=$(mktemp -d)
mkdir -p "$home/.xschem"
HOME=$home xschem -n -s -q -x --rcfile xschem/xschemrc \
    --tcl 'set top_is_subckt 1; set undo_type memory' \
    -o "$out" -N "$cell.spice" "xschem/$cell.sch" >"$out/$cell.log" 2>&1 || {
    cat "$out/$cell.log"
    rm -rf "$home"
    exit 1
}
rm -rf "$home"
grep -q "^\.subckt $cell " "$out/$cell.spice" || { echo "netlist.sh: no .subckt $cell in $out/$cell.spice"; exit 1; }
