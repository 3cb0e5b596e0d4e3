#!/bin/bash
# usage (as a signoff command bench): bash benches/ctle/offset_trim.sh
set -euo pipefail

root=$(pwd)
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}"
boost=${CTLE_OFFSET_BOOST:-6}
seed=${CTLE_OFFSET_SEED:-}
cd "$SIGNOFF_DIR"

# a mismatch seed puts 10 mV of threshold mismatch on every device of both decks; the draw follows
# the device's path, so the front end without the trim carries the same mismatch as the one with it
if [ -n "$seed" ]; then
    g++ -std=c++17 -O2 -I"$root/measure" -o mismatch "$root/measure/mismatch.cpp" ||
        { echo "offset_trim: the mismatch tool did not build" >&2; exit 1; }
fi
apply_mismatch() {
    [ -n "$seed" ] || return 0
    ./mismatch --seed "$seed" --sigma-mv 10 "$1" > "${1%.cir}.alters" ||
        { echo "offset_trim: mismatch could not read $1" >&2; exit 1; }
    grep -q "delvtrand" "${1%.cir}.alters" || { echo "offset_trim: no device of $1 took a mismatch" >&2; exit 1; }
    sed -i -e "/^\.control\$/r ${1%.cir}.alters" "$1"
}

# the front end without its trim, for the common-mode shift and the supply that the cell adds
sed -e '/ctle_offset$/d' -e 's/ c0 c1 c2 c3 c4 c5 c6 vdd vss$/ vdd vss/' \
    -e 's/^\.subckt rx_frontend /.subckt rx_frontend_bare /' -e 's/^\.ends rx_frontend$/.ends rx_frontend_bare/' \
    "$root/circuits/rx_frontend.sp" > rx_frontend_bare.sp
if grep -q "ctle_offset" rx_frontend_bare.sp ||
    ! grep -q "^\.subckt rx_frontend_bare padp padn outp outn b0 b1 b2 vdd vss$" rx_frontend_bare.sp; then
    echo "offset_trim: rx_frontend.sp no longer has the form this bench strips, see rx_frontend_bare.sp" >&2
    exit 1
fi

bit() { (( ($1 >> $2) & 1 )) && echo '{vdd}' || echo 0; }

# the parts both decks share: supply, boost code, idle line and the lane's load with its clocks held low
common() {
    echo ".option rshunt=1e10"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $1"
    echo ".include $root/benches/ctle/slicer_load.sp"
    echo "Vdd vdd 0 {vdd}"
    for i in 0 1 2; do
        echo "Vb$i b${i}_drive 0 $(bit "$boost" "$i")"
        echo "Rb$i b${i}_drive b$i 100"
    done
    cat <<'DECK'
Rlinep linep 0 50
Rlinen linen 0 50
Ccouplep linep padp 100n
Ccouplen linen padn 100n
Rclock_dp 0 clk_dp 100
Rclock_dn 0 clk_dn 100
Rclock_ep 0 clk_ep 100
Rclock_en 0 clk_en 100
Xslicers outp outn clk_dp clk_dn clk_ep clk_en vdd 0 ctle_slicer_load_held
DECK
}

run() {
    local name=$1
    TIMEFORMAT=%U
    if ! { time ngspice -b "$name.cir" > "$name.log" 2> "$name.err"; } 2> "$name.cpu" ||
        grep -qE "^Error|aborted" "$name.log" "$name.err"; then
        echo "offset_trim: ngspice failed on $name.cir, see $SIGNOFF_DIR/$name.log" >&2
        exit 1
    fi
    grep -q "^done$" "$name.log" || { echo "offset_trim: $name.cir did not finish, see $SIGNOFF_DIR/$name.log" >&2; exit 1; }
}

{
    echo "front end without the offset trim"
    common "$SIGNOFF_DIR/rx_frontend_bare.sp"
    echo "Xfront padp padn outp outn b0 b1 b2 vdd 0 rx_frontend_bare"
    cat <<'DECK'
.control
op
let bare_common = (v(outp) + v(outn)) / 2
let bare_draw = -1000 * i(vdd)
echo "bare_common $&bare_common"
echo "bare_draw $&bare_draw"
echo done
.endc
.end
DECK
} > offset_bare.cir
apply_mismatch offset_bare.cir
run offset_bare
read -r _ bare_common < <(grep "^bare_common " offset_bare.log)
read -r _ bare_draw < <(grep "^bare_draw " offset_bare.log)

# The dc sweep steps the code through every value, each point starting from the last, and the bit
# sources decode it. The step source is 0 in the sweep and sets every bit from 200 ps to 950 ps of
# the transient, which starts at code 0.
{
    echo "common offset trim of the front end"
    common "$root/circuits/rx_frontend.sp"
    echo "Xfront padp padn outp outn b0 b1 b2 cos0 cos1 cos2 cos3 cos4 cos5 cos6 vdd 0 rx_frontend"
    echo "Vcode code 0 0"
    echo "Vstep step 0 pwl(0 0 200p 0 220p {vdd} 950p {vdd} 970p 0)"
    for i in 0 1 2 3 4 5 6; do
        echo "Bcos$i cos${i}_drive 0 v = {vdd} * (floor((v(code) + 0.5) / $((1 << i))) - 2 * floor((v(code) + 0.5) / $((2 << i)))) + v(step)"
        echo "Rcos$i cos${i}_drive cos$i 100"
    done
    echo ".control"
    echo "let supply = $SIGNOFF_VDD"
    echo "let bare_common = $bare_common"
    echo "let bare_draw = $bare_draw"
    cat <<'DECK'
dc vcode 0 127 1
let applied = 0 * v(code)
let weight = 1
foreach net cos0 cos1 cos2 cos3 cos4 cos5 cos6
  let applied = applied + weight * floor(v($net) / supply + 0.5)
  let weight = 2 * weight
end
let wrong = vecmax(abs(applied - floor(v(code) + 0.5)))
if wrong > 0.1
  echo "offset_trim: a code ran with the bits of another"
  quit 1
end
if length(applied) <> 128
  echo "offset_trim: the sweep did not reach every code"
  quit 1
end
let idle = 1000 * (v(outp) - v(outn))
let common = (v(outp) + v(outn)) / 2
let added = -1000 * i(vdd) - bare_draw
set wr_singlescale
set wr_vecnames
wrdata offset_codes.txt applied idle common added

let steps = idle[1,127] - idle[0,126]
let mean_step = (idle[127] - idle[0]) / 127
let low = idle[0]
let high = idle[127]
let middle = idle[64]
let common_middle = common[64]
let largest = vecmax(steps)
let smallest = vecmin(steps)
let cm_span = 1000 * (vecmax(common) - vecmin(common))
let cm_bare_high = 1000 * (vecmax(common) - bare_common)
let cm_bare_low = 1000 * (vecmin(common) - bare_common)
let added_most = vecmax(added)
echo "range_low_mv = $&low"
echo "range_high_mv = $&high"
echo "idle_code64_mv = $&middle"
let largest_at = vecmax((steps ge largest) * (vector(127) + 1))
let smallest_at = vecmax((steps le smallest) * (vector(127) + 1))
echo "largest_step_mv = $&largest"
echo "largest_step_code = $&largest_at"
echo "smallest_step_mv = $&smallest"
echo "smallest_step_code = $&smallest_at"
echo "mean_step_mv = $&mean_step"
echo "cm_code64_v = $&common_middle"
echo "cm_bare_v = $&bare_common"
echo "cm_shift_range_mv = $&cm_span"
echo "cm_shift_bare_high_mv = $&cm_bare_high"
echo "cm_shift_bare_low_mv = $&cm_bare_low"
echo "added_supply_ma = $&added_most"
let tolerance = abs(mean_step) / 2
set tolerance_text = "$&tolerance"
set low_text = "$&low"
set high_text = "$&high"

* settling of a full-scale step each way from the middle of the code edge, judged against half a mean step
tran 0.5p 1700p
let out = 1000 * (v(outp) - v(outn))
meas tran rise_final avg out from=850p to=950p
meas tran fall_final avg out from=1600p to=1700p
let late_rise = (time gt 210p) * (time lt 950p) * (abs(out - rise_final) gt $tolerance_text) * time
let late_fall = (time gt 960p) * (abs(out - fall_final) gt $tolerance_text) * time
let rise_settle = (vecmax(late_rise) - 210p) / 125p
let fall_settle = (vecmax(late_fall) - 960p) / 125p
wrdata offset_settling.txt out
let rise_error = abs(rise_final - ($high_text))
let fall_error = abs(fall_final - ($low_text))
let stop = 1e12 * vecmax(time)
echo "settle_rise_periods = $&rise_settle"
echo "settle_fall_periods = $&fall_settle"
echo "settled_rise_error_mv = $&rise_error"
echo "settled_fall_error_mv = $&fall_error"
echo "stop_ps = $&stop"
echo done
.endc
.end
DECK
} > offset_trim.cir
apply_mismatch offset_trim.cir
run offset_trim

awk 'NR == 1 && !($2 == "applied" && $3 == "idle" && $4 == "common" && $5 == "added") { exit 1 }
    NR > 1 { printf "code %d idle_mv %.3f cm_v %.4f added_ma %.4f\n", $2, $3, $4, $5; rows++ }
    END { exit rows != 128 }' offset_codes.txt || { echo "offset_trim: offset_codes.txt is not the table of 128 codes" >&2; exit 1; }
grep -E "^[a-z_0-9]+ = " offset_trim.log
awk '/^stop_ps = / { exit !($3 > 1699) }' offset_trim.log || { echo "offset_trim: the transient stopped early" >&2; exit 1; }
[ -n "$seed" ] && echo "seed = $seed"
echo "cpu_s = $(cat offset_bare.cpu offset_trim.cpu | awk '{ total += $1 } END { print total }')"
