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

# eye against boost code, on the committed table and on its copy here
codes=(env -C "$out" "$python" "$root/benches/ctle/plot_eye_vs_code.py")
expect_plot ctle_eye_vs_code_committed ctle_eye_vs_code_committed.png \
    "${codes[@]}" "$root/benches/ctle/eye_vs_code.txt" --output "$out/ctle_eye_vs_code_committed.png"
expect_plot ctle_eye_vs_code ctle_eye_vs_code.png \
    "${codes[@]}" "$cases/ctle_eye_vs_code.txt" --output "$out/ctle_eye_vs_code.png"
expect_failure ctle_eye_vs_code_garbled garbled_codes.png \
    "${codes[@]}" "$cases/ctle_eye_vs_code_garbled.txt" --output "$out/garbled_codes.png"
expect_failure ctle_eye_vs_code_gap gap_codes.png \
    "${codes[@]}" "$cases/ctle_eye_vs_code_gap.txt" --output "$out/gap_codes.png"
expect_failure ctle_eye_vs_code_missing missing_codes.png \
    "${codes[@]}" "$cases/absent.txt" --output "$out/missing_codes.png"

# the table it draws, from a datasheet table and run folders
runs=$cases/eye_code_table
table=(env -C "$out" "$python" "$root/benches/ctle/eye_code_table.py" --datasheet "$runs/datasheet.rst")

expect_table() {
    local name=$1 expected=$2 output
    shift 2
    if ! output=$("${table[@]}" --output "$out/$name.txt" "$@" 2>&1); then
        report fail "$name" "exited non-zero: $output"
    elif ! cmp -s "$out/$name.txt" "$expected"; then
        report fail "$name" "table differs from $expected: $(diff "$out/$name.txt" "$expected" | head -5)"
    else
        report ok "$name"
    fi
}

expect_table_failure() {
    local name=$1 message=$2 output
    shift 2
    if output=$("$@" --output "$out/$name.txt" 2>&1); then
        report fail "$name" "exited 0: $output"
    elif [ -e "$out/$name.txt" ]; then
        report fail "$name" "wrote a table"
    elif ! grep -q "$message" <<< "$output"; then
        report fail "$name" "message does not name the fault: $output"
    else
        report ok "$name"
    fi
}

expect_table eye_table_filled "$runs/expected.txt" "$runs/low" "$runs/doubled"
expect_table eye_table_filled_reversed "$runs/expected.txt" "$runs/doubled" "$runs/low"
expect_table eye_table_changed "$runs/expected_changed.txt" "$runs/low" "$runs/changed"
expect_table eye_table_changed_reversed "$runs/expected_changed.txt" "$runs/changed" "$runs/low"
if output=$("${table[@]}" --output "$out/eye_table_note.txt" "$runs/low" "$runs/changed" 2>&1) &&
    grep -q "code 4: changed gives 48 / 0.48, the datasheet 24 / 0.24" <<< "$output"; then
    report ok eye_table_change_printed
else
    report fail eye_table_change_printed "no note of the changed cell: $output"
fi
expect_table_failure eye_table_gap "has no eye for codes 0 1 2 3" "${table[@]}"
expect_table_failure eye_table_unfinished "has no best_code" "${table[@]}" "$runs/unfinished"
expect_table_failure eye_table_garbled "line '2  22.0  0.2x2'" "${table[@]}" "$runs/garbled"
expect_table_failure eye_table_empty "no frontend_eye run" "${table[@]}" "$runs/empty"
expect_table_failure eye_table_twice "is in both" "${table[@]}" "$runs/low" "$runs/low"
expect_table_failure eye_table_datasheet_garbled "'24 / 0,24' of ss_0p665v_m40c, wscale 1, code 4" \
    env -C "$out" "$python" "$root/benches/ctle/eye_code_table.py" --datasheet "$runs/datasheet_garbled.rst" "$runs/low"
expect_table_failure eye_table_datasheet_missing "cannot read" \
    env -C "$out" "$python" "$root/benches/ctle/eye_code_table.py" --datasheet "$runs/absent.rst" "$runs/low"

# the routed logic's plot, drawn here from a small layout built with the klayout module
layout_python=${PYTHON_EXE:-}
if [ -z "$layout_python" ] || ! "$layout_python" -c "import klayout.lay" 2> /dev/null; then
    report fail flow_layout "PYTHON_EXE has no klayout module"
elif ! "$layout_python" "$cases/tiny_layout.py" "$out/tiny.gds" 2> /dev/null; then
    report fail flow_layout "the small layout was not built"
else
    layout=(env -C "$out" "$layout_python" "$root/flow/plot_layout.py")
    expect_plot flow_layout flow_layout.png "${layout[@]}" --gds "$out/tiny.gds" --output "$out/flow_layout.png"
    expect_failure flow_layout_missing missing_layout.png \
        "${layout[@]}" --gds "$out/absent.gds" --output "$out/missing_layout.png"
fi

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
