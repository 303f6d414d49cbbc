#!/usr/bin/env bash
# netlist.sh: one leaf schematic to a SPICE subcircuit
#
# xschem writes a top-level schematic without its parameters, so the cell is
# netlisted as the child of a one-instance wrapper and its subcircuit cut out.
set -euo pipefail

cell=$1
out=$2
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

mkdir -p "${HOME:-/tmp}/.xschem" "$(dirname "$out")"
cat > "$work/wrap_$cell.sch" <<SCH
v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {$cell.sym} 0 0 0 0 {name=x1}
SCH

xschem -n -s -q -x --rcfile "$here/xschemrc" --tcl "set netlist_dir $work" \
  "$work/wrap_$cell.sch" > "$work/xschem.log" 2>&1 || true

awk -v c="$cell" 'tolower($1) == ".subckt" && $2 == c {keep = 1} keep && !/^\*\*/ {print} keep && tolower($1) == ".ends" {exit}' \
  "$work/wrap_$cell.spice" > "$work/$cell.spice" 2>/dev/null || true
if ! grep -qi '^\.ends' "$work/$cell.spice" || ! grep -q '^[NCRXnxcr]' "$work/$cell.spice"; then
  echo "netlist.sh: no subcircuit $cell from xschem" >&2
  cat "$work/xschem.log" >&2
  exit 1
fi
{ echo "* $cell: netlisted by xschem/netlist.sh from xschem/$cell.sch"; cat "$work/$cell.spice"; } > "$out"
