#!/bin/bash
# usage (as a signoff command bench): bash benches/ctle/offset_trim.sh
set -euo pipefail

root=$(pwd)
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}"
boost=${CTLE_OFFSET_BOOST:-6}
cd "$SIGNOFF_DIR"

# the front end without its trim, for the common-mode shift that the cell itself causes
sed -e '/ctle_offset$/d' -e 's/ c0 c1 c2 c3 c4 c5 c6 vdd vss$/ vdd vss/' \
    -e 's/^\.subckt rx_frontend /.subckt rx_frontend_bare /' -e 's/^\.ends rx_frontend$/.ends rx_frontend_bare/' \
    "$root/circuits/rx_frontend.sp" > rx_frontend_bare.sp
grep -q "ctle_offset" rx_frontend_bare.sp && { echo "offset_trim: the trim is still in the bare front end" >&2; exit 1; }
grep -q "^\.subckt rx_frontend_bare padp padn outp outn b0 b1 b2 vdd vss$" rx_frontend_bare.sp ||
    { echo "offset_trim: the ports of rx_frontend.sp changed, see rx_frontend_bare.sp" >&2; exit 1; }

bit() { (( ($1 >> $2) & 1 )) && echo '{vdd}' || echo 0; }

{
    echo "common offset trim of the front end"
    echo ".option rshunt=1e10"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/circuits/rx_frontend.sp"
    echo ".include $SIGNOFF_DIR/rx_frontend_bare.sp"
    echo ".include $root/benches/ctle/slicer_load.sp"
    echo
    echo "* supplies, apart so that the difference is the trim's own draw"
    echo "Vdd vdd 0 {vdd}"
    echo "Vddbare vddbare 0 {vdd}"
    echo
    echo "* boost code $boost"
    for i in 0 1 2; do
        echo "Vb$i b${i}_drive 0 $(bit "$boost" "$i")"
        echo "Rb$i b${i}_drive b$i 100"
    done
    echo
    echo "* common code: 0 for the operating point, then 127 from 200 ps and 0 again from 1200 ps"
    for i in 0 1 2 3 4 5 6; do
        echo "Vcos$i cos${i}_drive 0 dc 0 pwl(0 0 200p 0 220p {vdd} 1200p {vdd} 1220p 0)"
        echo "Rcos$i cos${i}_drive cos$i 100"
    done
    cat <<'DECK'

* line idle behind the board coupling, both front ends
Rlinep linep 0 50
Rlinen linen 0 50
Ccouplep linep padp 100n
Ccouplen linen padn 100n
Rlinebarep linebarep 0 50
Rlinebaren linebaren 0 50
Ccouplebarep linebarep padbarep 100n
Ccouplebaren linebaren padbaren 100n

Xfront padp padn outp outn b0 b1 b2 cos0 cos1 cos2 cos3 cos4 cos5 cos6 vdd 0 rx_frontend
Xbare padbarep padbaren outbarep outbaren b0 b1 b2 vddbare 0 rx_frontend_bare

* slicer clocks held low through the mux's source impedance
Rclock_dp 0 clk_dp 100
Rclock_dn 0 clk_dn 100
Rclock_ep 0 clk_ep 100
Rclock_en 0 clk_en 100
Xslicers outp outn clk_dp clk_dn clk_ep clk_en vdd 0 ctle_slicer_load_held
Rclockbare_dp 0 clkbare_dp 100
Rclockbare_dn 0 clkbare_dn 100
Rclockbare_ep 0 clkbare_ep 100
Rclockbare_en 0 clkbare_en 100
Xslicersbare outbarep outbaren clkbare_dp clkbare_dn clkbare_ep clkbare_en vddbare 0 ctle_slicer_load_held

.control
DECK
    echo "let supply = $SIGNOFF_VDD"
    cat <<'DECK'
let idle = vector(128)
let common = vector(128)
let draw = vector(128)
let applied = vector(128)
echo "code applied idle_mv cm_v added_ma"
let code = 0
while code < 128
  let bit0 = (code % 2) * supply
  let bit1 = (floor(code / 2) % 2) * supply
  let bit2 = (floor(code / 4) % 2) * supply
  let bit3 = (floor(code / 8) % 2) * supply
  let bit4 = (floor(code / 16) % 2) * supply
  let bit5 = (floor(code / 32) % 2) * supply
  let bit6 = (floor(code / 64) % 2) * supply
  alter vcos0 dc = $&bit0
  alter vcos1 dc = $&bit1
  alter vcos2 dc = $&bit2
  alter vcos3 dc = $&bit3
  alter vcos4 dc = $&bit4
  alter vcos5 dc = $&bit5
  alter vcos6 dc = $&bit6
  op
  let read = 0
  let weight = 1
  foreach net cos0 cos1 cos2 cos3 cos4 cos5 cos6
    let read = read + weight * floor(v($net) / supply + 0.5)
    let weight = 2 * weight
  end
  let now_idle = 1000 * (v(outp) - v(outn))
  let now_common = (v(outp) + v(outn)) / 2
  let now_draw = 1000 * (i(vddbare) - i(vdd))
  let idle[code] = now_idle
  let common[code] = now_common
  let draw[code] = now_draw
  let applied[code] = read
  let bare_common = (v(outbarep) + v(outbaren)) / 2
  echo "code $&code $&read $&now_idle $&now_common $&now_draw"
  let code = code + 1
end
DECK
    cat <<'DECK'
let wrong = vecmax(abs(applied - vector(128)))
if wrong > 0.1
  echo "offset_trim: a code ran with the bits of another"
  quit 1
end
let steps = idle[1,127] - idle[0,126]
let mean_step = (idle[127] - idle[0]) / 127
let low = idle[0]
let high = idle[127]
let middle = idle[64]
echo "range_low_mv = $&low"
echo "range_high_mv = $&high"
echo "idle_code64_mv = $&middle"
let largest = vecmax(steps)
let smallest = vecmin(steps)
echo "largest_step_mv = $&largest"
echo "smallest_step_mv = $&smallest"
echo "mean_step_mv = $&mean_step"
let cm_span = 1000 * (vecmax(common) - vecmin(common))
let cm_bare_high = 1000 * (vecmax(common) - bare_common)
let cm_bare_low = 1000 * (vecmin(common) - bare_common)
let common_middle = common[64]
echo "cm_code64_v = $&common_middle"
echo "cm_bare_v = $&bare_common"
echo "cm_shift_range_mv = $&cm_span"
echo "cm_shift_bare_high_mv = $&cm_bare_high"
echo "cm_shift_bare_low_mv = $&cm_bare_low"
let draw_most = vecmax(draw)
echo "added_supply_ma = $&draw_most"
let tolerance = abs(mean_step) / 2
set tolerance_text = "$&tolerance"
set low_text = "$&low"
set high_text = "$&high"

* settling: every bit back to its pwl, which starts at code 0 as the last op left it
DECK
    for i in 0 1 2 3 4 5 6; do echo "alter vcos$i dc = 0"; done
    cat <<'DECK'
tran 0.5p 2200p
let out = 1000 * (v(outp) - v(outn))
meas tran rise_final avg out from=1100p to=1200p
meas tran fall_final avg out from=2100p to=2200p
let late_rise = (time gt 200p) * (time lt 1200p) * (abs(out - rise_final) gt $tolerance_text) * time
let late_fall = (time gt 1200p) * (abs(out - fall_final) gt $tolerance_text) * time
let rise_settle = (vecmax(late_rise) - 200p) / 125p
let fall_settle = (vecmax(late_fall) - 1200p) / 125p
let rise_error = abs(rise_final - $high_text)
let fall_error = abs(fall_final - ($low_text))
echo "settle_rise_periods = $&rise_settle"
echo "settle_fall_periods = $&fall_settle"
echo "settled_rise_error_mv = $&rise_error"
echo "settled_fall_error_mv = $&fall_error"
let stop = 1e12 * vecmax(time)
echo "stop_ps = $&stop"
echo done
.endc
.end
DECK
} > offset_trim.cir

TIMEFORMAT=%U
if ! { time ngspice -b offset_trim.cir > offset_trim.log 2> offset_trim.err; } 2> cpu.txt ||
    grep -qE "^Error|aborted" offset_trim.log offset_trim.err; then
    echo "offset_trim: ngspice failed, see $SIGNOFF_DIR/offset_trim.log" >&2
    exit 1
fi
grep -q "^done$" offset_trim.log || { echo "offset_trim: the deck did not finish, see $SIGNOFF_DIR/offset_trim.log" >&2; exit 1; }
grep -E "^code " offset_trim.log
grep -E "^[a-z_0-9]+ = " offset_trim.log
echo "cpu_s = $(< cpu.txt)"
