#!/bin/bash
# rows of a signoff sim output judged against the pending list
set -u
cd "$(dirname "$0")/.."
source benches/lane/lib.sh
passed=0
failed=0
pass() { passed=$((passed + 1)); }
fail() { echo "FAIL judge_rows.$1"; failed=$((failed + 1)); }

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
printf '# rows not met yet\nedesel:spec:mpll_lane_prbs7   not built\nlane_cpu_time   over budget\n' > "$scratch/pending"
printf '[[spec]]\nname = "energy_stretch"\nfigure = "lane.energy"\nstretch = true\n\n[[spec]]\nname = "energy"\nfigure = "lane.energy"\n' \
    > "$scratch/limits.toml"
met='row prbs7_typical, met on the schematic: 0 bits (at most 0) at tt_0p70v_25c wscale=1.0'
open_row='row mpll_lane_prbs7, not measured: 1 of 1 runs gave no value'
other_row='row model_eye_height, not met on the schematic: 31.2 % (at most 20)'
budget_row='row lane_cpu_time, not measured: 1 of 1 runs gave no value'
stretch_row='row energy_stretch, not met on the schematic: 0.9 pJ/bit (at most 0.5)'
gated_row='row energy, not met on the schematic: 0.9 pJ/bit (at most 0.8)'

printf '%s\n' "$met" | judge_rows "$scratch/pending" "$scratch/limits.toml" > /dev/null && pass || fail all_met
printf '%s\n%s\n' "$met" "$open_row" | judge_rows "$scratch/pending" "$scratch/limits.toml" > /dev/null && pass || fail pending_row
printf '%s\n%s\n' "$open_row" "$met" | judge_rows "$scratch/pending" "$scratch/limits.toml" > /dev/null && pass || fail pending_row_first
printf '%s\n%s\n' "$met" "$other_row" | judge_rows "$scratch/pending" "$scratch/limits.toml" > /dev/null && fail row_not_met_passes || pass
printf '%s\n%s\n' "$other_row" "$met" | judge_rows "$scratch/pending" "$scratch/limits.toml" > /dev/null && fail row_not_met_first_passes || pass
printf '%s\n%s\n' "$met" "$budget_row" | judge_rows "$scratch/pending" "$scratch/limits.toml" > /dev/null && fail budget_name_passes || pass
printf 'lane tt_0p70v_25c wscale=1.0: the command of bench lane exited with 1\n%s\n' "$met" \
    | judge_rows "$scratch/pending" "$scratch/limits.toml" > /dev/null && fail stopped_bench_passes || pass
printf '%s\n' "$open_row" | judge_rows "$scratch/pending" "$scratch/limits.toml" > /dev/null && fail nothing_met_passes || pass
: | judge_rows "$scratch/pending" "$scratch/limits.toml" > /dev/null && fail empty_passes || pass
printf '%s\n' "$met" | judge_rows "$scratch/missing" "$scratch/limits.toml" > /dev/null 2>&1 && fail missing_pending_passes || pass
printf '%s\n' "$met" | judge_rows "$scratch/pending" "$scratch/missing" > /dev/null 2>&1 && fail missing_config_passes || pass
printf '%s\n' "$met" | judge_rows "$scratch/pending" > /dev/null 2>&1 && fail no_config_passes || pass

# a stretch row gates nothing, its namesake without stretch does
printf '%s\n%s\n' "$met" "$stretch_row" | judge_rows "$scratch/pending" "$scratch/limits.toml" > /dev/null && pass || fail stretch_row
printf '%s\n%s\n' "$met" "$gated_row" | judge_rows "$scratch/pending" "$scratch/limits.toml" > /dev/null && fail gated_row_passes || pass

echo "judge_rows: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
