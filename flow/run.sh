#!/bin/sh
# usage: flow/run.sh WORK_FOLDER [cts]
set -e
work=$(mkdir -p "$1" && cd "$1" && pwd)
cd "$(dirname "$0")/.."
exec python3 -m rangecount.logic_flow --work "$work" ${2:+--$2}
