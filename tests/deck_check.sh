#!/bin/bash
# Runs one control block of a bench deck on test circuits with known answers.
# usage: deck_check.sh DECK BLOCK FIGURE CASES
# Each case's title line ends in "expected FIGURE VALUE"; a VALUE of none asks that no figure is printed.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
if [ $# -ne 4 ]; then
    echo "usage: deck_check.sh DECK BLOCK FIGURE CASES" >&2
    exit 2
fi
deck=$root/$1 block=$2 figure=$3 cases=$root/$4
work=$root/build/deck_check/$(basename "$cases")
mkdir -p "$work"

control=$(awk -v want="$block" '/^\.control/ && ++n == want { on = 1 } on { print } on && /^\.endc/ { exit }' "$deck")
if [ -z "$control" ]; then
    echo "FAIL: no control block $block in $1"
    exit 1
fi

status=0
for case in "$cases"/*.sp; do
    name=$(basename "$case" .sp)
    expected=$(sed -n "1s/.*expected $figure \([-0-9.]*\|none\)\$/\1/p" "$case")
    if [ -z "$expected" ]; then
        echo "FAIL $name: no expected value on its title line"
        status=1
        continue
    fi
    { cat "$case"; echo "$control"; echo ".end"; } > "$work/$name.sp"
    got=$(cd "$work" && ngspice -b "$name.sp" 2>&1 | sed -n "s/^$figure *= *\([-0-9.eE+]\{1,\}\).*/\1/p" | tail -n 1)

    if [ "$expected" = none ] && [ -z "$got" ]; then
        echo "pass $name: no $figure"
    elif [ "$expected" != none ] && [ -n "$got" ] && awk -v a="$got" -v b="$expected" 'BEGIN { exit !((a - b) ^ 2 < 1e-6) }'; then
        echo "pass $name: $figure $got"
    else
        echo "FAIL $name: $figure ${got:-missing}, expected $expected"
        status=1
    fi
done
exit $status
