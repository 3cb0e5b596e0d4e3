#!/bin/bash
# every generator of a plot under doc/plots, run into build/plots on small inputs
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/plots
out=$root/build/plots
python=${PYTHON:-/usr/bin/python3}
passed=0
failed=0

report() {
    if [ "$1" = ok ]; then
        passed=$((passed + 1))
        echo "ok   plots.$2"
    else
        failed=$((failed + 1))
        echo "FAIL plots.$2: $3"
    fi
}

# the generator exits 0 and leaves a non-empty PNG
expect_plot() {
    local name=$1 png=$2 output
    shift 2
    if ! output=$("$@" 2>&1); then
        report fail "$name" "exited non-zero: $output"
    elif [ ! -s "$out/$png" ]; then
        report fail "$name" "no $png written: $output"
    elif [ "$(head -c 4 "$out/$png" | tail -c 3)" != PNG ]; then
        report fail "$name" "$png is not a PNG"
    else
        report ok "$name"
    fi
}

# the generator exits non-zero and leaves no PNG
expect_failure() {
    local name=$1 png=$2 output
    shift 2
    if output=$("$@" 2>&1); then
        report fail "$name" "exited 0: $output"
    elif [ -e "$out/$png" ]; then
        report fail "$name" "wrote $png"
    else
        report ok "$name"
    fi
}

rm -rf "$out"
mkdir -p "$out"
channel=(env -C "$out" "$python" "$root/benches/channel/plot_loss.py")
eye=(env -C "$out" "$python" "$root/benches/lane/plot_eye.py")

# channel_ac.sp in ngspice, as for the committed plot
expect_plot channel_loss_deck channel_loss.png "${channel[@]}" --output "$out/channel_loss.png"
expect_plot channel_loss_table channel_loss_table.png \
    "${channel[@]}" --data "$cases/channel_loss.txt" --output "$out/channel_loss_table.png"
expect_failure channel_loss_garbled garbled_loss.png \
    "${channel[@]}" --data "$cases/channel_loss_garbled.txt" --output "$out/garbled_loss.png"
expect_failure channel_loss_missing missing_loss.png \
    "${channel[@]}" --data "$cases/absent.txt" --output "$out/missing_loss.png"

expect_plot lane_ctle_eye lane_ctle_eye.png \
    "${eye[@]}" "$cases/lane_ctle.txt" "Synthetic CTLE output, PRBS-7" "$out/lane_ctle_eye.png"
expect_failure lane_ctle_unnamed unnamed_eye.png \
    "${eye[@]}" "$cases/lane_ctle_unnamed.txt" "unnamed" "$out/unnamed_eye.png"
expect_failure lane_ctle_short short_eye.png \
    "${eye[@]}" "$cases/lane_ctle_short.txt" "short" "$out/short_eye.png"
expect_failure lane_ctle_missing missing_eye.png \
    "${eye[@]}" "$cases/absent.txt" "missing" "$out/missing_eye.png"

margin=(env -C "$out" "$python" "$root/model/plot_margin.py")
training=(env -C "$out" "$python" "$root/model/plot_training.py")

# the link model's runs at typical, as for the committed plots
expect_plot model_bathtub model_bathtub.png "${margin[@]}" "$cases/model_margin.txt" --output "$out/model_bathtub.png"
expect_failure model_margin_garbled garbled_margin.png \
    "${margin[@]}" "$cases/model_margin_garbled.txt" --output "$out/garbled_margin.png"
expect_failure model_margin_gap gap_margin.png \
    "${margin[@]}" "$cases/model_margin_gap.txt" --output "$out/gap_margin.png"
expect_failure model_margin_missing missing_margin.png \
    "${margin[@]}" "$cases/absent.txt" --output "$out/missing_margin.png"

expect_plot training_trace training_trace.png \
    "${training[@]}" "$cases/training_trace.txt" --output "$out/training_trace.png"
expect_failure training_trace_garbled garbled_trace.png \
    "${training[@]}" "$cases/training_trace_garbled.txt" --output "$out/garbled_trace.png"
expect_failure training_trace_unready unready_trace.png \
    "${training[@]}" "$cases/training_trace_unready.txt" --output "$out/unready_trace.png"
expect_failure training_trace_missing missing_trace.png \
    "${training[@]}" "$cases/absent.txt" --output "$out/missing_trace.png"

# a committed plot whose name was not written above has no generator under test
shopt -s nullglob
for plot in "$root"/doc/plots/*.png; do
    name=$(basename "$plot")
    if [ -s "$out/$name" ]; then
        report ok "generator_of_$name"
    else
        report fail "generator_of_$name" "doc/plots/$name has no generator run by tests/test_plots.sh"
    fi
done

echo "plots: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
