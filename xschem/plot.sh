#!/usr/bin/env bash
# Draw one xschem sheet to SVG for review.
set -euo pipefail
export LC_ALL=C

fail() {
    echo "plot.sh: $*" >&2
    exit 1
}

[ $# -eq 3 ] || { echo "usage: $0 SHEET SIZES OUT.svg" >&2; exit 2; }
here=$(cd "$(dirname "$0")" && pwd)
sheet=$(realpath -e "$1" 2>/dev/null) || fail "no sheet $1"
sizes=$(realpath -e "$2" 2>/dev/null) || fail "no sizes file $2"
out=$(realpath -m "$3")
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
command -v xschem >/dev/null || fail "xschem is not on PATH"

# Sheet extent from wires, instance origins and text. The batch zoom of xschem leaves the
# sheet's text out, so the box is given to the print command.
box=$(awk '
    function add(x, y) {
        if (n++ == 0) { x1 = x2 = x; y1 = y2 = y }
        if (x < x1) x1 = x; if (x > x2) x2 = x
        if (y < y1) y1 = y; if (y > y2) y2 = y
    }
    /^N / { add($2, $3); add($4, $5); next }
    /^C / { match($0, /\} -?[0-9.]+ -?[0-9.]+ /); split(substr($0, RSTART + 2, RLENGTH - 3), at, " ")
            add(at[1], at[2]); next }
    /^T \{/ { text = 1; lines = 0; longest = 0; $0 = substr($0, 4) }
    text {
        lines++
        end = match($0, /\} -?[0-9.]+ -?[0-9.]+ [0-3] [01] [0-9.]+ [0-9.]+ /)
        length_ = end ? RSTART - 1 : length($0)
        if (length_ > longest) longest = length_
        if (end) {
            split(substr($0, RSTART + 2), field, " ")
            add(field[1], field[2])
            add(field[1] + longest * field[5] * 28, field[2] + lines * field[6] * 50)
            text = 0
        }
    }
    END {
        if (n == 0) exit 1
        margin = 100
        printf "%d %d %d %d %d %d\n", x2 - x1 + 2 * margin, y2 - y1 + 2 * margin,
            x1 - margin, y1 - margin, x2 + margin, y2 + margin
    }
' "$sheet") || fail "nothing drawn in $sheet"

rm -f "$out"
mkdir -p "$(dirname "$out")" "$HOME/.xschem"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

status=0
xschem -q -x -l "$work/xschem.log" --rcfile "$here/xschemrc" \
    --tcl "set undo_type memory; set dark_colorscheme 0; array unset sizes; source {$sizes}" \
    --command "xschem print svg {$out} $box" \
    "$sheet" >"$work/xschem.out" 2>&1 </dev/null || status=$?
if [ "$status" -ne 0 ] || [ ! -s "$out" ] || grep -qE '^Error|[Nn]ot found' "$work/xschem.out" "$work/xschem.log"; then
    cat "$work/xschem.out" "$work/xschem.log" >&2 2>/dev/null || true
    fail "xschem could not draw $sheet (exit $status)"
fi
