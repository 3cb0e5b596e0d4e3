#!/bin/bash
# the model against one lane bench run whose far end LANE_PATTERN set, from the run's own folder
set -euo pipefail

if [ $# -ne 2 ]; then
    echo "usage: model/lane_agreement.sh RUN_FOLDER prbs7|prbs15" >&2
    exit 2
fi
folder=$1
pattern=$2
bin=$(pwd)/build/bin
case $pattern in
    prbs7) seed=0x7f ;;
    prbs15) seed=0x7fff ;;
    *) echo "lane_agreement: no far end for pattern '$pattern'" >&2; exit 2 ;;
esac
for tool in link lane_compare lane_clocks eye_scan; do
    [ -x "$bin/$tool" ] || { echo "lane_agreement: $bin/$tool is missing; run make first" >&2; exit 1; }
done
for file in far_end.inc lane.sp header.spice train.txt lane_din.txt lane_ctle.txt lane_clocks.txt char/clock_edges.txt \
    command.log; do
    [ -s "$folder/$file" ] || { echo "lane_agreement: no $file in $folder" >&2; exit 1; }
done
cd "$folder"

# one figure of a name = value file, which must be there
figure() {
    local value
    value=$(awk -v name="$1" '$1 == name && $2 == "=" { value = $3 } END { print value }' "$2")
    [ -n "$value" ] || { echo "lane_agreement: no $1 in $folder/$2" >&2; exit 1; }
    echo "$value"
}

# the far end the lane ran, its window and supply
read -r idle bits < <(sed -n "s/^\* prbs-${pattern#prbs} seed $seed, \([0-9]*\) UI of prbs idle, \([0-9]*\) bits from UI .*/\1 \2/p" \
    far_end.inc) || true
[ -n "${bits:-}" ] || { echo "lane_agreement: far_end.inc is not $pattern from seed $seed" >&2; exit 1; }
stop=$(awk '$1 == ".tran" && $4 == "uic" { print $3 }' lane.sp)
vdd=$(sed -n 's/^\.param vdd=\([0-9.]*\)$/\1/p' header.spice)
[ -n "$stop" ] && [ -n "$vdd" ] || { echo "lane_agreement: no stop time in lane.sp or vdd in header.spice" >&2; exit 1; }
settle=${LANE_SETTLE:-2e-9}
start_ps=$(awk -v s="$settle" 'BEGIN { printf "%.3f", s * 1e12 }')
stop_ps=$(awk -v s="$stop" 'BEGIN { printf "%.3f", s * 1e12 }')
echo "pattern = $pattern"
echo "far_end_bits = $bits"
echo "window_ps = $start_ps $stop_ps"

# the lane's bits against the pattern it was sent
"$bin/lane_compare" lane_din.txt --vdd "$vdd" --start "$settle" --pattern "$pattern" > compare_$pattern.txt \
    || { cat compare_$pattern.txt >&2; echo "lane_agreement: bit compare failed" >&2; exit 1; }
for name in errors bits_compared edge_errors edge_bits_checked; do
    value=$(figure $name compare_$pattern.txt)
    echo "lane_$name = $value"
done

# the lane's eye and margin, measured as the lane bench measures them
"$bin/lane_clocks" lane_clocks.txt --threshold "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" --start "$settle" \
    > clocks_$pattern.txt || { echo "lane_agreement: lane_clocks failed" >&2; exit 1; }
aperture_d0=$(awk '$1 == "aperture_ps" { print $3 }' char/clock_edges.txt)
aperture_d1=$(awk '$1 == "aperture_ps" { print $5 }' char/clock_edges.txt)
[ -n "$aperture_d0" ] && [ -n "$aperture_d1" ] || { echo "lane_agreement: no apertures in char/clock_edges.txt" >&2; exit 1; }
edge_dp=$(figure clk_dp_edge_ps clocks_$pattern.txt)
edge_dn=$(figure clk_dn_edge_ps clocks_$pattern.txt)
samples=$(awk -v p="$edge_dp" -v n="$edge_dn" -v a="$aperture_d0" -v b="$aperture_d1" -v s="$start_ps" 'BEGIN { printf "%.3f,%.3f", p + a - s, n + b - s }')
"$bin/eye_scan" lane_ctle.txt --pos xlane.ctlep --neg xlane.ctlen --ui 62.5e-12 --start "$settle" --sample "$samples" \
    > lane_eye_$pattern.txt || { echo "lane_agreement: eye_scan failed" >&2; exit 1; }
lane_height=$(figure eye_height_mv lane_eye_$pattern.txt)
lane_width=$(figure eye_width_ui lane_eye_$pattern.txt)
lane_margin=$(awk '$1 == "sampling_margin_ps" { if (worst == "" || $NF < worst) worst = $NF } END { print worst }' \
    lane_eye_$pattern.txt)
[ -n "$lane_margin" ] || { echo "lane_agreement: no sampling margin in lane_eye_$pattern.txt" >&2; exit 1; }
echo "ctle_eye_height_mv = $lane_height"
echo "ctle_eye_width_ui = $lane_width"
echo "sampling_margin_ps = $lane_margin"

# the model on the codes of the run, over the same bits and window, without jitter
codes=""
for name in data_code cos_code trim_d0 trim_d1 trim_e0 trim_e1; do
    value=$(figure $name train.txt)
    codes="$codes $value"
done
read -r data_code cos_code trims <<< "$codes"
codes="--data-code $data_code --cos $cos_code --trims ${trims// /,}"
"$bin/link" agree --char char $codes --pattern "$pattern" --launch-ps 0 --idle "$idle" --bits "$bits" \
    --start-ps "$start_ps" --stop-ps "$stop_ps" --fold model_fold_$pattern.txt > agree_$pattern.txt \
    || { cat agree_$pattern.txt >&2; echo "lane_agreement: link agree failed" >&2; exit 1; }
grep -E '^(model_eye_height_mv|model_eye_width_ui|model_sampling_margin_ps|model_errors|model_bits) = ' agree_$pattern.txt
model_height=$(figure model_eye_height_mv agree_$pattern.txt)
model_margin=$(figure model_sampling_margin_ps agree_$pattern.txt)
awk -v m="$model_height" -v l="$lane_height" \
    'BEGIN { if (l <= 0) exit 1; d = m - l; if (d < 0) d = -d; printf "eye_height_error_pct = %.2f\n", 100 * d / l }' \
    || { echo "lane_agreement: the lane's eye is closed, no agreement figure" >&2; exit 1; }
awk -v m="$model_margin" -v l="$lane_margin" \
    'BEGIN { if (l <= 0) exit 1; d = m - l; if (d < 0) d = -d; printf "sampling_margin_error_pct = %.2f\n", 100 * d / l }' \
    || { echo "lane_agreement: the lane samples outside its eye, no agreement figure" >&2; exit 1; }

# the lane's ngspice time, from the bench's log
char_cpu=$(figure char_cpu_s command.log)
lane_cpu=$(figure lane_cpu_s command.log)
echo "char_cpu_s = $char_cpu"
echo "lane_cpu_s = $lane_cpu"
