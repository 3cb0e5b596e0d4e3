#!/bin/bash
# command-line checks of the link model on the synthetic characterisation in tests/cases
set -u
cd "$(dirname "$0")/.."
tool=build/bin/link
cases=tests/cases/model_synthetic
failed=0
fail() { echo "FAIL model_cli.$1"; failed=1; }

if [[ ! -x $tool ]]; then
    echo "FAIL model_cli: $tool is not built"
    exit 1
fi
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# a short training on the synthetic characterisation prints every code
out=$($tool train --char $cases 2>&1) || fail "train_exit: $out"
for key in boost_code trim_d0 trim_d1 trim_e0 trim_e1 cos_code data_code edge_code lock_time_ns; do
    grep -qE "^$key = [0-9.]+$" <<<"$out" || fail "train_prints_$key"
done

# trims and the common code lie in 0..127
out=$($tool train --char $cases 2>&1)
for key in trim_d0 trim_d1 trim_e0 trim_e1 cos_code; do
    value=$(sed -n "s/^$key = //p" <<<"$out")
    [[ $value =~ ^[0-9]+$ ]] && (( value <= 127 )) || fail "train_${key}_in_range"
done

out=$($tool agree --char $cases --data-code 0 --trims 64,64,64,64 --cos 64 --fold "$scratch/fold.txt" 2>&1) || fail "agree_exit: $out"
for key in model_eye_height_mv model_eye_width_ui model_sampling_margin_ps model_errors; do
    grep -qE "^$key = -?[0-9.]+$" <<<"$out" || fail "agree_prints_$key"
done
[[ -s $scratch/fold.txt ]] || fail agree_writes_fold

# the loop setting goes through the register bus and reads back field by field
out=$($tool train --char $cases --kp 2 --ki 3 2>&1) || fail "train_gain_exit: $out"
grep -q '^kp = 2$' <<<"$out" && grep -q '^ki = 3$' <<<"$out" || fail train_gain_reads_back
grep -q 'seed 1, kp 2, ki 3$' <<<"$out" || fail train_gain_provenance
out=$($tool train --char $cases 2>&1)
grep -q '^kp = 1$' <<<"$out" && grep -q '^ki = 1$' <<<"$out" || fail train_reset_gain
for option in "--kp 4" "--ki 1.5" "--kp -1" "--ki x"; do
    $tool train --char $cases $option > /dev/null 2>&1 && fail "gain_option_${option// /_}_exit"
done

# the trace holds one word a line from reset to ready
$tool train --char $cases --trace "$scratch/trace.txt" > /dev/null 2>&1 || fail train_trace_exit
head -1 "$scratch/trace.txt" | grep -q '^# link model, characterisation' || fail trace_provenance
awk '!/^#/ && NF != 8 { bad = 1 } END { exit bad }' "$scratch/trace.txt" || fail trace_fields
grep -q '^# time_ns state sel_data trim_d0 trim_d1 trim_e0 trim_e1 cos$' "$scratch/trace.txt" || fail trace_columns
[[ $(awk '!/^#/ { print $2 }' "$scratch/trace.txt" | uniq | paste -sd' ') == "0 1 2 3 4" ]] || fail trace_states
$tool train --char $cases --trace /nonexistent/trace.txt > /dev/null 2>&1 && fail trace_unwritable_exit

out=$($tool offset --char $cases --bits 2000 --ppm-last 500 2>&1) || fail "offset_exit: $out"
for key in offset_tracked_ppm_positive offset_tracked_ppm_negative offset_ended_untrained_positive offset_bits_per_point; do
    grep -qE "^$key = [0-9]+$" <<<"$out" || fail "offset_prints_$key"
done
[[ $(grep -c '^offset [+-][0-9]* ppm: ' <<<"$out") == 6 ]] || fail offset_points_both_signs
$tool offset --char $cases --ppm-step 0 > /dev/null 2>&1 && fail offset_zero_step_exit
$tool offset --char $cases --ppm-first 500 --ppm-last 300 > /dev/null 2>&1 && fail offset_empty_range_exit

out=$($tool margin --char $cases --reach 2 --bits 2000 --data "$scratch/margin.txt" 2>&1) || fail "margin_exit: $out"
grep -qE '^margin_trained_code = [0-9]+$' <<<"$out" || fail margin_prints_trained_code
[[ $(grep -vc '^#' "$scratch/margin.txt") == 5 ]] || fail margin_points
[[ $(grep -v '^#' "$scratch/margin.txt" | awk '{ print $1 }' | paste -sd' ') == "-2 -1 0 1 2" ]] || fail margin_offsets
$tool margin --char $cases --reach 9 > /dev/null 2>&1 && fail margin_reach_9_exit

# a missing or garbled characterisation fails every command
cp -r $cases "$scratch/garbled"
sed -i 's/^ui_ps 62.5/ui_ps 62,5/' "$scratch/garbled/pulse.txt"
cp -r $cases "$scratch/missing"
rm "$scratch/missing/clock_edges.txt"
cp -r $cases "$scratch/short"
sed -i '/^d1 /d' "$scratch/short/slicer_offset.txt"
cp -r $cases "$scratch/no_common"
rm "$scratch/no_common/ctle_offset.txt"
cp -r $cases "$scratch/falling_common"
sed -i 's/^96 .*/96 -200.0/' "$scratch/falling_common/ctle_offset.txt"
for folder in garbled missing short no_common falling_common; do
    for command in train "agree --data-code 0 --trims 64,64,64,64 --cos 64"; do
        if $tool $command --char "$scratch/$folder" > "$scratch/out" 2>&1; then
            fail "${folder}_${command%% *}_exit"
        fi
        grep -q "^link" "$scratch/out" || fail "${folder}_${command%% *}_message"
    done
done
$tool train --char /nonexistent > /dev/null 2>&1 && fail missing_folder_exit
$tool train > /dev/null 2>&1 && fail no_char_exit
$tool train --char $cases --bogus 1 > /dev/null 2>&1 && fail unknown_option_exit
$tool agree --char $cases --data-code 16 --trims 64,64,64,64 --cos 64 > /dev/null 2>&1 && fail code_16_exit
$tool agree --char $cases --data-code 0 --trims 64,64,64,64 > /dev/null 2>&1 && fail agree_without_cos_exit
$tool agree --char $cases --data-code 0 --trims 64,64,64,64 --cos 128 > /dev/null 2>&1 && fail cos_128_exit
$tool agree --char $cases --data-code 0 --trims 64,128,64,64 --cos 64 > /dev/null 2>&1 && fail trim_128_exit
$tool agree --char $cases --data-code 0 --trims 64,64,64 --cos 64 > /dev/null 2>&1 && fail three_trims_exit
$tool frobnicate --char $cases > /dev/null 2>&1 && fail unknown_command_exit

# a training that cannot finish within its word limit fails
$tool train --char $cases --max-train-words 10 > /dev/null 2>&1 && fail word_limit_exit

# the bench reports a link that never trains as failed figures, not as a crash: every lock start
# fails, and no slip count stands for tracking that never ran. d0 is moved beyond what its trim
# and the common code reach together.
cp -r $cases "$scratch/untrainable"
awk '$1 == "d0" { $3 = $3 + 800 } { print }' $cases/slicer_offset.txt > "$scratch/untrainable/slicer_offset.txt"
out=$($tool bench --char "$scratch/untrainable" --track-bits 100000 --jtol-bits 100000 --max-train-words 3000 2>&1) \
    || fail "untrainable_bench_exit: $out"
grep -q '^training_ready = 0$' <<<"$out" || fail untrainable_training_ready
starts=$(sed -n 's/^lock_starts = //p' <<<"$out")
[[ -n $starts && $(sed -n 's/^lock_failures = //p' <<<"$out") == "$starts" ]] || fail untrainable_every_start_fails
grep -q '^slips = ' <<<"$out" && fail untrainable_prints_no_slips
grep -q '^tracking_untrained = 2$' <<<"$out" || fail untrainable_tracking_untrained

[[ $failed == 0 ]] && echo "model_cli: passed"
exit $failed
