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

# agree takes the lane's two patterns and random jitter at its decisions
for options in "--pattern prbs15" "--pattern prbs7 --jitter-ps 2 --seed 3"; do
    out=$($tool agree --char $cases --data-code 0 --trims 64,64,64,64 --cos 64 $options 2>&1) || fail "agree_${options// /_}_exit: $out"
    for key in model_eye_height_mv model_eye_width_ui model_sampling_margin_ps model_errors model_bits; do
        grep -qE "^$key = -?[0-9.]+$" <<<"$out" || fail "agree_${options// /_}_prints_$key"
    done
done
grep -q '^agree: prbs7, 160 bits after 32 of idle, 2.00 ps rms random jitter at each decision, seed 3$' <<<"$out" \
    || fail agree_names_its_run
agree_run() { $tool agree --char "$1" --data-code 0 --trims 64,64,64,64 --cos 64 "${@:2}" 2>&1; }
for options in "--pattern prbs9" "--pattern random" "--pattern idle" "--jitter-ps -1" "--jitter-ps x"; do
    out=$(agree_run $cases $options) && fail "agree_${options// /_}_exit"
    [[ $? == 2 ]] || fail "agree_${options// /_}_exit_2"
done
for command in train "bench --track-bits 100000"; do
    for options in "--pattern prbs9" "--pattern idle" "--jitter-ps -1"; do
        $tool $command --char $cases $options > /dev/null 2>&1
        [[ $? == 2 ]] || fail "${command%% *}_${options// /_}_exit_2"
    done
done

# With a 100 mV one-UI pulse and a flat tail of 5 mV over the next 14 UI, the level of a bit is
# 100 mV times its sign plus 5 mV times the sum of the 14 signs before it, so the inner eye is
# 200 mV less 5 mV times the spread of that sum between ones and zeros. Over 288 bits from the
# seed, PRBS-15 holds a one after 14 zeros and a zero after 14 ones (spread 28, 60 mV), and
# PRBS-7 at most a one after a sum of -8 and a zero after +6 (spread 14, 130 mV).
cp -r $cases "$scratch/tail"
{
    printf 'corner tt_0p70v_25c\nboost 6\nseed 1\nui_ps 62.5\nidle_mv 8.0\nlaunch_ps 0\namplitude_mv 400\nsaturation_mv none\n'
    printf 'points 6\n0 0\n10 100\n62.5 100\n72.5 5\n937.5 5\n947.5 0\n'
} > "$scratch/tail/pulse.txt"
window="--idle 32 --bits 288 --start-ps 2000 --stop-ps 20000"
for pattern in prbs7:130 prbs15:60; do
    out=$(agree_run "$scratch/tail" $window --pattern ${pattern%:*}) || fail "tail_${pattern%:*}_exit: $out"
    height=$(sed -n 's/^model_eye_height_mv = //p' <<<"$out")
    awk -v h="$height" -v want=${pattern#*:} 'BEGIN { exit !(h != "" && h > want - 0.5 && h < want + 0.5) }' \
        || fail "tail_${pattern%:*}_eye_height: $height mV, want ${pattern#*:}"
done

# jitter moves the decisions and leaves the eye, the same seed repeats and another one differs
still=$(agree_run $cases --jitter-ps 0)
shaken=$(agree_run $cases --jitter-ps 25)
again=$(agree_run $cases --jitter-ps 25)
other=$(agree_run $cases --jitter-ps 25 --seed 2)
figure_of() { sed -n "s/^$1 = //p" <<<"$2"; }
[[ $(figure_of model_errors "$still") == 0 ]] || fail agree_no_jitter_no_errors
errors=$(figure_of model_errors "$shaken")
[[ $errors =~ ^[0-9]+$ ]] && (( errors > 0 )) || fail "agree_jitter_errors: $errors"
[[ $(figure_of model_eye_height_mv "$shaken") == $(figure_of model_eye_height_mv "$still") ]] || fail agree_jitter_leaves_eye
[[ $shaken == "$again" ]] || fail agree_jitter_repeats
[[ $(grep -v '^agree:' <<<"$other") != $(grep -v '^agree:' <<<"$shaken") ]] || fail agree_jitter_seed

# Every option of the usage is taken by the commands it is listed for and refused by the others.
# A stray option is added to each run, so that the command stops at its option check and names
# every option it refuses.
usage_text=$($tool 2>&1)
[[ $? == 2 ]] || fail usage_exit_2
listed=$(awk '
    /^commands/ { inside = 1; next }
    /^every command but/ { inside = 0; common = 1; except = $0; sub(/^every command but /, "", except); sub(/:.*/, "", except) }
    {
        if (inside && $0 ~ /^  [a-z]+ /) command = $1
        else if (!inside && !common) next
        for (i = 1; i < NF; ++i)
            if ($i ~ /^\[?--[a-z-]+$/) {
                name = $i; value = $(i + 1)
                sub(/^\[/, "", name); sub(/\]$/, "", value); sub(/\|.*/, "", value)
                print (common ? "*" : command), name, value
            }
    }
    END { print "except", except }' <<<"$usage_text")
commands=$(awk '$1 != "*" && $1 != "except" { print $1 }' <<<"$listed" | sort -u)
excepted=$(awk '$1 == "except" { $1 = ""; print }' <<<"$listed")
[[ $(paste -sd' ' <<<"$commands") == "agree bench jtol lock margin offset speed track train" ]] \
    || fail "usage_commands: $(paste -sd' ' <<<"$commands")"
[[ $(echo $excepted) == agree ]] || fail "usage_common_exception: $excepted"
all_options=$(awk '$1 != "except" { print $2 }' <<<"$listed" | sort -u)
for command in $commands; do
    required=""
    [[ $command == agree ]] && required="--data-code 0 --trims 64,64,64,64 --cos 64"
    taken=$(awk -v c=$command -v x=" $excepted " '$1 == c || ($1 == "*" && index(x, " " c " ") == 0) { print $2, $3 }' <<<"$listed")
    for option in $all_options; do
        [[ $option == --char ]] && continue
        value=$(awk -v o=$option '$1 == o { print $2; exit }' <<<"$taken")
        [[ -n $required && $required == *"$option "* ]] && continue
        [[ $value == FILE ]] && value=$scratch/usage_file.txt
        message=$($tool $command --char $cases $required $option "${value:-1}" --not-an-option 1 2>&1 | head -1)
        strays=$(sed -En 's/^link: options? (.*) (do|does) not belong to this command$/\1/p' <<<"$message")
        if [[ -n $value ]]; then
            [[ $strays == --not-an-option ]] || fail "usage_${command}_takes_$option: $message"
        else
            [[ ", $strays, " == *", $option, "* ]] || fail "usage_${command}_refuses_$option: $message"
        fi
    done
done
[[ -e $scratch/usage_file.txt ]] && fail usage_check_wrote_a_file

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
