#!/usr/bin/env bash
# Controller flow and timing
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}
work=$(realpath -m "${work:-$root/build/flow}")
report=$work/report
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"

say() {
  echo "flow: $*" >&2
}

fail() {
  say "error: $*"
  exit 1
}

orfs() {
  make -s -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" \
    FLOW_HOME="$FLOW_HOME" NUM_CORES=2 "$@"
}

setting() {
  local line
  line=$(orfs "print-$1" | grep "^$1: ") || fail "the flow does not set $1"
  echo "${line#*: }"
}

# Start from an empty work folder
rm -rf "$work/orfs" "$report"
mkdir -p "$work/orfs" "$report"

# Run the stock flow to a routed database
# Yosys's abc can hang under a long TMPDIR.
say "synthesis to detailed routing, log in $work/orfs.log"
start=$SECONDS
if ! TMPDIR=/tmp orfs route > "$work/orfs.log" 2>&1; then
  tail -n 30 "$work/orfs.log" >&2
  fail "the stock flow stopped"
fi
routed=$work/orfs/results/ihp-sg13g2/sar_ctrl/base/5_route.odb
[[ -s $routed ]] || fail "no routed database at $routed"
say "routed in $((SECONDS - start)) s"

# Extract the routed wiring and count the router's violations
say "extracting the routed wiring with OpenRCX"
rcx_rules=$(setting RCX_RULES)
export ROUTED_DB=$routed REPORT_DIR=$report CONTROLLER_SDC=$root/flow/sar_ctrl.sdc
RCX_RULES=$rcx_rules \
  openroad -no_init -threads 1 -exit "$root/flow/extract.tcl" > "$report/extract.log" 2>&1 \
  || fail "extraction stopped, see $report/extract.log"
say "$(awk '/^cells /{c=$2} /^fill_cells /{f=$2} /^cell_area_um2 /{a=$2} END{print c " cells and " f " fill cells, " a " um2 of cells"}' "$report/route.txt")"

# Time each Liberty corner in a session of its own
for corner in slow fast; do
  say "timing at the $corner Liberty corner"
  library=$(setting "${corner^^}_LIB_FILES")
  [[ $library != *" "* ]] || fail "the $corner corner has more than one Liberty file"
  CORNER=$corner CORNER_LIB=$library \
    openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" > "$report/$corner.log" 2>&1 \
    || fail "timing at $corner stopped, see $report/$corner.log"
done

# Read the figures back
python3 "$root/flow/flow_figures.py" "$report"
say "done in $((SECONDS - start)) s"
