#!/bin/bash
# command-line checks of slicer_history_summary on the flips in tests/cases
set -u
cd "$(dirname "$0")/.."
tool=build/bin/slicer_history_summary
failed=0
fail() { echo "FAIL slicer_history_cli.$1"; failed=1; }

if [[ ! -x $tool ]]; then
    echo "FAIL slicer_history_cli: $tool is not built"
    exit 1
fi

out=$($tool tests/cases/slicer_history_flips.txt) || fail flips_exit
grep -qx "history_mv 2.5" <<<"$out" || fail flips_history
grep -qx "worst_level 123" <<<"$out" || fail flips_worst_level
grep -qx "unbracketed 0" <<<"$out" || fail flips_edges

$tool tests/cases/slicer_history_missing.txt >/dev/null 2>&1 && fail missing_exit
$tool tests/cases/slicer_trim_garbled.log >/dev/null 2>&1 && fail garbled_exit
$tool >/dev/null 2>&1 && fail no_argument_exit

[[ $failed == 0 ]] && echo "slicer_history_cli: passed"
exit $failed
