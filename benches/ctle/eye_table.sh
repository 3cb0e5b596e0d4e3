#!/bin/bash
# usage: benches/ctle/eye_table.sh RUN_FOLDER STOP_NS "CODES"
set -euo pipefail

run=${1:?usage: eye_table.sh RUN_FOLDER STOP_NS CODES}
stop_ns=${2:?usage: eye_table.sh RUN_FOLDER STOP_NS CODES}
codes=${3:?usage: eye_table.sh RUN_FOLDER STOP_NS CODES}
number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'

fail() {
    echo "eye_table: $*" >&2
    exit 1
}

[ -f "$run/frontend_eye.log" ] || fail "no simulation log in $run"

echo "code  eye_height_mv  eye_width_ui"
best_code=""
best_height=""
best_width=""
for code in $codes; do
    [[ $code =~ ^[0-7]$ ]] || fail "boost code '$code' is not 0 to 7"

    # ngspice can stop early and still exit 0
    reached=$(sed -n "s/^stop_ns_$code = //p" "$run/frontend_eye.log" | tail -1)
    [[ $reached =~ $number ]] || fail "code $code has no stop time in the simulation log"
    awk -v r="$reached" -v s="$stop_ns" 'BEGIN { exit !(r >= s - 0.001) }' ||
        fail "code $code stopped at $reached ns, before $stop_ns ns"

    # the bits the sources held, so a bench that failed to set them cannot pass as a result
    applied=$(sed -n "s/^code_applied_$code = //p" "$run/frontend_eye.log" | tail -1)
    [[ $applied =~ $number ]] || fail "code $code has no applied code in the simulation log"
    awk -v a="$applied" -v c="$code" 'BEGIN { exit !(a == c) }' || fail "code $code ran with boost bits of code $applied"

    [ -f "$run/eye_code$code.log" ] || fail "no eye measurement for code $code"
    height=$(sed -n 's/^eye_height_mv = //p' "$run/eye_code$code.log")
    width=$(sed -n 's/^eye_width_ui = //p' "$run/eye_code$code.log")
    [[ $height =~ $number ]] || fail "code $code has no eye height, got '$height'"
    [[ $width =~ $number ]] || fail "code $code has no eye width, got '$width'"
    echo "$code  $height  $width"

    if [ -z "$best_code" ] || awk -v h="$height" -v b="$best_height" 'BEGIN { exit !(h > b) }'; then
        best_code=$code
        best_height=$height
        best_width=$width
    fi
done

[ -n "$best_code" ] || fail "no boost code given"
echo "best_code = $best_code"
echo "ctle_eye_height_mv = $best_height"
echo "ctle_eye_width_ui = $best_width"
