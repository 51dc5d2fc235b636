#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
work=$(mkdir -p "$work" && cd "$work" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"

# yosys's abc can hang on the default temporary folder
export TMPDIR=/tmp
export HAMSTIM_ROOT=$root

# start every run from synthesis
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

start=$(date +%s)
if ! make -C "$FLOW_HOME" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
        >"$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow_wall_s = $(( $(date +%s) - start ))"

results=$work/results/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base
for needed in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log"; do
    [[ -s $needed ]] || { echo "flow: $needed is missing" >&2; exit 1; }
done

# worst slack of the routed layout at each corner
: >"$work/slack.log"
for corner in slow fast; do
    FLOW_CORNER=$corner FLOW_RESULTS=$results openroad -no_init -exit "$root/flow/slack.tcl" \
        >>"$work/slack.log" 2>&1 \
        || { cat "$work/slack.log" >&2; echo "flow: the slack report failed at $corner" >&2; exit 1; }
done
cd "$root"
python3 -m hamstim.logic flow "$work/slack.log" "$logs/5_2_route.log"
