#!/bin/bash
# usage (as a signoff command bench): bash benches/slicer/run.sh BENCH; SLICER_TRIM_LEVELS can
# replace the trim bench's list of levels for a quicker look, and SLICER_LEVEL the level 64 of the
# other benches
set -euo pipefail
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}"
bench=${1:?bench (resolution, trim, aperture or supply)}
root=$(pwd)
here=$root/benches/slicer
body=$here/$bench.sp
[[ -f $body ]] || { echo "slicer run: no bench $bench" >&2; exit 2; }
cd "$SIGNOFF_DIR"

# the line common mode is the CTLE output's at this corner
source "$here/common_mode.sh"
vcm=$(ctle_common_mode) || { echo "slicer run: no CTLE common mode" >&2; exit 1; }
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
  if [[ -n ${SLICER_LEVEL:-} ]]; then
    bits=$(awk -v u="$SLICER_LEVEL" 'BEGIN { for (i = 0; i < 7; i++) printf " b%d=%d", i, int(u / 2^i) % 2 }')
    edits+=(-e "s|^\.param b0=.*|.param$bits|")
  fi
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
