#!/usr/bin/env bash
set -euo pipefail

run_dir=${SIGNOFF_DIR:-build/logic}
minimum_version=5.046

fail() {
    echo "logic: $*" >&2
    exit 1
}

# the tail of a log on stderr, without lines that read as figures
show_tail() {
    tail -n 30 "$1" | grep -v -E '^[^ ]+ = ' >&2 || true
}

# tools
command -v verilator > /dev/null || fail "verilator is not installed"
version=$(verilator --version | awk '{print $2}')
[[ $version =~ ^[0-9]+\.[0-9]+$ ]] || fail "cannot read the verilator version from '$(verilator --version)'"
[[ $(printf '%s\n' "$minimum_version" "$version" | sort -V | head -n 1) == "$minimum_version" ]] \
    || fail "verilator $version at $(command -v verilator) is older than $minimum_version"

for source in rtl/element_control.sv tb/element_control_tb.sv; do
    [[ -f $source ]] || fail "$source is missing in $(pwd)"
done

# build afresh from rtl/, so that an edited copy never runs an older build
mkdir -p "$run_dir"
rm -rf "$run_dir/obj" "$run_dir/sim.log"
if ! verilator --binary --timing --no-sched-zero-delay -j 1 --timescale 1ns/1ps \
        --top-module element_control_tb --Mdir "$run_dir/obj" \
        rtl/element_control.sv tb/element_control_tb.sv > "$run_dir/verilator.log" 2>&1; then
    show_tail "$run_dir/verilator.log"
    fail "compile failed, log in $run_dir/verilator.log"
fi

# run
if ! "$run_dir/obj/Velement_control_tb" > "$run_dir/sim.log" 2>&1; then
    show_tail "$run_dir/sim.log"
    fail "simulation exited with an error, log in $run_dir/sim.log"
fi

# figures, exactly one line of each
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$run_dir/sim.log")
checks=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$run_dir/sim.log")
[[ $failures =~ ^[0-9]+$ ]] || fail "the bench printed no single failures line, log in $run_dir/sim.log"
[[ $checks =~ ^[0-9]+$ ]] || fail "the bench printed no single checks line, log in $run_dir/sim.log"
(( checks > 0 )) || fail "the bench made no comparison"

grep -E '^(mismatch|further|random)' "$run_dir/sim.log" || true
echo "checks = $checks"
echo "failures = $failures"
