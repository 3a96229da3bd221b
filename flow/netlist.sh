#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:-$root/build/sequencer}")
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell

mkdir -p "$out"
rm -f "$out/rebeq_sequencer.v" "$out/rebeq_sequencer.spice"

cd "$root"
SEQUENCER_OUT=$out yosys -q -l "$out/synth.log" -c flow/synth.tcl
/usr/bin/python3 flow/netlist_spice.py "$out/rebeq_sequencer.v" \
  "$cells/spice/sg13g2_stdcell.spice" "$cells/verilog/sg13g2_stdcell.v" \
  "$out/rebeq_sequencer.spice"
