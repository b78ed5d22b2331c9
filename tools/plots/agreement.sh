#!/usr/bin/env bash
set -euo pipefail

if [ $# -lt 2 ] || [ $# -gt 3 ]; then
    echo "usage: $0 OUTPUT.png RUN_FOLDER [CORNER] (the folder holds the lock bench's agreement.txt)" >&2
    exit 2
fi
output=$1
folder=$2
corner=${3:-$(basename "$folder")}
here=$(dirname "$0")
table=$folder/agreement.txt
number='^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$'
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
case "$corner" in *"'"*) echo "$0: quote in the corner" >&2; exit 1 ;; esac

# 8-cycle means after the FRAC step: block, settling run, model (s), plotted in us and ps
[ -s "$table" ] || { echo "$0: $table is missing or empty" >&2; exit 1; }
awk -v name="$table" -v number="$number" '
    {
        if (NF != 3) { printf "%s:%d: three columns expected\n", name, NR > "/dev/stderr"; exit 1 }
        for (i = 1; i <= 3; i++)
            if ($i !~ number) { printf "%s:%d: not a number: %s\n", name, NR, $i > "/dev/stderr"; exit 1 }
        if ($1 != NR - 1) { printf "%s:%d: block %s out of order\n", name, NR, $1 > "/dev/stderr"; exit 1 }
        printf "%.4f %.3f %.3f\n", ($1 + 0.5) * 0.2, $2 * 1e12, $3 * 1e12
        rows++
    }
    END { if (rows < 5) { printf "%s: %d rows\n", name, rows > "/dev/stderr"; exit 1 } }' "$table" > "$work/table.txt"

gnuplot -e "output='$output'; file='$work/table.txt'; corner='$corner'" "$here/agreement.gp"
echo "wrote $output, $(stat -c %s "$output") bytes"
