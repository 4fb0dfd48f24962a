#!/usr/bin/env bash
# Khaviq crossing runs
set -euo pipefail
cd "$(dirname "$0")/.."

config=crossings/khaviq_crossings.toml
benches=${BENCHES:-fullscale loop powerdown vccdoff dac}
out=build/crossings

# Copy the leaf netlists with res_xhigh_po lengths scaled by rtc
echo "crossings: scaling resistor lengths"
mkdir -p "$out/xschem"
cells=$(sed -n 's/^cells = \[\(.*\)\]/\1/p' "$config" | tr -d '",')
for cell in $cells; do
    sed -E 's/(sky130_fd_pr__res_xhigh_po_0p35 L=)([0-9.]+)/\1{\2*rtc}/' \
        "build/xschem/$cell.spice" > "$out/xschem/$cell.spice"
done

# Run every bench at every crossing
echo "crossings: $benches"
# shellcheck disable=SC2086
signoff sim "$config" $benches --samples 0 -j "${JOBS:-6}" --out "$out/run" | tee "$out/run.log"
echo "crossings: figures in $out/run/spec/values.csv"
