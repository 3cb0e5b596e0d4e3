#!/bin/bash
# checks of the phase mux seeds' summary on made-up seed lines
set -u
cd "$(dirname "$0")/.."
summary=benches/phase_mux/seeds_summary.awk
failed=0
fail() { echo "FAIL phase_mux_seeds.$1"; failed=1; }
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

line() { echo "seed $1 spacing_error_ps $2 odd_skew_ps $3 odd_codes $4 first_pulse_codes $5 cpu_s $6"; }

# the worst spacing error is negative and comes before a smaller positive one, the worst skew
# positive and after a larger negative one nowhere near it
{
    line 1 1.500 -2.000 0 28 75
    line 2 -3.200 1.000 1 28 80
    line 3 2.900 3.100 0 28 85
} > "$scratch/a.txt"
out=$(awk -v limit=3 -f "$summary" "$scratch/a.txt") || fail a_exit
grep -qx "seeds = 3" <<<"$out" || fail a_seeds
grep -qx "spacing_error_worst_ps = -3.200" <<<"$out" || fail a_spacing
grep -qx "spacing_error_worst_seed = 2" <<<"$out" || fail a_spacing_seed
grep -qx "odd_skew_worst_ps = 3.100" <<<"$out" || fail a_skew
grep -qx "odd_skew_worst_seed = 3" <<<"$out" || fail a_skew_seed
grep -qx "odd_codes = 1" <<<"$out" || fail a_odd
grep -qx "first_pulse_codes = 84" <<<"$out" || fail a_first
grep -qx "seeds_over_3ps = 2" <<<"$out" || fail a_over
grep -qx "ngspice_cpu_s = 240" <<<"$out" || fail a_cpu

# the same seeds in the other order, and the worst of each sign swapped
{
    line 3 -2.900 -3.100 0 28 85
    line 2 3.200 -1.000 1 28 80
    line 1 -1.500 2.000 0 28 75
} > "$scratch/b.txt"
out=$(awk -v limit=3 -f "$summary" "$scratch/b.txt") || fail b_exit
grep -qx "spacing_error_worst_ps = 3.200" <<<"$out" || fail b_spacing
grep -qx "spacing_error_worst_seed = 2" <<<"$out" || fail b_spacing_seed
grep -qx "odd_skew_worst_ps = -3.100" <<<"$out" || fail b_skew
grep -qx "odd_skew_worst_seed = 3" <<<"$out" || fail b_skew_seed
grep -qx "seeds_over_3ps = 2" <<<"$out" || fail b_over

# a seed within the limit in both figures is not counted
line 4 2.999 -2.999 0 28 70 > "$scratch/c.txt"
out=$(awk -v limit=3 -f "$summary" "$scratch/c.txt") || fail c_exit
grep -qx "seeds_over_3ps = 0" <<<"$out" || fail c_over

# no seeds, a garbled figure, a missing field and no limit must fail
: > "$scratch/empty.txt"
awk -v limit=3 -f "$summary" "$scratch/empty.txt" >/dev/null 2>&1 && fail empty_exit
{ line 1 1.500 -2.000 0 28 75; line 2 nan 1.000 0 28 80; } > "$scratch/garbled.txt"
awk -v limit=3 -f "$summary" "$scratch/garbled.txt" >/dev/null 2>&1 && fail garbled_exit
echo "seed 1 spacing_error_ps 1.500 odd_skew_ps -2.000 odd_codes 0 cpu_s 75" > "$scratch/missing.txt"
awk -v limit=3 -f "$summary" "$scratch/missing.txt" >/dev/null 2>&1 && fail missing_exit
awk -f "$summary" "$scratch/a.txt" >/dev/null 2>&1 && fail no_limit_exit

[[ $failed == 0 ]] && echo "phase_mux_seeds: passed"
exit $failed
