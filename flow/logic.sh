#!/usr/bin/env bash
# ==================================================================================================
# logic.sh    Trim register: stock flow, slack report, SPICE netlist
# ==================================================================================================
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
WORK=$ROOT/build/logic
RES=$WORK/results/ihp-sg13g2/dalgem_trim/base
CORES=${NUM_CORES:-2}                         # the machine is shared
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}  # the stock flow, never written
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
for tool in make openroad yosys klayout python3; do
    command -v "$tool" > /dev/null || { echo "logic.sh: $tool is missing" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "logic.sh: no stock flow in $FLOW_HOME" >&2; exit 1; }
[ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "logic.sh: no ihp-sg13g2 kit in $PDK_ROOT" >&2; exit 1; }
export TMPDIR=/tmp                            # yosys and abc scratch

# --- flow, from a clean work folder ---------------------------------------------------------------
mkdir -p "$WORK"
rm -f "$WORK/slack.rpt" "$WORK/flow_time.txt"
start=$(date +%s)
FLOW=(-C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK")
make "${FLOW[@]}" clean_all
make "${FLOW[@]}" NUM_CORES="$CORES" finish
wall=$(( $(date +%s) - start ))
for f in 6_final.odb 6_final.v 6_final.sdc 6_final.spef 6_final.gds; do
    [ -s "$RES/$f" ] || { echo "logic.sh: the flow left no $f" >&2; exit 1; }
done
printf 'flow_wall_s = %d\nnum_cores = %d\n' "$wall" "$CORES" > "$WORK/flow_time.txt"

# --- slack, one corner a session ------------------------------------------------------------------
for corner in slow fast; do
    log=$WORK/slack_$corner.log
    DALGEM_CORNER=$corner DALGEM_RESULTS=$RES DALGEM_REPORT=$WORK/slack.rpt \
        openroad -no_init -no_splash -exit "$ROOT/flow/slack.tcl" > "$log" 2>&1 \
        || { echo "logic.sh: slack.tcl failed at $corner, see $log" >&2; exit 1; }
done

# --- SPICE of the routed netlist ------------------------------------------------------------------
python3 "$ROOT/flow/spice.py" "$RES/6_final.v" "$WORK/dalgem_trim.sp"
echo "logic.sh: flow ${wall} s on $CORES cores; $WORK/slack.rpt, $WORK/dalgem_trim.sp"
