#!/usr/bin/env bash
# wake_seq through the stock OpenROAD flow (synthesis to the final report after routing),
# then the flow's figures as setup_slack_ns, hold_slack_ns and violations (python/flow_report.py).
#
#   bash flow/run.sh [WORK]     from the project's root; WORK defaults to build/flow
#
# The flow runs on a copy of flow/config.mk, constraint.sdc and corners.tcl in WORK/design; all of
# its logs, results, reports and objects go under WORK, which is emptied first so that no
# earlier run's report can be read. It exits non-zero, printing no figure, when a tool is
# missing, the flow fails, or a report is missing or cannot be read.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")

missing=""
for tool in make openroad yosys python3; do
  command -v "$tool" >/dev/null || missing="$missing $tool"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || missing="$missing FLOW_HOME"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || missing="$missing PDK_ROOT"
if [ -n "$missing" ]; then
  echo "flow: missing:$missing" >&2
  exit 1
fi

rm -rf "$work"
mkdir -p "$work/design" "$work/home"
cp "$root/flow/config.mk" "$root/flow/constraint.sdc" "$root/flow/corners.tcl" "$work/design/"

# The tools may keep settings in HOME; an unset or unwritable one is replaced by an empty
# folder of this run.
if [ -z "${HOME:-}" ] || [ ! -d "$HOME" ] || [ ! -w "$HOME" ]; then
  export HOME="$work/home"
fi

# Two threads at most: the flow must also run on a two-core machine, and the design is small.
cores=$(nproc)
[ "$cores" -gt 2 ] && cores=2

design="$work/design/config.mk"
logs="$work/logs/sky130hd/wake_seq/base"
reports="$work/reports/sky130hd/wake_seq/base"

if ! make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$design" WORK_HOME="$work" FRAMEFLASH_ROOT="$root" \
    NUM_CORES="$cores" OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" \
    "$logs/6_report.log" > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow failed; its log is $work/flow.log" >&2
  exit 1
fi

cd "$root"
exec python3 -m python.flow_report "$logs" "$reports"
