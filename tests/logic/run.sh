#!/usr/bin/env bash
# Code logic benches
set -uo pipefail
cd "$(dirname "$0")/../.."

build=build/logic
sources=(rtl/code_register.sv rtl/code_decoder.sv rtl/code_logic.sv)
status=0
mkdir -p "$build"

# Leave failing figures to the caller with --figures
# A sign-off tool reads a non-zero exit or a fatal message as a bench that could not run, so with
# this option the benches end normally and the script fails only when one cannot print its figure.
plusargs=()
[ "${1:-}" = "--figures" ] && plusargs=(+figures)

# Run one bench and pass on its figure line
run_bench() {
    local top=$1 figure=$2
    echo "compiling $top"
    if ! iverilog -g2012 -Wall -Wno-timescale -o "$build/$top.vvp" -s "$top" \
            "tests/logic/$top.sv" "${sources[@]}"; then
        echo "Error: $top does not compile"
        status=1
        return
    fi

    echo "running $top"
    vvp -n "$build/$top.vvp" "${@:3}" "${plusargs[@]}" 2>&1 | tee "$build/$top.log"
    local code=${PIPESTATUS[0]}
    if ! grep -q -E "^$figure = [0-9]+$" "$build/$top.log"; then
        echo "Error: $top printed no $figure"
        status=1
    elif [ $code -ne 0 ]; then
        status=1
    fi
}

run_bench code_logic_tb failures +seed=1
run_bench code_logic_reset_tb reset_unknown_outputs
exit $status
