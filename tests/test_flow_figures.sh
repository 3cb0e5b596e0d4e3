#!/bin/bash
# the flow bench's reader of its timing reports and route metrics
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/flow
python=${PYTHON:-/usr/bin/python3}
passed=0
failed=0

report() {
    if [ "$1" = ok ]; then
        passed=$((passed + 1))
        echo "ok   flow_figures.$2"
    else
        failed=$((failed + 1))
        echo "FAIL flow_figures.$2: $3"
    fi
}

figures() {
    "$python" "$root/flow/flow_figures.py" --slow "$cases/$1" --fast "$cases/$2" --route "$cases/$3"
}

# the worst of each kind, with the worst line first in some groups and last in others
expected="setup_slack_slow_ps = -3.50
hold_slack_slow_ps = 8.75
setup_slack_fast_ps = 60.50
hold_slack_fast_ps = 2.25
route_violations = 3
sel_data_clock_to_output_slow_ps = 91.40
sel_data_clock_to_output_fast_ps = 44.00"
if output=$(figures slow.txt fast.txt route.json 2>&1) && [ "$output" = "$expected" ]; then
    report ok known_answer
else
    report fail known_answer "got: $output"
fi

# the corners handed the wrong way round
if output=$(figures fast.txt slow.txt route.json 2>&1); then
    report fail corners_swapped "exited 0: $output"
else
    report ok corners_swapped
fi

# every broken input exits non-zero and prints no figure
expect_failure() {
    local name=$1 output
    shift
    if output=$(figures "$@" 2> /dev/null); then
        report fail "$name" "exited 0"
    elif [ -n "$output" ]; then
        report fail "$name" "printed figures: $output"
    else
        report ok "$name"
    fi
}

expect_failure missing_slow absent.txt fast.txt route.json
expect_failure missing_fast slow.txt absent.txt route.json
expect_failure missing_route slow.txt fast.txt absent.json
expect_failure truncated_report slow_truncated.txt fast.txt route.json
expect_failure garbled_slack slow_garbled.txt fast.txt route.json
expect_failure wrong_corner slow_wrong_corner.txt fast.txt route.json
expect_failure no_hold_line slow_no_hold.txt fast.txt route.json
expect_failure short_line slow_short_line.txt fast.txt route.json
expect_failure route_without_count slow.txt fast.txt route_no_count.json
expect_failure route_truncated slow.txt fast.txt route_truncated.json
expect_failure route_negative slow.txt fast.txt route_negative.json

echo "flow_figures: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
