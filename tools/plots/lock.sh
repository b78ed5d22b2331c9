#!/usr/bin/env bash
set -euo pipefail

if [ $# -lt 2 ] || [ $# -gt 3 ]; then
    echo "usage: $0 OUTPUT.png RUN_FOLDER [CORNER] (the folder holds the lock bench's lock.txt and phase.txt)" >&2
    exit 2
fi
output=$1
folder=$2
corner=${3:-$(basename "$folder")}
here=$(dirname "$0")
run_time=6e-6
number='^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$'
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# run length from the waveform
[ -s "$folder/lock.txt" ] || { echo "$0: $folder/lock.txt is missing or empty" >&2; exit 1; }
end=$(tail -n 1 "$folder/lock.txt" | awk '{ print $1 }')
awk -v end="$end" -v run="$run_time" 'BEGIN { exit !(end + 0 >= 0.99 * run) }' \
    || { echo "$0: $folder/lock.txt stops at $end s, before the end of the run" >&2; exit 1; }

# phase record and its running mean
[ -s "$folder/phase.txt" ] || { echo "$0: $folder/phase.txt is missing or empty" >&2; exit 1; }
awk -v name="$folder/phase.txt" -v number="$number" -v mean="$work/mean.txt" '
    NF != 3 || $1 !~ number || $2 !~ number || $3 !~ number || (NR > 1 && !($1 > last)) {
        printf "%s:%d: not a reference edge, phase error and divider edge\n", name, NR > "/dev/stderr"
        bad = 1
        exit
    }
    {
        last = $1
        error[NR] = $2
        sum += $2
        if (NR > 8)
            sum -= error[NR - 8]
        if (NR >= 8)
            printf "%.9g %.9g\n", $1, sum / 8 > mean
        print $1, $2
    }
    END {
        if (bad)
            exit 1
        if (NR < 16) {
            printf "%s: %d reference edges, too few for a plot\n", name, NR > "/dev/stderr"
            exit 1
        }
    }' "$folder/phase.txt" > "$work/phase.txt"

gnuplot -e "output='$output'; phase='$work/phase.txt'; mean='$work/mean.txt'; corner='$corner'" "$here/lock.gp"
echo "wrote $output, $(stat -c %s "$output") bytes"
