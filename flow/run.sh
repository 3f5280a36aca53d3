#!/bin/sh
# stock ORFS run of the logic, then its slacks at the slow and fast Liberty
# usage: flow/run.sh WORK_FOLDER [cts]
# with cts the run stops after clock tree synthesis and the slacks use placement parasitics
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)
stage=${2:-final}
target=finish
[ "$stage" = cts ] && target=cts
taps=$(cd "$root" && python3 -m rangecount.netlist --taps)

cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" TAPS="$taps" WORK_HOME="$work" NUM_CORES=2 $target > flow.log 2>&1 \
    || { tail -30 flow.log; exit 1; }

results="$work/results/sky130hd/rangecount_logic/base"
setting() {
    make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" TAPS="$taps" "print-$1" | sed "s/^$1: //"
}
STAGE="$stage" RESULTS_DIR="$results" PLATFORM_DIR=$(setting PLATFORM_DIR) \
    SLOW_LIB_FILES=$(setting SLOW_LIB_FILES) FAST_LIB_FILES=$(setting FAST_LIB_FILES) \
    openroad -no_init -exit "$root/flow/report.tcl" > report.log 2>&1 || { tail -30 report.log; exit 1; }
sed -n '/^slack slow/,/^worst setup endpoints/p' report.log | grep -E '^slack|group|MET|VIOLATED'
if [ "$stage" != cts ]; then
    grep 'Number of violations' "$work/logs/sky130hd/rangecount_logic/base/5_2_route.log" | tail -1
fi
