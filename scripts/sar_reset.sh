#!/usr/bin/env bash
# Icarus reset test of pindra_ctrl from unknown state: prints unknown_outputs = N
# usage: sar_reset.sh [RTL], run from anywhere; builds in $SIGNOFF_DIR or build/sar_reset
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
rtl=${1:-$root/rtl/pindra_ctrl.sv}
work=${SIGNOFF_DIR:-$root/build/sar_reset}

[[ -f $rtl ]] || { echo "sar_reset: no RTL at $rtl" >&2; exit 1; }
mkdir -p "$work"

iverilog -g2012 -o "$work/pindra_ctrl_reset_tb.vvp" "$root/tb/pindra_ctrl_reset_tb.sv" "$rtl"
vvp -n "$work/pindra_ctrl_reset_tb.vvp" > "$work/sar_reset.log"

grep -v '^unknown_outputs = ' "$work/sar_reset.log" || true
lines=$(grep -cE '^unknown_outputs = [0-9]+$' "$work/sar_reset.log" || true)
last=$(tail -n 1 "$work/sar_reset.log")
if [[ $lines != 1 || ! $last =~ ^unknown_outputs\ =\ [0-9]+$ ]]; then
  echo "sar_reset: no single unknown_outputs line in $work/sar_reset.log" >&2
  exit 1
fi
echo "$last"
