#!/bin/bash
# Controller bench and reset test in Icarus
set -u

out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
status=0

# Compile, run and check for the figure line of one top module
run_top() {
    local top=$1 figure=$2
    shift 2
    local log="$out/$top.log"

    echo "compiling $top"
    if ! iverilog -g2012 -s "$top" -o "$out/$top.vvp" rtl/sar_ctrl.sv "$@"; then
        echo "error: $top does not compile"
        status=1
        return
    fi

    echo "running $top"
    vvp -n "$out/$top.vvp" 2>&1 | tee "$log"
    local code=${PIPESTATUS[0]}
    if [ "$code" -ne 0 ]; then
        echo "error: $top exited with $code"
        status=1
    fi
    if [ "$(grep -c "^$figure = [0-9][0-9]*\$" "$log")" -ne 1 ]; then
        echo "error: $top did not print exactly one $figure line"
        status=1
    fi
}

run_top sar_ctrl_bench bench_failures benches/logic/sar_core_model.sv benches/logic/sar_ctrl_bench.sv
run_top sar_ctrl_reset reset_unknowns benches/logic/sar_ctrl_reset.sv

exit $status
