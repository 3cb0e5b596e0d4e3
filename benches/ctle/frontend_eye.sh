#!/bin/bash
# usage (as a signoff command bench): bash benches/ctle/frontend_eye.sh; FRONTEND_EYE_CODES picks
# the boost codes, all eight by default
set -euo pipefail

root=$(pwd)
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_CORNER:?}" "${SIGNOFF_WSCALE:?}"
codes=${FRONTEND_EYE_CODES:-0 1 2 3 4 5 6 7}
run=$SIGNOFF_DIR
source "$root/benches/characterise/lib.sh"

idle=32
bits=160
stop_ns=$(awk -v n=$((idle + bits)) 'BEGIN { printf "%.4f", n * 0.0625 }')
start_ns=3.0

# tools
g++ -std=c++17 -O2 -I"$root/measure" -o "$run/prbs_pwl" "$root/measure/prbs_pwl.cpp"
g++ -std=c++17 -O2 -I"$root/measure" -o "$run/eye_scan" "$root/measure/eye_scan.cpp"
"$run/prbs_pwl" --idle $idle --bits $bits --output "$run/far_end.sp"

# the demux and divider of the slicer load have no operating point of their own, so the eye run
# starts with uic from the front end's operating point with the line idle, as the lane does
{
    echo "front end operating point"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/circuits/rx_frontend.sp"
    echo "Vdd vdd 0 {vdd}"
    cos_sources 64
    echo "Xfrontend padp padn outp outn 0 0 0 cos0 cos1 cos2 cos3 cos4 cos5 cos6 vdd 0 rx_frontend"
    echo ".control"
    echo "op"
    echo "print all"
    echo ".endc"
    echo ".end"
} > "$run/frontend_op.sp"
(cd "$run" && ngspice -b frontend_op.sp > frontend_op.log 2>&1) || {
    echo "frontend_eye: front end operating point failed, see $run/frontend_op.log" >&2
    exit 1
}
awk '$2 == "=" && $1 !~ /#/ && ($1 ~ /^xfrontend\./ || $1 ~ /^(padp|padn|outp|outn)$/) { print ".ic v(" $1 ")=" $3 }' \
    "$run/frontend_op.log" > "$run/frontend_ic.sp"
grep -q "^\.ic v(xfrontend\.xterm\.tap)=" "$run/frontend_ic.sp" || {
    echo "frontend_eye: no tap level in $run/frontend_op.log" >&2
    exit 1
}

{
    echo "* front end eye through the board channel, $SIGNOFF_CORNER, wscale $SIGNOFF_WSCALE"
    cat <<DECK
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/circuits/rx_frontend.sp
.include $root/benches/channel/channel.sp
.include $root/benches/ctle/slicer_load.sp
.include $root/benches/phases.sp
.include far_end.sp
.include frontend_ic.sp

* gear integration, because the trapezoidal rule stalls at a PWL corner behind the channel delay
* line
.option method=gear

Vdd vdd 0 {vdd}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0

* common offset code at 64
DECK
    cos_sources 64
    cat <<DECK

Xsource farp farn far_end
Xchannel farp farn padp padn board_channel
Xfrontend padp padn outp outn b0 b1 b2 cos0 cos1 cos2 cos3 cos4 cos5 cos6 vdd 0 rx_frontend

* slicers clocked by bench phases 0, 8, 4 and 12 in place of the muxes
Xphases ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 phase_source16 start=100p
Xslicers outp outn ph0 ph8 ph4 ph12 vdd 0 ctle_slicer_load

.save v(outp) v(outn) v(padp) v(padn) v(vdd) v(b0) v(b1) v(b2)
.control
set wr_singlescale
set wr_vecnames
set supply_text = "$SIGNOFF_VDD"
foreach code $codes
  let bit0 = (\$code % 2) * \$supply_text
  let bit1 = (floor(\$code / 2) % 2) * \$supply_text
  let bit2 = floor(\$code / 4) * \$supply_text
  alter vb0 dc = \$&bit0
  alter vb1 dc = \$&bit1
  alter vb2 dc = \$&bit2
  * a 2 ps step limit follows the slicer kickback within 3.4 mV of a 0.5 ps limit at a fifth of
  * the cost; a run that stalls at a PWL corner is repeated at 1.5 ps
  tran 2p ${stop_ns}n uic
  let stop = time[length(time) - 1] * 1e9
  if stop < ${stop_ns} - 0.001
    echo "code \$code stalled at \$&stop ns with a 2 ps limit"
    tran 1.5p ${stop_ns}n uic
    let stop = time[length(time) - 1] * 1e9
  end
  echo "stop_ns_\$code = \$&stop"
  let last = length(time) - 1
  let applied = floor(v(b0)[last] / \$supply_text + 0.5) + 2 * floor(v(b1)[last] / \$supply_text + 0.5) + 4 * floor(v(b2)[last] / \$supply_text + 0.5)
  echo "code_applied_\$code = \$&applied"
  wrdata wave_code_\$code v(outp) v(outn)
end
.endc
.end
DECK
} > "$run/frontend_eye.cir"

rm -f "$run"/wave_code_* "$run"/eye_code*.log
(cd "$run" && /usr/bin/time -f "cpu_s = %U" -o cpu.txt ngspice -b frontend_eye.cir > frontend_eye.log 2>&1) || {
    echo "frontend_eye: ngspice failed, see $run/frontend_eye.log" >&2
    exit 1
}

for code in $codes; do
    if [ -f "$run/wave_code_$code" ]; then
        "$run/eye_scan" "$run/wave_code_$code" --pos outp --neg outn --start ${start_ns}e-9 > "$run/eye_code$code.log" ||
            echo "frontend_eye: eye_scan failed on code $code" >&2
    fi
done

echo "corner $SIGNOFF_CORNER, wscale $SIGNOFF_WSCALE, $bits bits of PRBS-7, eye from ${start_ns} ns"
"$root/benches/ctle/eye_table.sh" "$run" "$stop_ns" "$codes"
cat "$run/cpu.txt"
