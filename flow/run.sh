#!/bin/sh
# stock ORFS run of the logic, then its slacks at the slow and fast Liberty
# usage: flow/run.sh WORK_FOLDER
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)
taps=$(cd "$root" && python3 -m rangecount.netlist --taps)

cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" TAPS="$taps" WORK_HOME="$work" NUM_CORES=2 finish > flow.log 2>&1 \
    || { tail -30 flow.log; exit 1; }

results="$work/results/sky130hd/rangecount_logic/base"
setting() {
    make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" TAPS="$taps" "print-$1" | sed "s/^$1: //"
}
RESULTS_DIR="$results" SLOW_LIB_FILES=$(setting SLOW_LIB_FILES) FAST_LIB_FILES=$(setting FAST_LIB_FILES) \
    openroad -no_init -exit "$root/flow/report.tcl" > report.log 2>&1 || { tail -30 report.log; exit 1; }
grep '^slack' report.log
grep -c '\[DRT-\|violation' "$work/logs/sky130hd/rangecount_logic/base/5_2_route.log" || true
