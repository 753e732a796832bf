#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${FLOW_WORK:-$root/build/flow}" && cd "${FLOW_WORK:-$root/build/flow}" && pwd)
: "${FLOW_HOME:=/opt/orfs/flow}"
export FLOW_HOME
[ -f "$FLOW_HOME/Makefile" ] || { echo "no flow Makefile in $FLOW_HOME" >&2; exit 1; }

# every run starts from the RTL
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# tracks at the cells' pitches, 0.48 um across and 0.42 um up
cat > "$work/make_tracks.tcl" <<'TCL'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
TCL

# worst setup and hold slack of each corner on the routed design
cat > "$work/corner_slack.tcl" <<'TCL'
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete $report
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set out [open $report a]
    puts $out "corner $corner $check"
    close $out
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $report
  }
}
TCL

[ $# -gt 0 ] || set -- finish
cd "$work"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
