#!/usr/bin/env bash
set -euo pipefail

usage="usage: $0 [--bench] NAME OUTDIR"
bench=0
if [ "${1:-}" = "--bench" ]; then
    bench=1
    shift
fi
if [ $# -ne 2 ]; then
    echo "$usage" >&2
    exit 2
fi

name=$1
schematic_dir=$(cd "$(dirname "$0")" && pwd)
if [ $bench -eq 1 ]; then
    schematic="$(dirname "$schematic_dir")/bench/$name.sch"
else
    schematic="$schematic_dir/$name.sch"
fi
: "${PDK_ROOT:?PDK_ROOT is not set}"
# The kit's xschemrc builds its paths from PDK, so a PDK inherited from the shell with another
# kit's name loses every kit symbol. The library is for one kit only and sets the name itself.
export PDK=ihp-sg13g2
rcfile="$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc"
if [ ! -f "$rcfile" ]; then
    echo "$0: no $PDK kit under PDK_ROOT=$PDK_ROOT ($rcfile is missing)" >&2
    exit 1
fi

# Testbenches place the cell symbols that live beside this script
export XSCHEM_USER_LIBRARY_PATH="$schematic_dir${XSCHEM_USER_LIBRARY_PATH:+:$XSCHEM_USER_LIBRARY_PATH}"

if [ ! -f "$schematic" ]; then
    echo "$0: no schematic $schematic" >&2
    exit 1
fi

mkdir -p "$2"
outdir=$(cd "$2" && pwd)
netlist="$outdir/$name.spice"
rm -f "$netlist"

# Cells as subcircuits, testbenches as plain decks
options=()
if [ $bench -eq 0 ]; then
    options=(--tcl 'set top_is_subckt 1')
fi
if ! xschem -n -s -q -x --rcfile "$rcfile" "${options[@]}" \
        -o "$outdir" -N "$name.spice" "$schematic" </dev/null; then
    echo "$0: xschem failed on $schematic" >&2
    exit 1
fi

# Check result
if [ ! -f "$netlist" ]; then
    echo "$0: $netlist was not written" >&2
    exit 1
fi
if [ $bench -eq 0 ] && ! grep -Eq "^\.subckt $name( |$)" "$netlist"; then
    echo "$0: $netlist has no .subckt $name line" >&2
    exit 1
fi

# xschem still exits 0 when a symbol is not found and leaves only a comment
# in place of the instance, so reject any netlist carrying that comment.
if grep -q "IS MISSING" "$netlist"; then
    echo "$0: $netlist has unresolved symbols" >&2
    exit 1
fi

# A placed cell without a schematic comes out as an empty subcircuit, which
# ngspice would simulate as nothing at all.
if [ $bench -eq 1 ]; then
    empty=$(awk 'tolower($1) == ".subckt" { name = $2; body = 0; next }
                 tolower($1) == ".ends" { if (name != "" && !body) print name; name = ""; next }
                 name != "" && $0 !~ /^\*/ && NF { body = 1 }' "$netlist")
    if [ -n "$empty" ]; then
        echo "$0: $netlist places $empty, which has no schematic" >&2
        exit 1
    fi
    if ! grep -q "^\.control" "$netlist"; then
        echo "$0: $netlist has no .control block" >&2
        exit 1
    fi
fi
