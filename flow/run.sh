#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/tia_cal/base
logs=$work/logs/sky130hd/tia_cal/base
reports=$work/reports/sky130hd/tia_cal/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
  echo "flow: $*" >&2
  exit 1
}

# route and check
# the flow's lvs target fails as installed, so no lvs is run here
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish drc \
  > "$work/flow.log" 2>&1 || fail "the flow failed, see build/flow/flow.log"
for file in "$results/6_final.v" "$results/6_final.spef" "$logs/5_2_route.json" "$reports/6_drc_count.rpt"; do
  [ -s "$file" ] || fail "missing $file"
done

# routing drc, antenna nets and klayout drc markers
violations=$(python3 - "$logs/5_2_route.json" "$reports/6_drc_count.rpt" <<'PYTHON'
import json, sys
metrics = json.load(open(sys.argv[1]))
routing = metrics["detailedroute__route__drc_errors"]
antenna = metrics["detailedroute__antenna__violating__nets"]
layout = int(open(sys.argv[2]).read().split()[0])
print(int(routing) + int(antenna) + layout)
PYTHON
) || fail "cannot read the violation counts"

# sta, one corner a session
sta_session() {
  local name=$1 liberty=$2
  cat > "$work/sta_$name.tcl" <<TCL
read_liberty $liberty
read_verilog $results/6_final.v
link_design tia_cal
read_sdc $root/flow/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -group_path_count 5 -digits 3
report_power -digits 6
TCL
  sta -no_init -no_splash -exit "$work/sta_$name.tcl" > "$work/sta_$name.log" 2>&1 \
    || fail "sta failed at $name, see build/flow/sta_$name.log"
}

number() {
  local value
  value=$(awk "$2" "$work/sta_$1.log")
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no figure in build/flow/sta_$1.log for $2"
  echo "$value"
}

sta_session slow "$libs/sky130_fd_sc_hd__ss_100C_1v60.lib"
sta_session fast "$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib"
sta_session leakage "$libs/sky130_fd_sc_hd__ff_100C_1v95.lib"

setup_slow=$(number slow '/^worst slack max/ {print $4}')
setup_fast=$(number fast '/^worst slack max/ {print $4}')
hold_slow=$(number slow '/^worst slack min/ {print $4}')
hold_fast=$(number fast '/^worst slack min/ {print $4}')
leakage_w=$(number leakage '/^Total / {print $4}')

echo "violations = $violations"
awk -v a="$setup_slow" -v b="$setup_fast" 'BEGIN {print "setup_slack_ns = " (a < b ? a : b)}'
awk -v a="$hold_slow" -v b="$hold_fast" 'BEGIN {print "hold_slack_ns = " (a < b ? a : b)}'
awk -v watts="$leakage_w" 'BEGIN {printf "logic_leakage_ua = %.4g\n", watts / 1.95 * 1e6}'
