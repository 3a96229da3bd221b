#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
test=${1:-all}
work=$(realpath -m "${2:-${SIGNOFF_DIR:-$root/build/sequencer/tb}}")
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
kit=("$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v")

mkdir -p "$work"
cd "$root"

# Run one compiled bench and require its figure line, so that a bench that
# stops early never reads as a pass.
simulate() {
  local name=$1 figure=$2
  shift 2
  # Icarus skips the kit models' edge paths under ifnone and says so for each.
  iverilog -g2012 -o "$work/$name.vvp" "$@" 2> >(grep -v "sorry: ifnone" >&2)
  vvp -n "$work/$name.vvp" | tee "$work/$name.log"
  if ! grep -Eq "^$figure = [0-9]+$" "$work/$name.log"; then
    echo "error: $name printed no $figure" >&2
    exit 1
  fi
}

bench() {
  simulate sequencer_tb failures -s rebeq_sequencer_tb \
    tb/rebeq_sequencer_tb.sv rtl/rebeq_sequencer.sv model/rebeq_model.sv "${kit[@]}"
}

# The reset test runs on the RTL and on the netlist synthesised from it.
reset() {
  echo "rtl:"
  simulate reset_rtl unknown_outputs -s rebeq_sequencer_reset_tb \
    tb/rebeq_sequencer_reset_tb.sv rtl/rebeq_sequencer.sv "${kit[@]}"
  flow/netlist.sh "$work/netlist"
  echo "gate level:"
  simulate reset_gates unknown_outputs -s rebeq_sequencer_reset_tb -DGATE_LEVEL \
    tb/rebeq_sequencer_reset_tb.sv "$work/netlist/rebeq_sequencer.v" "${kit[@]}"
}

case $test in
  all) bench; reset ;;
  bench) bench ;;
  reset) reset ;;
  *)
    echo "unknown test $test" >&2
    exit 2
    ;;
esac
