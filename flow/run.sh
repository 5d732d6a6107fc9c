#!/bin/sh
set -eu
folder=${1:?usage: flow/run.sh FOLDER}
flow=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$folder"
work=$(cd "$folder" && pwd)
results=$work/results/ihp-sg13g2/tolvex_sequencer/base

# the flow writes below WORK_HOME and into the current folder, and both are the run folder
cd "$work"
make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" finish

# Each corner is timed alone, as sign-off does. The kit's extraction rules are nominal only, so
# capacitance is scaled by 12 % up at the slow corner and down at the fast one, as sign-off scales it.
for corner in slow fast; do
  case $corner in
    slow) lib=sg13g2_stdcell_slow_1p08V_125C.lib scale=1.12 ;;
    fast) lib=sg13g2_stdcell_fast_1p32V_m40C.lib scale=0.88 ;;
  esac
  spef=$work/timing_$corner.spef
  sed "s/^\*C_UNIT 1 PF$/*C_UNIT $scale PF/" "$results/6_final.spef" > "$spef"
  grep -q "^\*C_UNIT $scale PF$" "$spef" || { echo "run.sh: $results/6_final.spef has no C_UNIT of 1 PF" >&2; exit 1; }
  TIMING_LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib/$lib TIMING_ODB=$results/6_final.odb TIMING_SPEF=$spef \
    TIMING_REPORT=$work/timing_$corner.rpt TOLVEX_SDC=$flow/constraint.sdc \
    openroad -no_init -threads 2 -exit "$flow/timing.tcl" > "$work/timing_$corner.log" 2>&1
done
