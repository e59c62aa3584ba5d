#!/usr/bin/env bash
set -euo pipefail

usage() {
    echo "usage: $0 [synth] DIR" >&2
    exit 2
}

stage=all
if [[ $# -eq 2 && $1 == synth ]]; then
    stage=synth
    shift
fi
[[ $# -eq 1 && -n $1 ]] || usage

flow=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd -P)
root=$(dirname "$flow")
: "${FLOW_HOME:?FLOW_HOME must point to the flow folder of OpenROAD-flow-scripts}"
flow_home=$(realpath -e "$FLOW_HOME")
work=$(realpath -m "$1")

# work folder outside the flow and outside the sources
case "$work/" in
    "$flow_home"/*) echo "$0: $1 is inside $FLOW_HOME" >&2; exit 2 ;;
    "$root"/build/*) ;;
    "$root"/*) echo "$0: $1 is in the source tree outside build/" >&2; exit 2 ;;
esac

mkdir -p "$work"
orfs=$work/orfs
results=$orfs/results/ihp-sg13g2/rx_ctrl/base
log=$work/flow.log
checks=$work/check
rm -rf "$orfs" "$checks" "$work/rx_ctrl.v"
: > "$log"
start=$SECONDS

fail() {
    echo "$0: $*" >&2
    exit 1
}

# a make above this one passes its own variables down, so they are dropped
orfs_make() {
    env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
        make -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$orfs" "$@"
}

run_flow() {
    if ! orfs_make "$@" >> "$log" 2>&1; then
        tail -n 30 "$log" >&2
        fail "flow target ${*:-all} failed, see $log"
    fi
    if grep -l '^\[ERROR' "$orfs"/logs/ihp-sg13g2/rx_ctrl/base/*.log >&2; then
        fail "error in the flow logs above"
    fi
}

# figure NAME FILE: the one number printed as "NAME = number"
figure() {
    local lines
    lines=$(grep -E "^$1 = -?[0-9]+(\.[0-9]+)?$" "$2" || true)
    [[ $(printf '%s\n' "$lines" | grep -c .) -eq 1 ]] || fail "no single $1 in $2"
    echo "${lines#* = }"
}

# synthesis
run_flow synth
netlist=$results/1_2_yosys.v
grep -q '^module rx_ctrl' "$netlist" || fail "$netlist has no module rx_ctrl"
cp "$netlist" "$work/rx_ctrl.v"
if [[ $stage == synth ]]; then
    echo "synthesis took $((SECONDS - start)) s, netlist $work/rx_ctrl.v" >&2
    exit 0
fi

# place, tree, route and final
run_flow
route_log=$orfs/logs/ihp-sg13g2/rx_ctrl/base/5_2_route.log
route_drc=$(grep -E '^\[INFO DRT-0199\] +Number of violations = [0-9]+\.$' "$route_log" | tail -n 1 \
    | sed -E 's/.* = ([0-9]+)\./\1/') || true
[[ -n $route_drc ]] || fail "no violation count in $route_log"

# each corner timed alone on the routed database and its extracted parasitics
mkdir -p "$checks"
for corner in slow fast; do
    libs=$(orfs_make "print-${corner^^}_LIB_FILES" 2>/dev/null | sed -n "s/^${corner^^}_LIB_FILES: //p") || true
    [[ -n $libs ]] || fail "no Liberty files for the $corner corner"
    out=$checks/$corner
    layout=0
    [[ $corner == slow ]] && layout=1
    if ! CHECK_LIBS=$libs CHECK_ODB=$results/6_final.odb CHECK_SPEF=$results/6_final.spef \
        CHECK_SDC=$flow/constraint.sdc CHECK_OUT=$out CHECK_LAYOUT=$layout \
        openroad -no_init -threads 2 -exit "$flow/check.tcl" > "$out.log" 2>&1; then
        tail -n 20 "$out.log" >&2
        fail "timing check at the $corner corner failed, see $out.log"
    fi
done

setup_slow=$(figure setup_ns "$checks/slow.log")
hold_slow=$(figure hold_ns "$checks/slow.log")
setup_fast=$(figure setup_ns "$checks/fast.log")
hold_fast=$(figure hold_ns "$checks/fast.log")
drc=$(figure drc "$checks/slow.log")
antennas=$(figure antenna_nets "$checks/slow.log")
cells=$(figure cells "$checks/slow.log")
cell_area=$(figure cell_area_um2 "$checks/slow.log")
die_area=$(figure die_area_um2 "$checks/slow.log")

# the router's last count and the check on the final database must both be clean
worst_drc=$((route_drc > drc ? route_drc : drc))

{
    echo "setup slack: slow $setup_slow ns, fast $setup_fast ns"
    echo "hold slack: slow $hold_slow ns, fast $hold_fast ns"
    echo "routing violations: $route_drc after detailed routing, $drc on the final database"
    echo "antenna violations: $antennas nets"
    echo "$cells cells, $cell_area um2 of cells, die $die_area um2"
    echo "run time $((SECONDS - start)) s"
} >&2

echo "violations = $((worst_drc + antennas))"
awk -v a="$setup_slow" -v b="$hold_slow" 'BEGIN { printf "slack_slow_ns = %.4f\n", (a < b ? a : b) }'
awk -v a="$setup_fast" -v b="$hold_fast" 'BEGIN { printf "slack_fast_ns = %.4f\n", (a < b ? a : b) }'
