#!/usr/bin/env bash
# Netlist one xschem sheet to SPICE, with the gate primitives it uses appended.
set -euo pipefail
export LC_ALL=C

fail() {
    echo "netlist.sh: $*" >&2
    exit 1
}

[ $# -eq 3 ] || { echo "usage: $0 SHEET SIZES OUT" >&2; exit 2; }
here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
sheet=$(realpath -e "$1" 2>/dev/null) || fail "no sheet $1"
sizes=$(realpath -e "$2" 2>/dev/null) || fail "no sizes file $2"
out=$3
gates=${BUILD:-$root/build}/spice
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
command -v xschem >/dev/null || fail "xschem is not on PATH"

rm -f "$out"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$HOME/.xschem"

# xschem keeps only the last --tcl option, so every setting goes into one
status=0
xschem -n -s -q -x -l "$work/xschem.log" --rcfile "$here/xschemrc" \
    --tcl "set undo_type memory; array unset sizes; source {$sizes}" \
    -o "$work" "$sheet" >"$work/xschem.out" 2>&1 </dev/null || status=$?
netlist="$work/$(basename "${sheet%.sch}").spice"
if [ "$status" -ne 0 ] || [ ! -s "$netlist" ] \
        || grep -qE '^Error|^tcl(var)?eval\(\)|[Nn]ot found' "$work/xschem.out" "$work/xschem.log"; then
    cat "$work/xschem.out" "$work/xschem.log" >&2 2>/dev/null || true
    fail "xschem failed on $sheet (exit $status)"
fi

# a tcleval() that fails, such as a key missing from the sizes file, comes out as '?'
if awk '!/^\*/ && /\?/ { found = 1 } END { exit !found }' "$netlist"; then
    grep -n '?' "$netlist" >&2
    fail "an expression in $sheet did not evaluate with $sizes"
fi

# instance and subcircuit names, one a line: "x NAME" for each X card, "d NAME" for each .subckt
cards() {
    awk '
        /^\+/ { line = line " " substr($0, 2); next }
        { if (line != "") print line; line = $0 }
        END { if (line != "") print line }
    ' "$@" | awk '
        /^\*/ { next }
        { gsub(/\047[^\047]*\047/, "") }
        tolower($1) == ".subckt" { print "d", tolower($2); next }
        tolower(substr($1, 1, 1)) == "x" {
            name = ""
            for (i = 2; i <= NF; i++) if (index($i, "=") == 0) name = $i
            print "x", tolower(name)
        }
    '
}

defined() {
    cards "$@" | awk '$1 == "d" { print $2 }' | sort -u
}

# Kit devices are subcircuits of the model library that the bench loads with .lib.
used() {
    cards "$1" | awk '$1 == "x" && $2 !~ /^sky130_fd_pr__/ { print $2 }' | sort -u
}

# gate primitives
grep -viE '^\.end[[:space:]]*$' "$netlist" >"$work/out.spice"
missing=$(comm -23 <(used "$netlist") <(defined "$netlist"))
if [ -n "$missing" ]; then
    echo "* gate primitives from $gates" >>"$work/out.spice"
fi
for name in $missing; do
    [ -f "$gates/$name.spice" ] || fail "no gate netlist $gates/$name.spice (run python3 -m bakeplate.sweep build)"
    cat "$gates/$name.spice" >>"$work/out.spice"
done

undefined=$(comm -23 <(used "$netlist") <(defined "$work/out.spice"))
[ -z "$undefined" ] || fail "subcircuits used in $sheet but not defined: $undefined"

mkdir -p "$(dirname "$out")"
cp "$work/out.spice" "$out"
