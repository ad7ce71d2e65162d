#!/usr/bin/env bash
set -euo pipefail

run_dir=${SIGNOFF_DIR:-build/reset}
minimum_version=13.0

fail() {
    echo "reset: $*" >&2
    exit 1
}

# the tail of a log on stderr, without lines that read as figures
show_tail() {
    tail -n 30 "$1" | grep -v -E '^[^ ]+ = ' >&2 || true
}

# tools
for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
    version=$("$tool" -V 2>&1 | sed -n '1s/^Icarus Verilog .*version \([0-9][0-9.]*\) .*/\1/p')
    [[ -n $version ]] || fail "cannot read the $tool version"
    [[ $(printf '%s\n' "$minimum_version" "$version" | sort -V | head -n 1) == "$minimum_version" ]] \
        || fail "$tool $version at $(command -v "$tool") is older than $minimum_version"
done

for source in rtl/element_control.sv tb/reset_test.sv; do
    [[ -f $source ]] || fail "$source is missing in $(pwd)"
done

# build afresh from rtl/, so that an edited copy never runs an older build
mkdir -p "$run_dir"
rm -f "$run_dir/reset_test.vvp" "$run_dir/sim.log"
if ! iverilog -g2012 -s reset_test -o "$run_dir/reset_test.vvp" \
        rtl/element_control.sv tb/reset_test.sv > "$run_dir/iverilog.log" 2>&1; then
    show_tail "$run_dir/iverilog.log"
    fail "compile failed, log in $run_dir/iverilog.log"
fi

# run
if ! vvp -n "$run_dir/reset_test.vvp" > "$run_dir/sim.log" 2>&1; then
    show_tail "$run_dir/sim.log"
    fail "simulation exited with an error, log in $run_dir/sim.log"
fi

# figures, exactly one line of each
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$run_dir/sim.log")
checks=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$run_dir/sim.log")
[[ $failures =~ ^[0-9]+$ ]] || fail "the test printed no single failures line, log in $run_dir/sim.log"
[[ $checks =~ ^[0-9]+$ ]] || fail "the test printed no single checks line, log in $run_dir/sim.log"
(( checks > 0 )) || fail "the test made no check"

grep -E '^(unknown|output not)' "$run_dir/sim.log" | head -n 20 || true
echo "checks = $checks"
echo "failures = $failures"
