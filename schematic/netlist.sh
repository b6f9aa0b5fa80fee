#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 2 ]; then
    echo "usage: $0 CELL OUTDIR" >&2
    exit 2
fi

cell=$1
schematic_dir=$(cd "$(dirname "$0")" && pwd)
schematic="$schematic_dir/$cell.sch"
: "${PDK_ROOT:?PDK_ROOT is not set}"
export PDK=${PDK:-ihp-sg13g2}
rcfile="$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc"

if [ ! -f "$schematic" ]; then
    echo "$0: no schematic $schematic" >&2
    exit 1
fi

mkdir -p "$2"
outdir=$(cd "$2" && pwd)
netlist="$outdir/$cell.spice"
rm -f "$netlist"

# Netlist top level as subcircuit; run from the schematic folder so that
# the section's own symbols are found beside it
if ! (cd "$schematic_dir" && xschem -n -s -q -x --rcfile "$rcfile" --tcl 'set top_is_subckt 1' \
        -o "$outdir" -N "$cell.spice" "$schematic"); then
    echo "$0: xschem failed on $schematic" >&2
    exit 1
fi

# Check result
if [ ! -f "$netlist" ]; then
    echo "$0: $netlist was not written" >&2
    exit 1
fi
if ! grep -Eq "^\.subckt $cell( |$)" "$netlist"; then
    echo "$0: $netlist has no .subckt $cell line" >&2
    exit 1
fi

# xschem still exits 0 when a symbol is not found and leaves only a comment
# in place of the instance, so reject any netlist carrying that comment.
if grep -q "IS MISSING" "$netlist"; then
    echo "$0: $netlist has unresolved symbols" >&2
    exit 1
fi
