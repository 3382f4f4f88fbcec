#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

iverilog -g2012 -o "$work/sequencer_tb.vvp" "$root/tb/sequencer_tb.sv" "$root/rtl/sequencer.sv"
vvp -n "$work/sequencer_tb.vvp"
