#!/usr/bin/env bash
# Netlist one xschem leaf cell into a plain .subckt for ngspice and signoff.
# xschem's exit status is not a reliable verdict here (it returns 10 on clean
# runs), so the netlist itself is checked: the subcircuit must be there, with
# one line for every device symbol of the drawing.
set -euo pipefail
schematic=$1
output=$2
cell=$(basename "$schematic" .sch)
here=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/.xschem" "$(dirname "$output")"

HOME=$work xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile "$here/analog/cells/xschemrc" \
    -o "$work" -N "$cell.spice" "$schematic" >"$work/log" 2>&1 || true

raw=$work/$cell.spice
if [ ! -s "$raw" ] || ! grep -q "^\*\*\.subckt $cell " "$raw"; then
    echo "netlist_cell: xschem wrote no subcircuit for $cell" >&2
    cat "$work/log" >&2
    exit 1
fi
drawn=$(grep -c '^C {asap7/' "$schematic" || true)
written=$(grep -c '^[NRC]' "$raw" || true)
if [ "$drawn" != "$written" ]; then
    echo "netlist_cell: $cell has $drawn device symbols but $written device lines" >&2
    exit 1
fi
{
    echo "* $cell, netlisted by tools/netlist_cell.sh from analog/cells/$cell.sch"
    # xschem folds long lines with '+', which would carry a size comment into the device line
    awk '/^\+/ { line = line " " substr($0, 2); next } { if (NR > 1) print line; line = $0 } END { print line }' "$raw" |
        sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$/d' -e '/^\*\*/d' -e '/^\*\./d' 
} >"$output"
