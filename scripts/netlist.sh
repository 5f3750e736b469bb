#!/usr/bin/env bash
set -euo pipefail

if [[ $# -lt 1 || $# -gt 2 ]]; then
  echo "usage: $0 CELL [OUTDIR]" >&2
  exit 2
fi

cell=$1
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
outdir=${2:-$root/build/cells}
schematic=$root/cells/$cell/$cell.sch
symbol=$root/cells/$cell/$cell.sym
rcfile=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/xschem/xschemrc

fail() {
  echo "netlist.sh: $cell: $*" >&2
  exit 1
}

# INPUTS
[[ $cell =~ ^[A-Za-z0-9_]+$ ]] || fail "not a cell name"
for file in "$schematic" "$symbol" "$rcfile"; do
  [[ -f $file ]] || fail "missing $file"
done
command -v xschem >/dev/null || fail "xschem is not on PATH"

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
log=$scratch/xschem.log
netlist=$scratch/$cell.spice

# NETLIST
# The kit's rc opens a TCP port for a waveform viewer, which a batch run has no use for, so it is cleared.
# The top cell is written as a .subckt in the pin order of its symbol, with the kit's lvs_format lines.
# cells/ goes on the symbol path, so that a cell built from other cells names them as CELL/CELL.sym.
# Each run gets its own HOME, because xschem creates ~/.xschem at start-up and two parallel runs
# in a new HOME race to create it.
if ! (cd "$scratch" && env -u DISPLAY HOME="$scratch" PDK=sky130A xschem -n -s -q -x -r \
      --rcfile "$rcfile" \
      --tcl "set bespice_listen_port {}; set top_is_subckt 1; set lvs_netlist 1; append XSCHEM_LIBRARY_PATH :$root/cells" \
      -o "$scratch" -N "$cell.spice" "$schematic" >"$log" 2>&1); then
  cat "$log" >&2
  fail "xschem failed"
fi

# CHECKS
# xschem exits with 0 when a symbol is missing and leaves a comment in place of the device.
if grep -E 'Symbol not found|unable to open|Error' "$log" >&2; then
  fail "xschem reported errors"
fi
[[ -s $netlist ]] || fail "xschem wrote no netlist"
if grep -n 'IS MISSING' "$netlist" >&2; then
  fail "netlist has missing devices"
fi
[[ $(grep -c "^\.subckt $cell\b" "$netlist") -eq 1 ]] || fail "netlist has no .subckt $cell"
[[ $(grep -c '^\.ends' "$netlist") -eq $(grep -c '^\.subckt ' "$netlist") ]] || fail "netlist has a .subckt with no .ends"

mkdir -p "$outdir"
cp "$netlist" "$outdir/$cell.spice"
echo "$outdir/$cell.spice"
