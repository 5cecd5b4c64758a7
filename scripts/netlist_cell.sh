#!/bin/sh
# Netlist one xschem leaf cell as a .subckt.
# xschem drops a cell's parameters from the .subckt line when the cell is the top level, so we
# netlist it through a wrapper that holds one instance of its symbol and keep only its .subckt.
set -eu
cell=$1
out=$2
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(dirname "$out")/wrap_$cell
mkdir -p "$work" "${HOME:?}/.xschem"
printf 'v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\nC {%s.sym} 0 0 0 0 {name=x1}\n' "$cell" > "$work/wrap.sch"
xschem -n -s -q -x --rcfile "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" \
  --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$root/xschem" \
  -o "$work" -N wrap.spice "$work/wrap.sch" > "$work/xschem.log" 2>&1 || true

# xschem exits non-zero on the wrapper's open pins, so judge it by what it wrote
awk -v cell="$cell" '
  tolower($1) == ".subckt" && $2 == cell { on = 1 }
  on { print }
  on && tolower($1) == ".ends" { done = 1; exit }
  END { if (!done) exit 1 }' "$work/wrap.spice" > "$out.tmp" || {
  echo "netlist_cell: no .subckt $cell in the xschem netlist, see $work/xschem.log" >&2
  rm -f "$out.tmp"
  exit 1
}
mv "$out.tmp" "$out"
