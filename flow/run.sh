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

# sta, one corner a session
# the worst slack of each kind of check is printed as well, so that the
# recovery and removal checks on the asynchronous clears are seen to be timed
sta_session() {
  local name=$1 liberty=$2
  cat > "$work/sta_$name.tcl" <<TCL
set sta_recovery_removal_checks_enabled 1
read_liberty $liberty
read_verilog $results/6_final.v
link_design tia_cal
read_sdc $root/flow/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
foreach delay {max min} {
  foreach path_end [find_timing_paths -path_delay \$delay -group_path_count 100000 -endpoint_path_count 1] {
    set role [\$path_end check_role]
    set slack [\$path_end slack]
    if {![info exists worst(\$role)] || \$slack < \$worst(\$role)} { set worst(\$role) \$slack }
  }
}
foreach role [lsort [array names worst]] { puts "worst check \$role [sta::format_time \$worst(\$role) 4]" }
report_checks -path_delay min_max -group_path_count 5 -digits 3
report_power -digits 6
TCL
  sta -no_init -no_splash -exit "$work/sta_$name.tcl" > "$work/sta_$name.log" 2>&1 \
    || fail "sta failed at $name, see build/flow/sta_$name.log"
}

sta_session slow "$libs/sky130_fd_sc_hd__ss_100C_1v60.lib"
sta_session fast "$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib"
sta_session leakage "$libs/sky130_fd_sc_hd__ff_100C_1v95.lib"

# figures, the worst of both corners
python3 "$root/flow/figures.py" "$logs/5_2_route.json" "$reports/6_drc_count.rpt" \
  "$work/sta_slow.log" "$work/sta_fast.log" "$work/sta_leakage.log" "$logs"
