#!/bin/bash
# benches lane and model: characterise the blocks at the corner with the lane's mismatch seed and
# train the logic on the model; the lane then runs the whole transistor lane on the codes the
# logic found, compares it with the model, and ends with the edge code two steps early
set -euo pipefail

mode=${1:-}
case $mode in
    lane | model) ;;
    *) echo "usage: benches/lane/run.sh lane|model" >&2; exit 2 ;;
esac

root=$(pwd)
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}"
bin=$root/build/bin
tools="link prbs_pwl lane_compare eye_scan lane_clocks mismatch loop_latency edge_votes"
for tool in $tools; do
    [ -x "$bin/$tool" ] || { echo "$mode: $bin/$tool is missing; run make first" >&2; exit 2; }
done
cd "$SIGNOFF_DIR"
source "$root/benches/lane/lib.sh"

# the lane's mismatch seed, another one where LANE_SEED asks for it, and the boost code chosen
# for the board channel
seed=${LANE_SEED:-1}
[[ $seed =~ ^[0-9]+$ ]] || { echo "$mode: LANE_SEED must be a whole number" >&2; exit 2; }
echo "mismatch_seed = $seed"
boost=$(cat "$root/benches/lane/boost_code")
export root bin seed boost

# runs a command into a file, and on failure shows the file and stops
run_into() {
    local file=$1
    shift
    "$@" > "$file" 2>&1 || { cat "$file" >&2; echo "$mode: $* failed" >&2; exit 1; }
}

# named figures of a file, printed as they stand
show() {
    local file=$1 names
    shift
    names=$(IFS='|'; echo "$*")
    grep -E "^($names) = " "$file" || true
    for name in "$@"; do grep -qE "^$name = " "$file" || { echo "$mode: no $name in $file" >&2; exit 1; }; done
}

# The model's din latency and code delay at this corner and wire load, from the lane's last
# segment as loop_latency.txt records it. The lane bench prints the same figures from its own run.
loop_figures() {
    awk -v corner="$SIGNOFF_CORNER" -v wires="${SIGNOFF_WSCALE:-1}" -v seed="$seed" '
        /^#/ || NF == 0 { next }
        NF != 4 { bad = 1; exit 1 }
        $1 == corner && $2 + 0 == wires + 0 { found++; cycles = $3; delay = $4 }
        END {
            if (bad || found != 1) exit 1
            printf "# written by benches/lane/run.sh from benches/lane/loop_latency.txt\n"
            printf "corner %s\nseed %s\ndin_cycles %s\ncode_delay_ps %s\n", corner, seed, cycles, delay
        }' "$root/benches/lane/loop_latency.txt" > "$1/loop_latency.txt" \
        || { echo "$mode: no single row for $SIGNOFF_CORNER at wscale ${SIGNOFF_WSCALE:-1} in benches/lane/loop_latency.txt" >&2; exit 1; }
    sed -n -e 's/^din_cycles /model_din_cycles_used = /p' -e 's/^code_delay_ps /model_code_delay_ps_used = /p' "$1/loop_latency.txt"
}

# blocks at this corner
run_into characterise.txt bash "$root/benches/characterise/run.sh" char
show characterise.txt char_cpu_s char_largest_step_ps char_odd_codes char_pulse_peak_mv
loop_figures char

# The model bench reports a link that does not train as failed figures: every lock start fails and
# no slip count is printed, so those rows fail on the figures rather than on a stopped bench.
if [ "$mode" = model ]; then
    run_into model.txt "$bin/link" bench --char char
    show model.txt training_ready lock_failures lock_starts lock_ui_slowest tracking_untrained bits_tracked \
        tracking_errors jtol_uipp_20mhz jtol_bits_per_point
    grep -E '^(slips|boost_code|data_code|edge_code|trim_d0|trim_d1|trim_e0|trim_e1|cos_code|lock_time_ns) = ' model.txt || true
    exit 0
fi

# training on the model, and the codes the logic holds at its end
run_into train.txt "$bin/link" train --char char
boost=$(figure boost_code train.txt)
data_code=$(figure data_code train.txt)
edge_code=$(figure edge_code train.txt)
trims="$(figure trim_d0 train.txt) $(figure trim_d1 train.txt) $(figure trim_e0 train.txt) $(figure trim_e1 train.txt)"
cos_code=$(figure cos_code train.txt)
show train.txt boost_code data_code edge_code trim_d0 trim_d1 trim_e0 trim_e1 cos_code lock_time_ns

# Transistor lane on those codes, PRBS-7 from the fixed seed after 32 UI of its own tail, up to
# the end of the compared window. The last segment overlaps the window: from segment_start the
# edge code steps down twice, which moves each edge clock 15.6 ps before its crossing, where a
# detector of the right sense votes early only. The segment holds the steps (up to 1.3 ns), the
# din latency (up to 1.1 ns) and five c2 groups, one to prime the detector and one word to count.
# The clock figures are cut at segment_start, and the data bits, edge bits, eye and energy run
# to the window's end.
ui=62.5e-12
idle=32
bits=${LANE_BITS:-256}
pattern=${LANE_PATTERN:-prbs7}
case $pattern in
    prbs7 | prbs15) ;;
    *) echo "$mode: LANE_PATTERN must be prbs7 or prbs15" >&2; exit 2 ;;
esac
echo "far_end_prbs_order = ${pattern#prbs}"
settle=${LANE_SETTLE:-2e-9}
window_stop=${LANE_STOP:-10.05e-9}
segment_start=$(awk -v w="$window_stop" -v s="$settle" -v span="${LANE_SEGMENT:-5.5e-9}" \
    'BEGIN { t = w - span; if (t < s + 1e-9) exit 1; printf "%.4e", t }') \
    || { echo "$mode: the last segment leaves less than 1 ns of clock figures after the settling" >&2; exit 2; }
echo "segment_start_ns = $(awk -v t="$segment_start" 'BEGIN { printf "%.3f", t * 1e9 }')"

# runs repeated at a smaller step limit, as run_spice records them beside each deck's limit
print_reruns() {
    awk 'NF != 3 { bad = 1; exit 1 } { retried += $3 } END { if (bad) exit 1; printf "spice_reruns = %d\n", retried }' step_limits.txt \
        || { echo "$mode: step_limits.txt is not read" >&2; exit 1; }
}

# The logic moves the code sel_data's clock-to-output after c2, from the routed logic at the slow
# Liberty corner (229.07 ps) and at the fast one (121.49 ps); the typical corner takes the slow
# figure, the later of the two.
case $SIGNOFF_CORNER in
    ff_*) logic_delay=121.49e-12 ;;
    *) logic_delay=229.07e-12 ;;
esac
half_vdd=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
"$bin/prbs_pwl" --pattern "$pattern" --idle "$idle" --bits "$bits" --output far_end.inc
pad_start=$(figure pad_start char/work/pulse.log)

# Every node of the front end starts at its operating point in the pulse run, because the common
# trim's bias lines hold 1 pF behind 27 kohm and would take some 20 ns to charge from zero. vdd is
# set too, because uic takes a capacitor's start from the .ic levels of both its nodes, and one
# bias line is decoupled to vdd.
start_ic=$SIGNOFF_DIR/frontend_start.ic
{
    echo ".ic v(vdd)=$SIGNOFF_VDD"
    awk '$2 == "=" && ($1 ~ /^xfront\./ || $1 == "ctlep" || $1 == "ctlen") && $1 !~ /#/ { printf ".ic v(xlane.%s)=%s\n", $1, $3 }' \
        char/work/frontend_op.txt
} > "$start_ic"
grep -q 'xlane\.xfront\.' "$start_ic" || { echo "$mode: no front-end operating point in char/work/frontend_op.txt" >&2; exit 1; }
export boost data_code edge_code trims cos_code pad_start start_ic settle window_stop segment_start logic_delay pattern
bash "$root/benches/lane/deck.sh"
window_cut lane_clocks.txt "$segment_start" > lane_clocks_window.txt || { echo "lane: lane_clocks.txt not cut" >&2; exit 1; }

# too few bits (exit 1) still gives the other figures, and the error count is then left unprinted
# so that a lane which recovered nothing cannot meet the error row; a bad file (exit 2) stops the
# bench
compare_status=0
"$bin/lane_compare" lane_din.txt --vdd "$SIGNOFF_VDD" --start "$settle" --pattern "$pattern" > compare.txt || compare_status=$?
if [ "$compare_status" -gt 1 ]; then
    cat compare.txt >&2
    echo "lane: bit compare failed" >&2
    exit 1
fi
if [ "$compare_status" -eq 0 ]; then
    show compare.txt errors bits_compared alignment edge_errors edge_bits_checked early_votes late_votes
else
    show compare.txt bits_compared
    echo "lane: too few bits recovered, so no error count is printed" >&2
fi

# clocks of the lane: data-to-edge spacing, even/odd skew and the data clock's edges
run_into clocks.txt "$bin/lane_clocks" lane_clocks_window.txt --threshold "$half_vdd" --start "$settle"
cat clocks.txt

# CTLE eye of the lane, and its sampling margin at each data slicer's own instant (its clock
# edge in this run plus the aperture the characterisation found)
start_ps=$(awk -v s="$settle" 'BEGIN { printf "%.3f", s * 1e12 }')
stop_ps=$(awk -v s="$window_stop" 'BEGIN { printf "%.3f", s * 1e12 }')
aperture_d0=$(awk '$1 == "aperture_ps" { print $3 }' char/clock_edges.txt)
aperture_d1=$(awk '$1 == "aperture_ps" { print $5 }' char/clock_edges.txt)
[ -n "$aperture_d0" ] && [ -n "$aperture_d1" ] || { echo "lane: no apertures in char/clock_edges.txt" >&2; exit 1; }
edge_dp=$(figure clk_dp_edge_ps clocks.txt)
edge_dn=$(figure clk_dn_edge_ps clocks.txt)
samples=$(awk -v p="$edge_dp" -v n="$edge_dn" -v a="$aperture_d0" -v b="$aperture_d1" -v s="$start_ps" \
    'BEGIN { printf "%.3f,%.3f", p + a - s, n + b - s }')
run_into lane_eye.txt "$bin/eye_scan" lane_ctle.txt --pos xlane.ctlep --neg xlane.ctlen --ui "$ui" --start "$settle" \
    --sample "$samples"
lane_height=$(figure eye_height_mv lane_eye.txt)
lane_width=$(figure eye_width_ui lane_eye.txt)
lane_margin=$(awk '$1 == "sampling_margin_ps" { if (worst == "" || $NF < worst) worst = $NF } END { print worst }' lane_eye.txt)
[ -n "$lane_margin" ] || { echo "lane: no sampling margin in lane_eye.txt" >&2; exit 1; }
echo "ctle_eye_height_mv = $lane_height"
echo "ctle_eye_width_ui = $lane_width"
echo "sampling_margin_ps = $lane_margin"

# the model over the same bits and window, at the same codes, measured by the same code
run_into agree.txt "$bin/link" agree --char char --data-code "$data_code" --trims "${trims// /,}" --cos "$cos_code" \
    --pattern "$pattern" --launch-ps 0 --idle "$idle" --bits "$bits" --start-ps "$start_ps" --stop-ps "$stop_ps" \
    --fold model_fold.txt
show agree.txt model_eye_height_mv model_eye_width_ui model_sampling_margin_ps
awk -v m="$(figure model_eye_height_mv agree.txt)" -v l="$lane_height" \
    'BEGIN { if (l <= 0) exit 1; d = m - l; if (d < 0) d = -d; printf "eye_height_error_pct = %.2f\n", 100 * d / l }' \
    || { echo "lane: the lane's eye is closed, no agreement figure" >&2; exit 1; }
awk -v m="$(figure model_sampling_margin_ps agree.txt)" -v l="$lane_margin" \
    'BEGIN { if (l <= 0) exit 1; d = m - l; if (d < 0) d = -d; printf "sampling_margin_error_pct = %.2f\n", 100 * d / l }' \
    || { echo "lane: the lane samples outside its eye, no agreement figure" >&2; exit 1; }

# The last segment: the delays of the loop on transistors, and din after the steps through the
# logic's phase detector. A segment that cannot be read leaves its figures out, so only its
# rows fail.
if "$bin/loop_latency" lane_loop.txt --vdd "$SIGNOFF_VDD" --start "$settle" --after "$segment_start" > latency.txt 2>&1; then
    show latency.txt code_delay_ps decode_delay_ps logic_delay_ps din_latency_ps din_latency_c2 model_din_cycles \
        model_code_delay_ps
    votes_start=$(awk '$1 == "votes_start_s" { print $3 }' latency.txt)
    if "$bin/edge_votes" lane_din.txt --vdd "$SIGNOFF_VDD" --start "$votes_start" --expect early --min-groups 4 \
        > votes.txt 2>&1; then
        sed -n -e 's/^early_votes = /detector_early_votes = /p' -e 's/^late_votes = /detector_late_votes = /p' votes.txt
        show votes.txt wrong_votes groups_counted
    else
        cat votes.txt >&2
        echo "lane: the detector's votes of the last segment were not read, so no wrong_votes is printed" >&2
    fi
else
    cat latency.txt >&2
    echo "lane: the last segment was not read, so no delays and no wrong_votes are printed" >&2
fi

# case S3 on transistors: the handed trims with the line idle
run_into residual.txt bash "$root/benches/characterise/residual.sh" residual
show residual.txt residual_mv residual_mv_d0 residual_mv_d1 residual_mv_e0 residual_mv_e1 residual_cpu_s

# energy: the lane's own supply and its code pins over the compared window, the code pins' share
# and the phase sources' share apart, and the pad common mode that the termination sets behind the
# board's coupling capacitors
show lane_supply.txt energy_pj_per_bit code_energy_pj_per_bit phase_energy_pj_per_bit pad_cm_v

# step limit of each ngspice run of the lane, smaller where a run had to be repeated, and the
# lane's own analysis time
print_reruns
awk -F '= ' '/^Total analysis time/ { t = $2 } END { if (t == "") exit 1; printf "lane_cpu_s = %.0f\n", t }' lane.log \
    || { echo "lane: no analysis time in lane.log" >&2; exit 1; }
