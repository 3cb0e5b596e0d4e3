#!/bin/bash
# the lane's records cut at the end of the compared window
set -u
cd "$(dirname "$0")/.."
source benches/lane/lib.sh
passed=0
failed=0
pass() { passed=$((passed + 1)); }
fail() { echo "FAIL window_cut.$1"; failed=$((failed + 1)); }

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
printf ' time v(a) v(b)\n0 0 1\n1e-09 1 2\n2e-09 3 2\n3e-09 5 0\n' > "$scratch/record.txt"

# between two rows: the rows before and one interpolated at the stop
window_cut "$scratch/record.txt" 1.5e-9 > "$scratch/between.txt" 2> /dev/null && pass || fail between_exit
[ "$(wc -l < "$scratch/between.txt")" -eq 4 ] && pass || fail between_rows
awk 'NR == 4 { exit !($1 == 1.5e-9 && $2 == 2 && $3 == 2) }' "$scratch/between.txt" && pass || fail between_values

# on a row: that row last, nothing added
window_cut "$scratch/record.txt" 2e-9 > "$scratch/on.txt" 2> /dev/null && pass || fail on_exit
tail -n 1 "$scratch/on.txt" | grep -qx '2e-09 3 2' && pass || fail on_last
[ "$(wc -l < "$scratch/on.txt")" -eq 4 ] && pass || fail on_rows

# a record that ends before the stop fails
window_cut "$scratch/record.txt" 4e-9 > /dev/null 2>&1 && fail short_passes || pass

echo "window_cut: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
