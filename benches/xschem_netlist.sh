#!/bin/bash
# Netlist the xschem leaf cells
set -e

cells="khaviq_unit khaviq_diodes khaviq_pdswitch khaviq_ota khaviq_driver khaviq_levelshift khaviq_por"

# Resolve the paths
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${PDK_ROOT:?PDK_ROOT must point at the PDK install}"
rcfile=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
mkdir -p "${1:-build/xschem}"
out=$(cd "${1:-build/xschem}" && pwd)

# Give xschem a home folder
# xschem exits 1 with no netlist when it cannot create $HOME/.xschem, so the
# folder is made here. An unset or read-only HOME is replaced by a private one.
scratch=$(mktemp -d "$out/.netlist.XXXXXX")
trap 'rm -rf "$scratch"' EXIT
if [ -z "$HOME" ] || ! mkdir -p "$HOME/.xschem" 2>/dev/null; then
    export HOME=$scratch/home
    mkdir -p "$HOME/.xschem"
fi
echo "xschem home: $HOME"

# Netlist each cell into the scratch folder
# The undo buffer is kept in memory because runs started together with the
# default disk buffer can crash on exit after writing their netlist.
for cell in $cells; do
    echo "netlisting $cell"
    if ! xschem -n -s -q -x -r --rcfile "$rcfile" --tcl 'set undo_type memory' \
        -o "$scratch" -N "$cell.spice" "$root/xschem/$cell.sch" \
        > "$scratch/$cell.log" 2>&1 < /dev/null; then
        cat "$scratch/$cell.log"
        echo "xschem failed on $cell" >&2
        exit 1
    fi
    if ! grep -q "^\*\*\.subckt $cell " "$scratch/$cell.spice"; then
        cat "$scratch/$cell.log"
        echo "no netlist for $cell" >&2
        exit 1
    fi
done

# Move the netlists into place
# Each file is renamed whole to keep runs that share a folder from reading a
# partly written netlist.
for cell in $cells; do
    mv -f "$scratch/$cell.spice" "$out/$cell.spice"
    echo "wrote $out/$cell.spice"
done
