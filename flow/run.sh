#!/usr/bin/env bash
set -u -o pipefail
FLOW_DIR=$(cd "$(dirname "$0")" && pwd)
ROOT_DIR=$(cd "$FLOW_DIR/.." && pwd)
WORK=${SIGNOFF_DIR:-$ROOT_DIR/build/flow}
ORFS_WORK=$WORK/orfs
PLATFORM_DIR=${FLOW_HOME:-}/platforms/ihp-sg13g2
KIT_DRC=${PDK_ROOT:-}/ihp-sg13g2/libs.tech/klayout/tech/drc

fail() {
    echo "flow: $*" >&2
    exit 1
}

for tool in make yosys openroad sta klayout python3; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
[ -d "$PLATFORM_DIR" ] || fail "no ihp-sg13g2 platform under FLOW_HOME (${FLOW_HOME:-unset})"
[ -f "$KIT_DRC/ihp-sg13g2.drc" ] || fail "no kit DRC deck under PDK_ROOT (${PDK_ROOT:-unset})"

# A stale result must never be judged again, so every run starts empty.
rm -rf "$ORFS_WORK" "$WORK/sta" "$WORK/drc"
mkdir -p "$ORFS_WORK" "$WORK/sta" "$WORK/drc"

# STOCK FLOW
make -C "$FLOW_HOME" DESIGN_CONFIG="$FLOW_DIR/config.mk" WORK_HOME="$ORFS_WORK" NUM_CORES=1 finish \
    > "$WORK/orfs.log" 2>&1 || { tail -30 "$WORK/orfs.log" >&2; fail "the flow stopped; see $WORK/orfs.log"; }

RESULTS=$ORFS_WORK/results/ihp-sg13g2/kalmod_logic/base
LOGS=$ORFS_WORK/logs/ihp-sg13g2/kalmod_logic/base
for file in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
    [ -s "$RESULTS/$file" ] || fail "the flow left no $file"
done

# ROUTER VIOLATIONS
route_violations=$(python3 -c '
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
' "$LOGS/5_2_route.json") || fail "no violation count in $LOGS/5_2_route.json"
[ "$route_violations" -eq 0 ] || fail "the detailed router left $route_violations violations"

# TIMING
# Each corner in a session of its own, with the routed parasitics.
declare -A setup hold
for corner in slow fast; do
    case $corner in
        slow) lib=$PLATFORM_DIR/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$PLATFORM_DIR/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    log=$WORK/sta/$corner.log
    KALMOD_CORNER=$corner KALMOD_LIB=$lib KALMOD_RESULTS=$RESULTS KALMOD_SDC=$FLOW_DIR/constraint.sdc \
        sta -no_init -no_splash -exit "$FLOW_DIR/sta.tcl" > "$log" 2>&1 || fail "OpenSTA failed at $corner; see $log"
    if grep -Eq '^(Error|\[ERROR)' "$log"; then
        fail "OpenSTA reported an error at $corner; see $log"
    fi
    if grep -Eq '^Warning: There|No clocks have been defined' "$log"; then
        fail "incomplete constraints at $corner; see $log"
    fi
    # The clock tree's dummy loads drive nothing, so only they may lack parasitics.
    if ! grep -q '^Found [0-9]* unannotated drivers' "$log" || ! grep -q '^Found 0 partially unannotated drivers' "$log" \
            || sed -n '/^Found [0-9]* unannotated drivers/,/^Found/p' "$log" | grep -Ev '^Found|^ clkload[0-9]+/' | grep -q .; then
        fail "nets without routed parasitics at $corner; see $log"
    fi
    if grep -Eq '\(VIOLATED\)' "$log"; then
        fail "slew, capacitance or fanout violations at $corner; see $log"
    fi
    setup[$corner]=$(awk -v c="$corner" '$1 == "kalmod" && $2 == "setup" && $3 == c {print $4}' "$log")
    hold[$corner]=$(awk -v c="$corner" '$1 == "kalmod" && $2 == "hold" && $3 == c {print $4}' "$log")
    for value in "${setup[$corner]}" "${hold[$corner]}"; do
        [[ $value =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no slack read at $corner; see $log"
    done
done

# KIT DRC
# The kit's main deck on one thread; flat mode is the quicker one on a small block.
drc_log=$WORK/drc/main.log
drc_report=$WORK/drc/main.lyrdb
klayout -b -r "$KIT_DRC/ihp-sg13g2.drc" -rd input="$RESULTS/6_final.gds" -rd topcell=kalmod_logic \
    -rd report="$drc_report" -rd log="$WORK/drc/deck.log" -rd run_mode=flat -rd threads=1 \
    > "$drc_log" 2>&1 || fail "KLayout DRC failed; see $drc_log"
grep -q "tables 'main' completed" "$drc_log" || fail "the DRC deck did not run to its end; see $drc_log"
drc_errors=$(python3 -c '
import sys
import xml.etree.ElementTree as ElementTree
root = ElementTree.parse(sys.argv[1]).getroot()
if root.findtext("top-cell") != "kalmod_logic" or root.find("items") is None:
    sys.exit("no report on kalmod_logic")
print(len(root.findall("items/item")))
' "$drc_report") || fail "no DRC report read from $drc_report"

# FIGURES
python3 - "${setup[slow]}" "${setup[fast]}" "${hold[slow]}" "${hold[fast]}" "$drc_errors" <<'EOF'
import sys
setup_slow, setup_fast, hold_slow, hold_fast, drc = sys.argv[1:]
print(f"setup_slack_ns = {min(float(setup_slow), float(setup_fast)):.3f}")
print(f"hold_slack_ns = {min(float(hold_slow), float(hold_fast)):.3f}")
print(f"drc_errors = {int(drc)}")
EOF
echo "flow: setup slack slow ${setup[slow]} fast ${setup[fast]} ns, hold slack slow ${hold[slow]} fast ${hold[fast]} ns" >&2
times >&2
