#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# ctrl_flow.sh  stock OpenROAD flow run of pocmix_ctrl
# ---------------------------------------------------------------------------
# Usage: flow/ctrl_flow.sh WORK_DIR
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:?usage: flow/ctrl_flow.sh WORK_DIR}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Yosys's abc hangs with a long TMPDIR.
export TMPDIR=/tmp
export CTRL_ROOT=$root

# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

cd "$work"
rm -rf logs objects reports results
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > flow.log 2>&1 || { tail -n 40 flow.log >&2; exit 1; }

# ---------------------------------------------------------------------------
# Sign-off timing, one report a corner
# ---------------------------------------------------------------------------

CTRL_RESULTS="$work/results/ihp-sg13g2/pocmix_ctrl/base" \
CTRL_SDC="$root/flow/constraint.sdc" \
    openroad -no_init -no_splash -exit "$root/flow/ctrl_timing.tcl" > timing.log 2>&1 \
    || { tail -n 40 timing.log >&2; exit 1; }
