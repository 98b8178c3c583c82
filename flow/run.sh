#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow/run}
flow=(make -C "$work" -f "${FLOW_HOME:?}/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=1)

# Yosys's abc can hang on a long TMPDIR where TERM is unset or dumb.
export TMPDIR=/tmp

fail() {
    echo "$*" >&2
    exit 1
}

# FLOW
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
if ! "${flow[@]}" finish drc > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow failed (log in $work/flow.log)"
fi

base=ihp-sg13g2/bedra_correction/base
logs=$work/logs/$base
reports=$work/reports/$base
results=$work/results/$base
for file in "$logs/5_2_route.json" "$logs/6_report.json" "$reports/5_route_drc.rpt" \
            "$reports/6_finish.rpt" "$reports/6_drc.lyrdb" "$results/6_final.sdc"; do
    [[ -f $file ]] || fail "missing report: $file"
done

# DERATE
# The final timing reads the SDC that the flow wrote last, so the derates must have reached it.
grep -q '^set_timing_derate -early 0.95' "$results/6_final.sdc" || fail "no early derate in $results/6_final.sdc"
grep -q '^set_timing_derate -late 1.05' "$results/6_final.sdc" || fail "no late derate in $results/6_final.sdc"

# METRICS
metric() {
    python3 - "$1" "$2" <<'EOF'
import json, sys
value = json.load(open(sys.argv[1])).get(sys.argv[2])
if not isinstance(value, (int, float)) or isinstance(value, bool):
    sys.exit(f"no number for {sys.argv[2]} in {sys.argv[1]}")
print(value)
EOF
}

route_drc=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
antennas=$(metric "$logs/5_2_route.json" detailedroute__antenna__violating__nets)
electrical=0
for check in max_slew max_cap max_fanout; do
    count=$(metric "$logs/6_report.json" "finish__timing__drv__$check")
    electrical=$((electrical + count))
done
cells=$(metric "$logs/6_report.json" finish__design__instance__count__stdcell)
area=$(metric "$logs/6_report.json" finish__design__instance__area__stdcell)

# LAYOUT DRC
# Density rules hold over the whole die after fill, which the converter's top level adds, so they
# are counted apart.
read -r layout_drc density < <(python3 - "$reports/6_drc.lyrdb" <<'EOF'
import re, sys
import xml.etree.ElementTree as ET
database = ET.parse(sys.argv[1]).getroot()
about = {c.findtext("name"): c.findtext("description") or "" for c in database.iter("category")}
counts = [0, 0]
for item in database.iter("item"):
    name = item.findtext("category").strip("'")
    counts[bool(re.search("density|coverage ratio", about.get(name, ""), re.I))] += 1
print(*counts)
EOF
)

# TIMING AT EACH CORNER
"${flow[@]}" run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=corners > /dev/null 2>&1 \
    || fail "the timing run failed (log in $logs/corners.log)"
slack() {
    local value
    value=$(sed -n "s/^$1 = \(-\?[0-9.]\+\)$/\1/p" "$logs/corners.log")
    [[ -n $value ]] || fail "no $1 in $logs/corners.log"
    echo "$value"
}
setup_slow=$(slack setup_slack_slow_ns)
setup_fast=$(slack setup_slack_fast_ns)
hold_slow=$(slack hold_slack_slow_ns)
hold_fast=$(slack hold_slack_fast_ns)

# POWER
# The flow reports power at each of its corners with its default activity.
power=$(awk '/^Corner: slow/ { found = 1 } found && /^Total/ { print $5 * 1000; exit }' "$reports/6_finish.rpt")
[[ $power =~ ^[0-9.e+-]+$ ]] || fail "no power at the slow corner in $reports/6_finish.rpt"

# FIGURES
min() {
    awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'
}
echo "route_drc = $route_drc"
echo "antenna_nets = $antennas"
echo "electrical = $electrical"
echo "layout_drc = $layout_drc"
echo "density_rules = $density"
echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
echo "cells = $cells"
echo "cell_area_um2 = $area"
echo "power_slow_mw = $power"
echo "violations = $((route_drc + antennas + electrical + layout_drc))"
echo "setup_slack_ns = $(min "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(min "$hold_slow" "$hold_fast")"
