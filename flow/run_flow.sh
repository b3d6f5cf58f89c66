#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
cd "$work"

# Every run starts from synthesis, so that no result of an earlier run is reported.
rm -rf logs objects reports results figures.log final_drc.rpt

export RIBFLO_ROOT=$root
export WORK_HOME=$work
export TMPDIR=/tmp

# STOCK FLOW
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=1 finish

# FIGURES
openroad -no_init -no_splash -threads 1 -exit "$root/flow/figures.tcl" > figures.log
