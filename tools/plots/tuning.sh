#!/usr/bin/env bash
set -euo pipefail

if [ $# -lt 2 ] || [ $# -gt 4 ]; then
    echo "usage: $0 OUTPUT.png RUN_FOLDER... (one to three corners, each holding the ring bench's tuning.txt)" >&2
    exit 2
fi
output=$1
shift
here=$(dirname "$0")
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

number='^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$'

# check and split by band
settings="output='$output'"
index=0
for folder in "$@"; do
    index=$((index + 1))
    table="$folder/tuning.txt"
    [ -s "$table" ] || { echo "$0: $table is missing or empty" >&2; exit 1; }
    awk -v name="$table" -v number="$number" '
        /^#/ { next }
        NF != 3 || $1 !~ /^[0-7]$/ || $2 !~ number || $3 !~ number || !($3 > 0) {
            printf "%s:%d: not a band, vctrl and frequency\n", name, NR > "/dev/stderr"
            bad = 1
            exit
        }
        count > 0 && $1 != band { print "" }
        { band = $1; seen[$1]++; count++; print }
        END {
            if (bad)
                exit 1
            for (b = 0; b < 8; b++)
                if (seen[b] < 2) {
                    printf "%s: band %d has %d points\n", name, b, seen[b] > "/dev/stderr"
                    exit 1
                }
        }' "$table" > "$work/$index.txt"

    # signoff names each run folder after its corner
    settings="$settings; file$index='$work/$index.txt'; corner$index='$(basename "$folder")'"
done
settings="$settings; corners=$index"

gnuplot -e "$settings" "$here/tuning.gp"
echo "wrote $output, $(stat -c %s "$output") bytes"
