#!/usr/bin/env bash
# Khaviq crossing runs
set -euo pipefail
cd "$(dirname "$0")/.."

config=crossings/khaviq_crossings.toml
benches=${BENCHES:-fullscale loop powerdown vccdoff dac}
out=build/crossings

# Extract the drawn array once
echo "crossings: extracting the array"
signoff extract signoff/khaviq_array.toml khaviq_array --out "$out/extract" --to "$out/extracted"

# Each resistor factor with the crossings that use it
declare -A corners=(
    [0.87]="ff_hot_lowv,ss_hot,ff_hot_rhigh,ff_hot_rlow"
    [1.0]="tt_lowv,tt_rhigh,tt_rlow,ss_cold"
    [1.12]="ff_cold_lowv,ss_cold_rhigh,ss_cold_rlow"
)
cells=$(sed -n 's/^cells = \[\(.*\)\]/\1/p' "$config" | tr -d '",')
for rtc in 0.87 1.0 1.12; do
    # ss_cold is the sign-off corner, run here only for the slowest steps
    selected=${CORNERS:-${corners[$rtc]%,ss_cold}}
    selected=$(comm -12 <(tr , '\n' <<<"$selected" | sort) <(tr , '\n' <<<"${corners[$rtc]}" | sort) | paste -sd,)
    [ -n "$selected" ] || continue

    # Copy the netlists with every res_xhigh_po length scaled by rtc
    echo "crossings: resistor factor $rtc at $selected"
    folder=$out/rtc$rtc
    mkdir -p "$folder/xschem"
    for cell in $cells; do
        perl -pe "s/(res_xhigh_po_\w+ [lL]=)([0-9.]+)/\$1.(\$2*$rtc)/ge" \
            "build/xschem/$cell.spice" > "$folder/xschem/$cell.spice"
    done
    perl -pe "s/(res_xhigh_po_\w+ [lL]=)([0-9.]+)/\$1.(\$2*$rtc)/ge" \
        "$out/extracted/khaviq_array.spice" > "$folder/khaviq_array.spice"

    # shellcheck disable=SC2086
    signoff sim "$config" $benches -D rtc=$rtc --corner "$selected" --samples 0 -j "${JOBS:-6}" \
        --out "$out/run$rtc" | tee "$out/run$rtc.log"
done
echo "crossings: figures in $out/run*/spec/values.csv"
