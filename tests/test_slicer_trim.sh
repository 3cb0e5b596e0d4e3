#!/bin/bash
# command-line checks of slicer_trim_summary on the logs in tests/cases
set -u
cd "$(dirname "$0")/.."
tool=build/bin/slicer_trim_summary
failed=0
fail() { echo "FAIL slicer_trim_cli.$1"; failed=1; }

if [[ ! -x $tool ]]; then
    echo "FAIL slicer_trim_cli: $tool is not built"
    exit 1
fi

out=$($tool tests/cases/slicer_trim_linear.log) || fail linear_exit
grep -qx "range_mv 126" <<<"$out" || fail linear_range
grep -qx "largest_step_mv 2" <<<"$out" || fail linear_step
grep -qx "largest_step_from_level 0" <<<"$out" || fail linear_step_level
grep -qx "monotonic yes" <<<"$out" || fail linear_monotonic

$tool tests/cases/slicer_trim_garbled.log >/dev/null 2>&1 && fail garbled_exit
$tool tests/cases/slicer_trim_missing.log >/dev/null 2>&1 && fail missing_exit
$tool >/dev/null 2>&1 && fail no_argument_exit

[[ $failed == 0 ]] && echo "slicer_trim_cli: passed"
exit $failed
