#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 2 ]; then
    echo "usage: $0 OUTPUT.png PHASE_NOISE_TABLE (phase_noise.txt of the model bench at one corner)" >&2
    exit 2
fi
output=$1
table=$2
here=$(dirname "$0")
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

number='^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$'
expected="# offset_hz total ring quantization_event pump filter_r vctrl"

[ -s "$table" ] || { echo "$0: $table is missing or empty" >&2; exit 1; }
[ "$(head -n 1 "$table")" = "$expected" ] || { echo "$0: $table does not start with '$expected'" >&2; exit 1; }
corner=$(sed -n 's/^# corner //p' "$table")
origin=$(sed -n 's/^# origin //p' "$table")
[ -n "$corner" ] || { echo "$0: $table names no corner" >&2; exit 1; }
[ -n "$origin" ] || { echo "$0: $table names no origin" >&2; exit 1; }
case "$corner$origin" in *"'"*) echo "$0: quote in the corner or origin" >&2; exit 1 ;; esac

awk -v name="$table" -v number="$number" '
    /^#/ { next }
    {
        if (NF != 7) { printf "%s:%d: seven columns expected\n", name, NR > "/dev/stderr"; exit 1 }
        for (i = 1; i <= 7; i++)
            if ($i !~ number) { printf "%s:%d: not a number: %s\n", name, NR, $i > "/dev/stderr"; exit 1 }
        rows++
        print
    }
    END { if (rows < 10) { printf "%s: %d rows\n", name, rows > "/dev/stderr"; exit 1 } }' "$table" > "$work/table.txt"

gnuplot -e "output='$output'; file='$work/table.txt'; corner='$corner'; origin='$origin'" "$here/phase_noise.gp"
echo "wrote $output, $(stat -c %s "$output") bytes"
