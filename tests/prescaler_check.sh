#!/bin/bash
# Runs the prescaler bench's control block on pout waveforms with known answers.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/prescaler_check
mkdir -p "$work"

control=$(sed -n '/^\.control/,/^\.endc/p' "$root/benches/prescaler.sp")
if [ -z "$control" ]; then
    echo "FAIL: no control block in benches/prescaler.sp"
    exit 1
fi

status=0
for case in "$root"/tests/cases/prescaler_check/*.sp; do
    name=$(basename "$case" .sp)
    expected=$(sed -n '1s/.*expected fmax_ghz \([0-9.]*\)$/\1/p' "$case")
    if [ -z "$expected" ]; then
        echo "FAIL $name: no expected value on its title line"
        status=1
        continue
    fi
    { cat "$case"; echo "$control"; echo ".end"; } > "$work/$name.sp"
    got=$(cd "$work" && ngspice -b "$name.sp" 2>&1 | sed -n 's/^fmax_ghz *= *\([-0-9.e+]*\).*/\1/p' | tail -n 1)

    # no figure at all fails the row, which is what a case expecting 0 asks for
    if [ -z "$got" ] && [ "$expected" = 0 ]; then
        echo "pass $name: no figure"
    elif [ -n "$got" ] && awk -v a="$got" -v b="$expected" 'BEGIN { exit !((a - b) ^ 2 < 1e-6) }'; then
        echo "pass $name: fmax_ghz $got"
    else
        echo "FAIL $name: fmax_ghz ${got:-missing}, expected $expected"
        status=1
    fi
done
exit $status
