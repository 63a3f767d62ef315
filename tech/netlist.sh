#!/bin/sh
# ------------------------------------------------------------------
# netlist.sh    writes a cell's LVS netlist with xschem
# ------------------------------------------------------------------
set -eu

if [ $# -ne 2 ] && [ $# -ne 3 ]; then
    echo "usage: tech/netlist.sh CELL OUTDIR [SCHEMATIC]" >&2
    exit 2
fi
cell=$1
root=$(cd "$(dirname "$0")/.." && pwd)
schematic=${3:-$root/cells/$cell/$cell.sch}

if [ ! -f "$schematic" ]; then
    echo "netlist.sh: no schematic $schematic" >&2
    exit 1
fi
mkdir -p "$2"
outdir=$(cd "$2" && pwd)
netlist=$outdir/$cell.spice
rm -f "$netlist"

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# xschem refuses to start without $HOME/.xschem, so make it, or run in
# a scratch home when HOME is unset or read-only.
if [ -z "${HOME:-}" ] || ! mkdir -p "$HOME/.xschem" 2>/dev/null; then
    HOME=$scratch/home
    export HOME
    mkdir -p "$HOME/.xschem"
fi

# ---- netlist -----------------------------------------------------
# xschem exits non-zero on an undriven node, and takes the port order
# from the symbol beside the schematic.
status=0
xschem -n -s -q -x --rcfile "$root/tech/xschemrc" -l "$scratch/xschem.log" \
    --tcl 'set top_subckt 1; set lvs_netlist 1; set undo_type memory' \
    -o "$outdir" -N "$cell.spice" "$schematic" \
    >"$scratch/xschem.out" 2>&1 || status=$?

# ---- checks ------------------------------------------------------
fail() {
    echo "netlist.sh: $cell: $1" >&2
    cat "$scratch/xschem.out" "$scratch/xschem.log" >&2 2>/dev/null || true
    rm -f "$netlist"
    exit 1
}

[ "$status" -eq 0 ]                          || fail "xschem exited with $status"
[ -s "$netlist" ]                            || fail "no netlist written"
grep -Eq "^\.subckt $cell( |\$)" "$netlist"  || fail "no .subckt $cell line"
grep -q '^\.ends' "$netlist"                 || fail "no .ends line"
if grep -q 'IS MISSING' "$netlist"; then
    fail "symbol missing"
fi

