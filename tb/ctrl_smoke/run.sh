#!/usr/bin/env bash
# Controller smoke test: the Icarus self-check of espra_ctrl, then the ngspice
# co-simulation deck twice, with the subcircuit's default library path
# (relative to the run directory) and with an absolute one.
# Runs in a scratch directory outside the work tree (default /tmp/ctrl_run),
# one ngspice thread. Needs `make cosim` first.
# Usage: tb/ctrl_smoke/run.sh [scratch-dir]
set -u
repo=$(cd "$(dirname "$0")/../.." && pwd)
run=${1:-/tmp/ctrl_run}
# the library through the lower-case link that `make cosim` names in its instance line
# (ngspice folds the lib= path to lower case)
lib=$(sed -n 's/.*lib="\([^"]*\)".*/\1/p' "$repo/build/cosim/ctrl_instance.spice" 2>/dev/null)
[ -n "$lib" ] || lib=$repo/build/cosim/espra_ctrl_cosim.so
[ -f "$lib" ] || { echo "ctrl_smoke: $lib missing, run 'make cosim'"; exit 1; }

mkdir -p "$run" && cd "$run" || exit 1
printf 'set num_threads=1\nset ngbehavior=hsa\n' > .spiceinit
pass=0
fail=0
step() { if "$@"; then pass=$((pass + 1)); else fail=$((fail + 1)); echo "ctrl_smoke: FAILED: $*"; fi; }

# 1) Icarus self-check; its last line is 'N passed, N failed'
icarus() {
    iverilog -g2012 -Wall -Wno-timescale -o espra_ctrl_tb.vvp \
        "$repo/rtl/espra_ctrl.sv" "$repo/tb/ctrl_smoke/espra_ctrl_tb.sv" || return 1
    vvp -n espra_ctrl_tb.vvp | tee icarus.log | grep -E '^(vin=|FAIL|[0-9]+ passed)'
    tail -n 2 icarus.log | grep -qE '^[0-9]+ passed, 0 failed$'
}
step icarus

# 2) ngspice, default lib path: build/cosim/ relative to the run directory
ngspice_default() {
    rm -rf build && mkdir -p build && ln -s "$repo/build/cosim" build/cosim
    ngspice -b "$repo/tb/ctrl_smoke/espra_ctrl_cosim.cir" > ngspice_default.log 2>&1
    local rc=$?
    grep -E 'ctrl_smoke|annot|rror' ngspice_default.log
    rm -rf build
    return $rc
}
step ngspice_default

# 3) ngspice, absolute lib path passed as lib= on the instance
ngspice_absolute() {
    sed "s|espra_ctrl_a\$|espra_ctrl_a lib=\"$lib\"|; s|\.\./\.\./netlist/|$repo/netlist/|" \
        "$repo/tb/ctrl_smoke/espra_ctrl_cosim.cir" > espra_ctrl_cosim_abs.cir
    grep -q "lib=\"$lib\"" espra_ctrl_cosim_abs.cir || return 1
    ngspice -b espra_ctrl_cosim_abs.cir > ngspice_absolute.log 2>&1
    local rc=$?
    grep -E 'ctrl_smoke|annot|rror' ngspice_absolute.log
    return $rc
}
step ngspice_absolute

echo "ctrl_smoke: $pass passed, $fail failed"
[ "$fail" -eq 0 ]
