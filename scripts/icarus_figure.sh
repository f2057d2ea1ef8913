#!/usr/bin/env bash
# Runs a testbench of pindra_ctrl in Icarus and prints its one figure line
# usage: icarus_figure.sh NAME TESTBENCH FIGURE [RTL]; builds in $SIGNOFF_DIR or build/NAME
set -euo pipefail

name=$1
bench=$2
figure=$3
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
rtl=${4:-$root/rtl/pindra_ctrl.sv}
work=${SIGNOFF_DIR:-$root/build/$name}

[[ -f $rtl ]] || { echo "$name: no RTL at $rtl" >&2; exit 1; }
[[ -f $root/$bench ]] || { echo "$name: no testbench at $root/$bench" >&2; exit 1; }
mkdir -p "$work"

iverilog -g2012 -o "$work/$name.vvp" "$root/$bench" "$rtl"
vvp -n "$work/$name.vvp" > "$work/$name.log"

# the figure must be printed exactly once, as the bench's last line
grep -v "^$figure = " "$work/$name.log" || true
lines=$(grep -cE "^$figure = [0-9]+$" "$work/$name.log" || true)
last=$(tail -n 1 "$work/$name.log")
if [[ $lines != 1 || ! $last =~ ^$figure\ =\ [0-9]+$ ]]; then
  echo "$name: no single $figure line in $work/$name.log" >&2
  exit 1
fi
echo "$last"
