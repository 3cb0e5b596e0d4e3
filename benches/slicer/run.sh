#!/bin/bash
# usage (as a signoff command bench): bash benches/slicer/run.sh BENCH; SLICER_TRIM_LEVELS can
# replace the trim bench's list of levels for a quicker look
set -euo pipefail
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}"
bench=${1:?bench (resolution, trim, aperture or supply)}
root=$(pwd)
here=$root/benches/slicer
body=$here/$bench.sp
[[ -f $body ]] || { echo "slicer run: no bench $bench" >&2; exit 2; }
cd "$SIGNOFF_DIR"

# the line common mode is the ctle output's at this corner, from the front end's own operating
# point with the line idle
boost=$(< "$root/benches/lane/boost_code")
{
  echo "front end operating point"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include $root/circuits/rx_frontend.sp"
  echo "Vsupply vdd 0 {vdd}"
  for bit in 0 1 2; do
    if (( (boost >> bit) & 1 )); then echo "Vb$bit b$bit 0 {vdd}"; else echo "Vb$bit b$bit 0 0"; fi
  done
  # common offset code 64, where the front end has one
  if grep -Eq '^\.subckt rx_frontend .* c0 ' "$root/circuits/rx_frontend.sp"; then
    for bit in 0 1 2 3 4 5; do echo "Vc$bit c$bit 0 0"; done
    echo "Vc6 c6 0 {vdd}"
    echo "Xfrontend padp padn outp outn b0 b1 b2 c0 c1 c2 c3 c4 c5 c6 vdd 0 rx_frontend"
  else
    echo "Xfrontend padp padn outp outn b0 b1 b2 vdd 0 rx_frontend"
  fi
  echo "Cwirep outp 0 {8f*wscale*cscale}"
  echo "Cwiren outn 0 {8f*wscale*cscale}"
  echo ".control"
  echo "op"
  echo "let common_mode = (v(outp) + v(outn)) / 2"
  echo 'echo "ctle_common_mode_v = $&common_mode"'
  echo ".endc"
  echo ".end"
} > frontend_op.sp
ngspice -b frontend_op.sp > frontend_op.log 2>&1 || { echo "slicer run: front end operating point failed, see frontend_op.log" >&2; exit 1; }
vcm=$(awk '$1 == "ctle_common_mode_v" { print $3 }' frontend_op.log | tail -n 1)
awk -v v="$vcm" 'BEGIN { exit !(v > 0.3 && v < 0.7) }' ||
  { echo "slicer run: no plausible ctle common mode in frontend_op.log (read '$vcm')" >&2; exit 1; }
echo "ctle_common_mode_v = $vcm"

deck=slicer_$bench.sp
log=slicer_$bench.log
{
  echo "* slicer $bench"
  echo "* the retime_ff on q holds its master on its load while its clock is high, so every node"
  echo "* gets a shunt for the operating point"
  echo ".option rshunt=1e10"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  edits=(-e "1d" -e "s|^\.include stimulus.inc|.include $here/stimulus.inc|" -e "s|^\.param vcm=[^ ]*|.param vcm=$vcm|")
  [[ -n ${SLICER_TRIM_LEVELS:-} ]] && edits+=(-e "s|^set levels = .*|set levels = ( $SLICER_TRIM_LEVELS )|")
  sed "${edits[@]}" "$body"
} > "$deck"
grep -q "^\.param vcm=$vcm " "$deck" || { echo "slicer run: $bench.sp has no vcm parameter to set" >&2; exit 1; }

TIMEFORMAT=%U
if ! { time ngspice -b "$deck" > "$log" 2>&1; } 2> cpu.txt; then
  echo "slicer run: ngspice failed, see $log" >&2
  exit 1
fi

grep -E "^(resolution|trim|aperture|supply):" "$log" >&2 && exit 1
grep -q "^done$" "$log" || { echo "slicer run: $bench did not finish, see $log" >&2; exit 1; }
figures=$(grep -E "^(figure|level) " "$log" || true)
[[ -n $figures ]] || { echo "slicer run: $bench printed no figure, see $log" >&2; exit 1; }
grep -E "^level " <<< "$figures" || true
{ grep -E "^figure " <<< "$figures" || true; } | awk '{ print $2 " = " $3 }'
if [[ $bench == trim ]]; then
  summary=$root/build/bin/slicer_trim_summary
  [[ -x $summary ]] || { echo "slicer run: $summary is not built (make all)" >&2; exit 1; }
  "$summary" "$log" | awk '{ if ($2 == "yes") $2 = 1; else if ($2 == "no") $2 = 0; print $1 " = " $2 }'
fi
echo "cpu_s = $(< cpu.txt)"
