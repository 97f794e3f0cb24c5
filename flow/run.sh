#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"

# The stock flow does not see a changed configuration, so every run starts from nothing.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# PLATFORM OVERRIDES
mkdir -p "$work/tcl"
cat >"$work/tcl/tracks.tcl" <<'TCL'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
TCL
cat >"$work/tcl/fastroute.tcl" <<'TCL'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL
cat >"$work/tcl/fill.tcl" <<'TCL'
filler_placement $::env(FILL_CELLS)
check_placement
TCL

# FLOW
# The project's virtual environment lacks PyYAML, which the flow's own scripts import, so it is
# taken out of the path that the flow sees, as are the options of any make that called us.
PATH=$(tr ':' '\n' <<<"$PATH" | grep -vxF "$root/build/venv/bin" | paste -sd:)
unset PYTHON_EXE VIRTUAL_ENV MAKEFLAGS MFLAGS MAKELEVEL
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base finish "$@"
