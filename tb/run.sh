#!/usr/bin/env bash
# Usage: tb/run.sh logic|reset   (Icarus; prints the bench's figures, exits non-zero if it can't run)
set -euo pipefail
cd "$(dirname "$0")/.."

case "${1:-}" in
  logic) top=nctl_tb; figure=failures ;;
  reset) top=nctl_reset_tb; figure=unknown_outputs ;;
  *) echo "usage: tb/run.sh logic|reset" >&2; exit 2 ;;
esac

work="${SIGNOFF_DIR:-build/tb}"
mkdir -p "$work"
log="$work/$top.log"

# the bench goes first so that its timescale covers the RTL
iverilog -g2012 -Wall -Wno-timescale -o "$work/$top.vvp" "tb/$top.sv" rtl/nctl.sv
vvp -n "$work/$top.vvp" | tee "$log"

# a bench that stopped early has no figure line: that is a failure to run, not a zero
grep -Eq "^$figure = [0-9]+$" "$log" || { echo "tb/run.sh: $top printed no '$figure = K'" >&2; exit 1; }
