#!/bin/bash
set -u

base=$1
shift
out=build/compare
xschem_run="xschem -n -s -q -x --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc"
setup=$PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl
mkdir -p "$out/base/xschem" "$out/new" "$HOME/.xschem"

# the .subckt line first, so that the port order is compared as well, then the sorted instances
lines() {
  grep -m1 '^\.subckt' "$1"
  grep -v -e '^\*' -e '^\.' -e '^+' -e '^$' "$1" | sort
}

netlist() {
  rm -f "$2/$(basename "$1" .sch).spice"
  $xschem_run --tcl 'set top_is_subckt 1; set undo_type memory' -o "$2" "$1" > /dev/null 2>&1
  test -s "$2/$(basename "$1" .sch).spice"
}

status=0
for cell in "$@"; do
  # xschem takes the port order from the symbol beside the schematic, so the base needs its own
  if ! git show "$base:xschem/$cell.sch" > "$out/base/xschem/$cell.sch" 2> /dev/null ||
     ! git show "$base:xschem/$cell.sym" > "$out/base/xschem/$cell.sym" 2> /dev/null; then
    echo "$cell: not in $base"
    status=1
    continue
  fi
  if ! netlist "$out/base/xschem/$cell.sch" "$out/base" || ! netlist "xschem/$cell.sch" "$out/new"; then
    echo "$cell: xschem wrote no netlist"
    status=1
    continue
  fi

  netgen -batch lvs "$out/base/$cell.spice $cell" "$out/new/$cell.spice $cell" "$setup" \
    "$out/$cell.lvs" > "$out/$cell.netgen.log" 2>&1
  lines "$out/base/$cell.spice" > "$out/$cell.base.txt"
  lines "$out/new/$cell.spice" > "$out/$cell.new.txt"
  devices=$(($(wc -l < "$out/$cell.new.txt") - 1))

  if ! grep -q 'Circuits match uniquely' "$out/$cell.lvs" || grep -q 'Property errors' "$out/$cell.lvs"; then
    echo "$cell: netgen finds a difference, see $out/$cell.lvs"
    status=1
  elif ! diff "$out/$cell.base.txt" "$out/$cell.new.txt" > "$out/$cell.diff"; then
    echo "$cell: $(grep -c '^[<>]' "$out/$cell.diff") netlist lines differ, see $out/$cell.diff"
    status=1
  else
    echo "$cell: $devices devices, match"
  fi
done
exit $status
