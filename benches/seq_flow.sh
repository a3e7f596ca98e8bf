#!/usr/bin/env bash
set -euo pipefail
export TMPDIR=/tmp

fail() {
  echo "seq_flow: $*" >&2
  exit 1
}

# PATHS
root=$(cd "$(dirname "$0")/.." && pwd)
config=$root/flow/insera_seq/config.mk
sdc=$root/flow/insera_seq/constraint.sdc
liberty=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow_liberty=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib
fast_liberty=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib
run=$(realpath -m "${SIGNOFF_DIR:-$root/build/seq_flow}")
work=$run/orfs
results=$work/results/sky130hd/insera_seq/base
logs=$work/logs/sky130hd/insera_seq/base

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow"
for tool in make yosys openroad python3; do
  command -v $tool >/dev/null || fail "$tool is not on PATH"
done
for file in "$config" "$sdc" "$slow_liberty" "$fast_liberty"; do
  [ -f "$file" ] || fail "$file is missing"
done

# FLOW
start=$SECONDS
rm -rf "$work" "$run/timing.tcl" "$run/timing.log"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" finish >"$run/flow.log" 2>&1; then
  tail -n 30 "$run/flow.log" >&2
  fail "the flow failed, see $run/flow.log"
fi
flow_seconds=$((SECONDS - start))

# ROUTING VIOLATIONS
route_metrics=$logs/5_2_route.json
[ -f "$route_metrics" ] || fail "$route_metrics is missing"
route_violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' "$route_metrics") \
  || fail "no violation count in $route_metrics"
[[ "$route_violations" =~ ^[0-9]+$ ]] || fail "violation count '$route_violations' in $route_metrics is not a count"

# TIMING
for file in "$results/6_final.odb" "$results/6_final.spef"; do
  [ -f "$file" ] || fail "$file is missing"
done
cat >"$run/timing.tcl" <<EOF
define_corners slow fast
read_liberty -corner slow $slow_liberty
read_liberty -corner fast $fast_liberty
read_db $results/6_final.odb
read_sdc $sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

check_setup -verbose
foreach corner {slow fast} {
  report_checks -corner \$corner -path_delay max -format full_clock_expanded -digits 3
  report_checks -corner \$corner -path_delay min -format full_clock_expanded -digits 3
}

# Worst over both corners, as OpenSTA finds it
foreach {name flag} {setup_slack -max hold_slack -min} {
  set slack [sta::worst_slack \$flag]
  if {abs(\$slack) > 1e3} {
    error "no timed path for \$name"
  }
  puts [format "%s = %.3f" \$name \$slack]
}
EOF
openroad -no_init -no_splash -exit -threads 2 "$run/timing.tcl" >"$run/timing.log" 2>&1 \
  || fail "OpenROAD timing failed, see $run/timing.log"
if grep -E '^(Error|\[ERROR)' "$run/timing.log" >&2; then
  fail "OpenROAD timing reported errors"
fi

setup_slack=$(sed -n 's/^setup_slack = \(-\?[0-9]\+\.[0-9]\+\)$/\1/p' "$run/timing.log")
hold_slack=$(sed -n 's/^hold_slack = \(-\?[0-9]\+\.[0-9]\+\)$/\1/p' "$run/timing.log")
[ -n "$setup_slack" ] && [ "$(wc -l <<<"$setup_slack")" -eq 1 ] || fail "no single setup slack in $run/timing.log"
[ -n "$hold_slack" ] && [ "$(wc -l <<<"$hold_slack")" -eq 1 ] || fail "no single hold slack in $run/timing.log"

echo "Flow and timing took $((SECONDS - start)) s, the flow $flow_seconds s."
echo "setup_slack = $setup_slack"
echo "hold_slack = $hold_slack"
echo "route_violations = $route_violations"
