#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

# Every file the flow writes stays under build/seq_flow, with the tools' home, run-time and
# scratch folders too, because KLayout, Qt and ABC write there.
work=$root/build/seq_flow
rm -rf "$work"
mkdir -p "$work/home" "$work/runtime" "$work/scratch"
chmod 700 "$work/runtime"
export HOME=$work/home
export XDG_RUNTIME_DIR=$work/runtime
export TMPDIR=$work/scratch
export NUM_CORES=${NUM_CORES:-2}

# Yosys's ABC step waits on its input forever when TERM is unset or dumb, as it is in a batch
# run, so the flow gets a terminal type of its own.
export TERM=xterm
cd "$work"

orfs() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
}

# FLOW
if ! orfs finish >flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "the flow failed, see $work/flow.log" >&2
  exit 1
fi

# EACH CORNER ALONE
logs=$work/logs/ihp-sg13g2/seq/base
for corner in slow fast; do
  if ! orfs run RUN_SCRIPT="$root/flow/timing.tcl" TIMING_CORNER=$corner RUN_LOG_NAME_STEM=timing_$corner \
      >"timing_$corner.out" 2>&1; then
    tail -n 30 "timing_$corner.out" >&2
    echo "timing at the $corner corner failed, see $logs/timing_$corner.log" >&2
    exit 1
  fi
done

# FIGURES
cd "$root"
python3 -m culflash.flow "$logs/5_2_route.log" "$logs/timing_slow.log" "$logs/timing_fast.log"
