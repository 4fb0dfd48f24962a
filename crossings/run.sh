#!/usr/bin/env bash
# Khaviq crossing runs
set -euo pipefail
cd "$(dirname "$0")/.."

config=crossings/khaviq_crossings.toml
benches=${BENCHES:-fullscale loop powerdown vccdoff compliance dac}
out=build/crossings
runs=${RUNS:-$out}

# Extract the drawn array once
echo "crossings: extracting the array"
signoff extract signoff/khaviq_array.toml khaviq_array --out "$out/extract" --to "$out/extracted"
mkdir -p "$runs"

# Each resistor factor with the crossings that use it
declare -A corners=(
    [0.87]="ff_hot_lowv,ss_hot,ff_hot_rhigh,ff_hot_rlow,sf_hot_lowv,sf_hot_highv,fs_hot_lowv,fs_hot_highv"
    [1.0]="tt_lowv,tt_rhigh,tt_rlow,ss_cold"
    [1.12]="ff_cold_lowv,ss_cold_rhigh,ss_cold_rlow,sf_cold_lowv,sf_cold_highv,fs_cold_lowv,fs_cold_highv"
)
cells=$(sed -n 's/^cells = \[\(.*\)\]/\1/p' "$config" | tr -d '",')
status=0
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

    # Run every factor even when one run fails, and fail at the end
    # shellcheck disable=SC2086
    signoff sim "$config" $benches -D rtc=$rtc --corner "$selected" --samples 0 -j "${JOBS:-6}" \
        --out "$runs/run$rtc" | tee "$runs/run$rtc.log" || status=1
done
echo "crossings: figures in $runs/run*/spec/values.csv"
exit $status
