#!/usr/bin/env bash
# Self-checking bench of pindra_ctrl in Icarus: prints failures = N
# usage: sar_bench.sh [RTL], run from anywhere; builds in $SIGNOFF_DIR or build/sar_bench
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
rtl=${1:-$root/rtl/pindra_ctrl.sv}
work=${SIGNOFF_DIR:-$root/build/sar_bench}

[[ -f $rtl ]] || { echo "sar_bench: no RTL at $rtl" >&2; exit 1; }
mkdir -p "$work"

iverilog -g2012 -o "$work/pindra_ctrl_tb.vvp" "$root/tb/pindra_ctrl_tb.sv" "$rtl"
vvp -n "$work/pindra_ctrl_tb.vvp" > "$work/sar_bench.log"

# the figure must be printed exactly once, as the bench's last line
grep -v '^failures = ' "$work/sar_bench.log" || true
lines=$(grep -cE '^failures = [0-9]+$' "$work/sar_bench.log" || true)
last=$(tail -n 1 "$work/sar_bench.log")
if [[ $lines != 1 || ! $last =~ ^failures\ =\ [0-9]+$ ]]; then
  echo "sar_bench: no single failures line in $work/sar_bench.log" >&2
  exit 1
fi
echo "$last"
