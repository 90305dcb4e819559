#!/bin/sh
# Run the behavioural loop

set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
mkdir -p "$root/build/bring-up"
cd "$root/build/bring-up"
ngspice -b "$root/benches/bring-up/loop_ideal.sp" > loop.log 2>&1
python3 "$root/benches/measure.py" loop.txt --vdd 1.8
