#!/bin/bash
# usage: benches/ctle/frontend_eye.sh CORNER [WSCALE] [CODES]
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
corner=${1:-${SIGNOFF_CORNER:?usage: frontend_eye.sh CORNER [WSCALE] [CODES]}}
wscale=${2:-${SIGNOFF_WSCALE:-1.0}}
codes=${3:-0 1 2 3 4 5 6 7}
run=${RUN_FOLDER:-${SIGNOFF_DIR:-$root/build/frontend/eye_${corner}_w${wscale}}}
mkdir -p "$run"
run=$(cd "$run" && pwd)

idle=32
bits=160
stop_ns=$(awk -v n=$((idle + bits)) 'BEGIN { printf "%.4f", n * 0.0625 }')
start_ns=3.0

# tools
g++ -std=c++17 -O2 -I"$root/measure" -o "$run/prbs_pwl" "$root/measure/prbs_pwl.cpp"
g++ -std=c++17 -O2 -I"$root/measure" -o "$run/eye_scan" "$root/measure/eye_scan.cpp"
"$run/prbs_pwl" --idle $idle --bits $bits --output "$run/far_end.sp"

# outside signoff the run folder needs its own start-up file
if [ -z "${SPICE_USERINIT_DIR:-}" ] && [ ! -f "$run/.spiceinit" ]; then
    printf 'osdi %s/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n' "${PDK_ROOT:?PDK_ROOT is not set}" > "$run/.spiceinit"
fi

{
    echo "* front end eye through the board channel, $corner, wscale $wscale"
    if [ -n "${SIGNOFF_HEADER:-}" ]; then
        echo ".include $SIGNOFF_HEADER"
    else
        "$root/benches/header.sh" "$corner" "$wscale" | tail -n +2
    fi
    if [ -n "${SIGNOFF_NETLIST:-}" ]; then
        echo ".include $SIGNOFF_NETLIST"
    else
        echo ".include $root/circuits/rx_term.sp"
        echo ".include $root/circuits/ctle_stage.sp"
    fi
    cat <<DECK
.include $root/circuits/rx_frontend.sp
.include $root/benches/channel/channel.sp
.include $root/benches/ctle/slicer_load.sp
.include far_end.sp

* gear integration with no step cap, because both the trapezoidal rule and a 1 ps cap stall
* at a PWL corner behind the channel delay line (9.94 ns)
.option method=gear

Vdd vdd 0 {vdd}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0

Xsource farp farn far_end
Xchannel farp farn padp padn board_channel
Xfrontend padp padn outp outn b0 b1 b2 vdd 0 rx_frontend
Xslicers outp outn 0 ctle_slicer_load

.save v(outp) v(outn) v(padp) v(padn) v(vdd) v(b0) v(b1) v(b2)
.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply_text = "\$&supply"
foreach code $codes
  let bit0 = (\$code % 2) * \$supply_text
  let bit1 = (floor(\$code / 2) % 2) * \$supply_text
  let bit2 = floor(\$code / 4) * \$supply_text
  alter vb0 dc = \$&bit0
  alter vb1 dc = \$&bit1
  alter vb2 dc = \$&bit2
  tran 0.5p ${stop_ns}n
  let stop = time[length(time) - 1] * 1e9
  echo "stop_ns_\$code = \$&stop"
  let applied = floor(v(b0)[0] / \$supply_text + 0.5) + 2 * floor(v(b1)[0] / \$supply_text + 0.5) + 4 * floor(v(b2)[0] / \$supply_text + 0.5)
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

echo "corner $corner, wscale $wscale, $bits bits of PRBS-7, eye from ${start_ns} ns"
"$root/benches/ctle/eye_table.sh" "$run" "$stop_ns" "$codes"
cat "$run/cpu.txt"
