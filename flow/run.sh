#!/usr/bin/env bash
# ==========================================================================
# run.sh  OpenROAD flow and corner timing of ninrow_trim
# ==========================================================================
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
out="${SIGNOFF_DIR:-$root/build/trim_flow}"
mkdir -p "$out"
work="$(cd "$out" && pwd)/orfs"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

cores=1
lib_dir="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
rcx_dir="$PDK_ROOT/sky130A/libs.tech/openlane"

fail() {
    echo "run.sh: $*" >&2
    exit 1
}

# --------------------------------------------------------------------------
# Stock flow
# --------------------------------------------------------------------------
# WORK_HOME keeps logs, objects, reports and results under the run folder.
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! NINROW_ROOT="$root" make -C "$FLOW_HOME" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        NUM_CORES=$cores \
        > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "the flow failed, see $work/flow.log"
fi
flow_seconds=$(( $(date +%s) - start ))

results="$work/results/sky130hd/ninrow_trim/base"
logs="$work/logs/sky130hd/ninrow_trim/base"
reports="$work/reports/sky130hd/ninrow_trim/base"
[[ -f "$results/6_final.odb" ]] || fail "no 6_final.odb"

# --------------------------------------------------------------------------
# Corner timing
# --------------------------------------------------------------------------
declare -A corner_lib=([slow]=ss_100C_1v60 [fast]=ff_n40C_1v95)
declare -A corner_rc=([slow]=max [fast]=min)
for corner in slow fast; do
    mkdir -p "$work/sta/$corner"
    if ! NINROW_ODB="$results/6_final.odb" \
         NINROW_SDC="$root/flow/constraint.sdc" \
         NINROW_LIB="$lib_dir/sky130_fd_sc_hd__${corner_lib[$corner]}.lib" \
         NINROW_RCX="$rcx_dir/rules.openrcx.sky130A.${corner_rc[$corner]}.calibre" \
         NINROW_REPORTS="$work/sta/$corner" \
         openroad -exit -no_init -threads $cores "$root/flow/sta.tcl" \
         > "$work/sta/$corner/sta.log" 2>&1; then
        tail -n 20 "$work/sta/$corner/sta.log" >&2
        fail "timing at the $corner corner failed"
    fi
done

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------
# Every report is read before any figure is printed. The period and the
# derate are those that the timing runs applied.
figures=$(python3 "$root/flow/figures.py" \
    --route-log "$logs/5_2_route.log" --route-report "$reports/5_route_drc.rpt" \
    --sta "$work/sta") || fail "a report could not be read"
cells=$(python3 "$root/flow/figures.py" --cells "$reports/synth_stat.txt") \
    || fail "the cell count could not be read"

echo "flow: $cells cells after synthesis, $flow_seconds s wall time on $cores core"
echo "$figures"
