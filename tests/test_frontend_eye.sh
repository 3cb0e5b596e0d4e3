#!/bin/bash
# boost code choice and run checks of benches/ctle/eye_table.sh
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
table="$root/benches/ctle/eye_table.sh"
cases="$root/tests/cases/frontend_eye"
passed=0
failed=0

report() {
    if [ "$1" = ok ]; then
        passed=$((passed + 1))
        echo "ok   frontend_eye.$2"
    else
        failed=$((failed + 1))
        echo "FAIL frontend_eye.$2: $3"
    fi
}

expect_pick() {
    local name=$1 codes=$2 code=$3 height=$4 width=$5 output
    if ! output=$(bash "$table" "$cases/$name" 12 "$codes" 2>&1); then
        report fail "$name" "exited non-zero: $output"
        return
    fi
    local got_code got_height got_width
    got_code=$(sed -n 's/^best_code = //p' <<< "$output")
    got_height=$(sed -n 's/^ctle_eye_height_mv = //p' <<< "$output")
    got_width=$(sed -n 's/^ctle_eye_width_ui = //p' <<< "$output")
    if [ "$got_code" = "$code" ] && [ "$got_height" = "$height" ] && [ "$got_width" = "$width" ]; then
        report ok "$name"
    else
        report fail "$name" "got code '$got_code' height '$got_height' width '$got_width', want $code $height $width"
    fi
}

expect_failure() {
    local name=$1 codes=$2 message=$3 output
    if output=$(bash "$table" "$cases/$name" 12 "$codes" 2>&1); then
        report fail "$name" "exited 0 on a bad run"
    elif ! grep -q "$message" <<< "$output"; then
        report fail "$name" "message does not name the fault: $output"
    else
        report ok "$name"
    fi
}

# tallest eye in both orders, and with every eye closed
expect_pick rising "0 1 2" 2 90.0 0.60
expect_pick falling "0 1 2" 0 90.0 0.60
expect_pick closed "0 1" 1 -5.5 0.0000

# runs that must not give a figure
expect_failure short "0 1 2" "code 1 stopped at 9.9375 ns"
expect_failure missing "0 1 2" "no eye measurement for code 1"
expect_failure garbled "0 1 2" "code 1 has no eye height"
expect_failure wrongbits "0 1 2" "code 2 ran with boost bits of code 0"
expect_failure unfinished "0 1 2" "code 2 has no stop time"
expect_failure nowhere "0" "no simulation log"

echo "frontend_eye: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
