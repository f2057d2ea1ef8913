#!/usr/bin/env bash
# Self-checking bench of pindra_ctrl in Icarus: prints failures = N
# usage: sar_bench.sh [RTL]
exec bash "$(dirname "${BASH_SOURCE[0]}")/icarus_figure.sh" sar_bench tb/pindra_ctrl_tb.sv failures "$@"
