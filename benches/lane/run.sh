#!/bin/bash
# lane bench: picks the data phase code on the front end, then runs the whole transistor lane
# with PRBS-7 through pads and channel and compares the recovered bits
set -euo pipefail

root=$(pwd)
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}"
bin=$root/build/bin
for tool in prbs_pwl lane_compare eye_scan lane_clocks; do
    [ -x "$bin/$tool" ] || { echo "lane: $bin/$tool is missing; run make first" >&2; exit 2; }
done
cd "$SIGNOFF_DIR"

ui=62.5e-12
step_ps=7.8125

# bench codes until the logic and the model find them: trims +0, boost below, data code from the
# short sweep, edge code four steps later
boost=${LANE_BOOST:-$(cat "$root/benches/lane/boost_code")}
bits=${LANE_BITS:-160}
settle=${LANE_SETTLE:-2e-9}
stop=${LANE_STOP:-10.05e-9}
sweep_stop=6e-9
mux_stop=1.6e-9
sweep_settle=1.5e-9
# slicer aperture delay at the pins, mean of line rising and falling, from the slicer's aperture bench
case ${SIGNOFF_CORNER:-} in
    tt_0p70v_25c)   aperture_ps=3.7 ;;
    ss_0p665v_125c) aperture_ps=4.2 ;;
    ss_0p665v_m40c) aperture_ps=4.5 ;;
    ff_0p735v_m40c) aperture_ps=2.9 ;;
    *) echo "lane: no slicer aperture for corner '${SIGNOFF_CORNER:-}'" >&2; exit 2 ;;
esac

half_vdd=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')

source "$root/benches/lane/lib.sh"

# far end, PRBS-7 from the fixed seed
"$bin/prbs_pwl" --bits "$bits" --output far_end.inc

# short sweep, part one: the CTLE eye through the channel, and the pad level at the start
{
    echo "lane code sweep, front end"
    common
    echo "Vdd vdd 0 {vdd}"
    echo "xfar farp farn far_end"
    echo "xchannel farp farn padp padn board_channel"
    echo "xfront padp padn ctlep ctlen b0 b1 b2 vdd 0 rx_frontend"
    echo "Cw_ctlep ctlep 0 {12f*wscale*cscale}"
    echo "Cw_ctlen ctlen 0 {12f*wscale*cscale}"
    code_sources b "$boost" 3
    cat <<EOF
.tran 5p $sweep_stop
.control
set wr_singlescale
set wr_vecnames
run
rusage all
meas tran pad_start find v(padp) at=0
print pad_start
wrdata sweep_ctle.txt v(ctlep) v(ctlen)
$(reached_time)
.endc
.end
EOF
} > sweep_front.sp
run_spice sweep_front.sp "$sweep_stop"

# part two: the data mux alone at code 0, for the time of its clock edge
{
    echo "lane code sweep, data mux"
    common
    echo ".include $root/benches/phases.sp"
    echo "Vdd vdd 0 {vdd}"
    echo "xphases $(printf 'ph%d ' $(seq 0 15))phase_source16"
    for k in $(seq 0 15); do echo "Cw_ph$k ph$k 0 {12f*wscale*cscale}"; done
    code_sources s 0 4
    echo "xmux $(printf 'ph%d ' $(seq 0 15))s0 s1 s2 s3 clkp clkn vdd 0 phase_mux16"
    echo "Cload_p clkp 0 {14f*wscale*cscale}"
    echo "Cload_n clkn 0 {14f*wscale*cscale}"
    cat <<EOF
.tran 5p $mux_stop
.control
run
rusage all
meas tran clk_edge when v(clkp)=$half_vdd rise=last
print clk_edge
$(reached_time)
.endc
.end
EOF
} > sweep_mux.sp
run_spice sweep_mux.sp "$mux_stop"

pad_start=$(figure pad_start sweep_front.log)

clk_edge=$(figure clk_edge sweep_mux.log)

# sampling instant of code k, folded into the unit interval of the eye scan
phases=""
for k in $(seq 0 15); do
    phase=$(awk -v e="$clk_edge" -v k="$k" -v s="$step_ps" -v a="$aperture_ps" -v st="$sweep_settle" -v ui="$ui" \
        'BEGIN { t = e * 1e12 + k * s + a - st * 1e12; u = ui * 1e12; p = t - u * int(t / u); if (p < 0) p += u; printf "%.3f", p }')
    phases="${phases:+$phases,}$phase"
done
"$bin/eye_scan" sweep_ctle.txt --pos ctlep --neg ctlen --ui "$ui" --start "$sweep_settle" --at "$phases" > sweep_eye.txt \
    || { echo "lane: eye scan of the sweep failed" >&2; exit 1; }
data_code=$(awk '/^opening_mv at / { v[c++] = $NF }
    END { if (c != 16) exit 1; best = -1; for (i = 0; i < c; i++) if (v[i] > best) { best = v[i]; code = i }; print code }' sweep_eye.txt) \
    || { echo "lane: the eye scan gave fewer than 16 openings" >&2; exit 1; }
edge_code=$(( (data_code + 4) % 16 ))

export root boost data_code edge_code pad_start settle stop
export trims="0 0 0 0"
bash "$root/benches/lane/deck.sh"

supply_current=$(figure supply_current lane.log)

# too few bits (exit 1) still gives the other figures, and the error count is then left unprinted so
# that a lane which recovered nothing cannot meet the error row; a bad file (exit 2) stops the bench
compare_status=0
"$bin/lane_compare" lane_din.txt --vdd "$SIGNOFF_VDD" --start "$settle" > compare.txt || compare_status=$?
if [ "$compare_status" -gt 1 ]; then
    cat compare.txt >&2
    echo "lane: bit compare failed" >&2
    exit 1
fi
"$bin/eye_scan" lane_ctle.txt --pos xlane.ctlep --neg xlane.ctlen --ui "$ui" --start "$settle" > lane_eye.txt \
    || { echo "lane: eye scan of the lane failed" >&2; exit 1; }

if [ "$compare_status" -eq 0 ]; then
    grep -E '^(errors|bits_compared|alignment) = ' compare.txt
else
    grep -E '^bits_compared = ' compare.txt
    echo "lane: too few bits recovered, so no error count is printed" >&2
fi
awk '/^eye_height_mv/ {print "ctle_eye_height_mv = " $3} /^eye_width_ui/ {print "ctle_eye_width_ui = " $3}' lane_eye.txt
# energy: the lane's own supply only, over the compared window
awk -v i="$supply_current" -v v="$SIGNOFF_VDD" -v ui="$ui" 'BEGIN { printf "energy_pj_per_bit = %.4f\n", -i * v * ui * 1e12 }'
grep -E '^phase_energy_pj_per_bit = ' lane_supply.txt || { echo "lane: no phase energy in lane_supply.txt" >&2; exit 1; }
"$bin/lane_clocks" lane_clocks.txt --threshold "$half_vdd" --start "$settle" || { echo "lane: clock measurement failed" >&2; exit 1; }
# pad common mode, set by the termination behind the board's coupling capacitors
awk '/^pad_p/ {p = $3} /^pad_n/ {n = $3} END { if (p == "" || n == "") exit 1; printf "pad_cm_v = %.4f\n", (p + n) / 2 }' lane.log \
    || { echo "lane: no pad levels in lane.log" >&2; exit 1; }
echo "boost_code = $boost"
echo "data_code = $data_code"
echo "edge_code = $edge_code"
# step limit of each ngspice run, smaller where a run had to be repeated
awk '{ sub(/p$/, "", $2); if ($2 + 0 < 5) retried++ } END { printf "spice_reruns = %d\n", retried + 0 }' step_limits.txt
