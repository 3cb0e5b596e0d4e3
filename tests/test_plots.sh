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
