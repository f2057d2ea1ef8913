#!/usr/bin/env bash
# Icarus reset test of pindra_ctrl from unknown state: prints unknown_outputs = N
# usage: sar_reset.sh [RTL]
exec bash "$(dirname "${BASH_SOURCE[0]}")/icarus_figure.sh" sar_reset tb/pindra_ctrl_reset_tb.sv unknown_outputs "$@"
