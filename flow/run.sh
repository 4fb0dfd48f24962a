#!/usr/bin/env bash
# Sequencer flow run
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
orfs=(make -C "$flow_home" -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" FLOW_VARIANT=base)

# Pick the thread count and the scratch folder
cores=$(nproc)
(( cores > 4 )) && cores=4
export TMPDIR=/tmp

# Start from an empty run so that every report is this run's own
rm -rf "$work"/{logs,objects,reports,results}

# Run the stock flow to the final report
echo "flow: ORFS on khaviq_seq in $work with $cores threads"
"${orfs[@]}" NUM_CORES="$cores" OR_SEED=42 finish

# Report power at the typical and fast hot corners
echo "flow: power of the routed design"
"${orfs[@]}" NUM_CORES=1 run RUN_SCRIPT="$root/flow/power.tcl" RUN_LOG_NAME_STEM=7_power

# Read the figures from the reports
echo "flow: figures"
python3 "$root/flow/figures.py" "$work"
