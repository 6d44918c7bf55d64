#!/bin/sh
# Controller through the stock ORFS flow, with its timing and layout figures
set -eu

root=$(pwd)
run=${SIGNOFF_DIR:-build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
log=$run/flow.log
: >"$log"

export CUPCHOP_ROOT="$root"

# yosys-abc scratch
export TMPDIR=/tmp

fail() {
  echo "flow: $*" >&2
  exit 1
}

orfs() {
  make -C "$flow_home" --no-print-directory FLOW_HOME="$flow_home" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run/orfs" NUM_CORES=2 \
    MAKE_TRACKS="$run/make_tracks.tcl" FASTROUTE_TCL="$run/fastroute.tcl" "$@"
}

setting() {
  value=$(orfs -s "print-$1" | sed -n "s|^$1: ||p")
  [ -n "$value" ] || fail "ORFS gives no $1"
  printf '%s\n' "$value"
}

number() {
  printf '%s\n' "$1" | grep -Eq '^-?[0-9]+(\.[0-9]+)?$'
}

lowest() {
  printf '%s\n' "$@" | sed '/^$/d' | LC_ALL=C sort -n | head -n 1
}

# Routing tracks
# The platform's tracks miss the cell grid (0.48 um sites, rows on a 0.42 um pitch), and the
# detailed router then needs minutes of repair passes for this small block. We put Metal1 to
# Metal5 on the cell grid and keep 30 % of every layer free in global routing.
cat >"$run/make_tracks.tcl" <<'EOF'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
EOF
cat >"$run/fastroute.tcl" <<'EOF'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
EOF

# Synthesis to final report
rm -rf "$run/orfs"
orfs finish >>"$log" 2>&1 || fail "the ORFS flow stopped, see $log"

results=$(setting RESULTS_DIR)
logs=$(setting LOG_DIR)
sdc=$(setting SDC_FILE)
[ -f "$results/6_final.odb" ] && [ -f "$results/6_final.spef" ] ||
  fail "no routed 6_final.odb with its SPEF in $results"

# Corner timing
# Each corner is timed on its own, with the project SDC and the extracted SPEF.
cat >"$run/corner.tcl" <<'EOF'
read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
EOF

setup=
hold=
for corner in SLOW FAST; do
  lib=$(setting "${corner}_LIB_FILES")
  [ -f "$lib" ] || fail "no Liberty for the $corner corner"
  report=$run/sta_$corner.log
  (cd "$run" && RESULTS_DIR="$results" SDC_FILE="$sdc" CORNER_LIB="$lib" \
    openroad -no_init -exit -threads 2 "$run/corner.tcl") >"$report" 2>&1 ||
    fail "timing of the $corner corner failed, see $report"
  corner_setup=$(sed -n 's/^worst slack max //p' "$report")
  corner_hold=$(sed -n 's/^worst slack min //p' "$report")
  number "$corner_setup" && number "$corner_hold" ||
    fail "no worst slack in $report"
  setup=$(lowest "$setup" "$corner_setup")
  hold=$(lowest "$hold" "$corner_hold")
done

# Layout violations
drc=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9][0-9]*\).*/\1/p' \
  "$logs/5_2_route.json")
number "$drc" || fail "no detailed-route DRC count in $logs/5_2_route.json"

cat >"$run/antenna.tcl" <<'EOF'
read_db $::env(RESULTS_DIR)/6_final.odb
puts "antenna net violations [check_antennas]"
EOF
(cd "$run" && RESULTS_DIR="$results" openroad -no_init -exit -threads 2 "$run/antenna.tcl") \
  >"$run/antenna.log" 2>&1 || fail "antenna check failed, see $run/antenna.log"
antenna=$(sed -n 's/^antenna net violations //p' "$run/antenna.log")
number "$antenna" || fail "no antenna count in $run/antenna.log"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((drc + antenna))"
