#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    stock ORFS flow of the sequencer, RTL to routed GDS
# ------------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
cores=${NUM_CORES:-2}
flow_home=${FLOW_HOME:-/opt/orfs/flow}

if [[ ! -f $flow_home/Makefile ]]; then
  echo "run.sh: no ORFS Makefile in '$flow_home'" >&2
  exit 1
fi
if [[ $cores != 1 && $cores != 2 ]]; then
  echo "run.sh: NUM_CORES must be 1 or 2, not '$cores'" >&2
  exit 1
fi
case $work/ in
  / | /opt/* | "$flow_home"/*)
    echo "run.sh: work folder '$work' is not a build folder" >&2
    exit 1 ;;
esac
for tool in yosys openroad sta klayout; do
  if ! command -v "$tool" > /dev/null; then
    echo "run.sh: $tool not found" >&2
    exit 1
  fi
done

# Fresh run
# Every run starts from RTL, so the reports in the work folder are its own.
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
rm -f "$work/flow.log" "$work/time.log" "$work/time.raw"

# Flow
# ORFS looks for its tools under its own tree unless told, and the final
# report writes a scratch file into the current folder, so make runs in the
# work folder.
cd "$work"
status=0
/usr/bin/time -o "$work/time.raw" -f "%e %U %S" \
  make --no-print-directory -f "$flow_home/Makefile" \
    FLOW_HOME="$flow_home" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    FLOW_VARIANT=base \
    NUM_CORES="$cores" \
    YOSYS_EXE="$(command -v yosys)" \
    OPENROAD_EXE="$(command -v openroad)" \
    OPENSTA_EXE="$(command -v sta)" \
    finish > "$work/flow.log" 2>&1 || status=$?

# Times
awk 'END { printf "wall_s = %.1f\ncpu_s  = %.1f\n", $1, $2 + $3 }' "$work/time.raw" > "$work/time.log"
rm -f "$work/time.raw"
awk '{ name = $1; sub(/_s$/, "", name); times = times sep name " " $3 " s"; sep = ", " }
     END { print "run.sh: " times }' "$work/time.log"
if [[ $status -ne 0 ]]; then
  tail -n 30 "$work/flow.log" >&2
  echo "run.sh: flow failed (exit $status), log in $work/flow.log" >&2
  exit "$status"
fi
echo "run.sh: flow done, log in $work/flow.log"
