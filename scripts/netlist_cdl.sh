#!/bin/sh
# Writes OUTDIR/CELL.cdl from cells/CELL/CELL.sch with the kit's xschemrc.
# usage: scripts/netlist_cdl.sh CELL OUTDIR [--no-devices]
# --no-devices is for fillers, whose netlist must then hold no device.
set -eu

empty=0
if [ "$#" -eq 3 ] && [ "$3" = "--no-devices" ]; then
    empty=1
elif [ "$#" -ne 2 ]; then
    echo "usage: $0 CELL OUTDIR [--no-devices]" >&2
    exit 2
fi
cell=$1
outdir=$2
root=$(cd "$(dirname "$0")/.." && pwd)
schematic=$root/cells/$cell/$cell.sch
symbol=$root/cells/$cell/$cell.sym

fail() {
    echo "netlist_cdl: $cell: $*" >&2
    exit 1
}

[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
export PDK=ihp-sg13g2
rcfile=$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc
[ -f "$rcfile" ] || fail "no xschemrc at $rcfile"
[ -f "$schematic" ] || fail "no schematic at $schematic"
[ -f "$symbol" ] || fail "no symbol at $symbol"
command -v xschem >/dev/null 2>&1 || fail "xschem is not on PATH"

# a failed run leaves no netlist behind
mkdir -p "$outdir"
outdir=$(cd "$outdir" && pwd)
rm -f "$outdir/$cell.cdl"
work=$(mktemp -d "$outdir/.netlist_cdl.XXXXXX")
trap 'rm -rf "$work"' EXIT

# xschem keeps its state under HOME, which is empty on a fresh machine
if [ -z "${HOME:-}" ]; then
    HOME=$work/home
    export HOME
fi
mkdir -p "$HOME/.xschem"

# lvs_netlist makes xschem use the symbols' lvs_format (M cards) and write
# the top level as a .subckt whose ports follow the symbol's pin order
status=0
(cd "$work" && xschem -n -s -q -x --rcfile "$rcfile" \
    --tcl 'set undo_type memory; set lvs_netlist 1' \
    -o "$work" "$schematic") >"$work/xschem.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    cat "$work/xschem.log" >&2
    fail "xschem exited with $status"
fi
netlist=$work/$cell.spice
[ -s "$netlist" ] || { cat "$work/xschem.log" >&2; fail "xschem wrote no netlist"; }

# xschem exits 0 when a symbol is missing and only leaves a comment
if grep -q 'IS MISSING' "$netlist"; then
    grep 'IS MISSING' "$netlist" >&2
    fail "a symbol is missing"
fi

ports=$(awk '/^B 5 / && match($0, /name=[^ }]+/) {
    printf "%s ", substr($0, RSTART + 5, RLENGTH - 5) }' "$symbol")
ports=${ports% }
[ -n "$ports" ] || fail "no pins in $symbol"

awk -v cell="$cell" -v ports="$ports" -v empty="$empty" '
    tolower($1) == ".subckt" && $2 == cell {
        if (found) { print "two subcircuits named " cell; bad = 1 }
        found = 1; inside = 1
        line = $3
        for (i = 4; i <= NF; i++) line = line " " $i
        if (line != ports) { print "ports are \"" line "\", the symbol has \"" ports "\""; bad = 1 }
        next
    }
    inside && tolower($1) == ".ends" { inside = 0; ended = 1; next }
    inside && /^[MmXxRrCcDdQq]/ {
        devices++
        last = NF
        for (i = 2; i <= NF; i++) if (index($i, "=")) { last = i - 1; break }
        for (i = 2; i < last; i++) uses[$i]++
    }
    END {
        if (!found) { print "no .subckt " cell; exit 1 }
        if (!ended) { print "no .ends after .subckt " cell; exit 1 }
        if (!empty && !devices) { print "no devices in .subckt " cell; exit 1 }
        if (empty && devices) { print devices " devices in .subckt " cell ", which must have none"; exit 1 }
        n = split(ports, port, " ")
        for (i = 1; i <= n; i++) is_port[port[i]] = 1
        # an inner net on one terminal only is an open wire in the schematic
        for (net in uses) if (!is_port[net] && uses[net] < 2) { print "net " net " has one connection"; bad = 1 }
        exit bad
    }' "$netlist" >"$work/check.log" || { cat "$work/check.log" >&2; fail "netlist check failed"; }

{
    echo "* written by scripts/netlist_cdl.sh from cells/$cell/$cell.sch with xschem"
    grep -v '^\*\* sch_path:' "$netlist"
} >"$work/$cell.cdl"
mv "$work/$cell.cdl" "$outdir/$cell.cdl"
