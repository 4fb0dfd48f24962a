#!/usr/bin/env bash
# Khaviq HOLD sweep at ss_cold
set -euo pipefail
cd "$(dirname "$0")/.."

holds=${HOLDS:-24 32 40}
out=build/holdsweep

# Build a copy of the sources for each HOLD and run the whole macro there
for hold in $holds; do
    copy=$out/hold_$hold
    echo "hold-sweep: HOLD = $hold in $copy"
    mkdir -p "$copy"
    rsync -a --delete --exclude build --exclude .git ./ "$copy/"
    sed -i -E "s/(parameter int HOLD += )[0-9]+/\1$hold/" "$copy/rtl/khaviq_seq.sv"
    grep -q "HOLD   = $hold" "$copy/rtl/khaviq_seq.sv" || { echo "hold-sweep: HOLD not set"; exit 1; }
    (cd "$copy" && make -s all > build.log 2>&1 \
        && signoff sim signoff/khaviq.toml dac --corner ss_cold --samples 0 > sim.log 2>&1) &
done
wait

# Collect the figures
for hold in $holds; do
    echo "HOLD = $hold"
    grep -E "^dac ss_cold" "$out/hold_$hold/sim.log" | tr ',' '\n' | grep -E "wakeup_us|ready_us|ready_error_lsb|release_peak_pct|peak_ratio|settle_after_release_us" || true
done
