#!/bin/bash
# usage: benches/slicer/run.sh BENCH CORNER [WSCALE] [VCM]
set -euo pipefail
bench=${1:?bench (resolution, trim, aperture or supply)}
corner=${2:?corner}
wscale=${3:-1.0}
vcm=${4:-}
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
body=$here/$bench.sp
[[ -f $body ]] || { echo "slicer run: no bench $bench" >&2; exit 2; }

deck=slicer_${bench}_${corner}_w${wscale}${vcm:+_cm$vcm}.sp
log=${deck%.sp}.log
{
  echo "* slicer $bench"
  if [[ -n ${SIGNOFF_HEADER:-} ]]; then echo "$SIGNOFF_HEADER"; else "$root/benches/header.sh" "$corner" "$wscale"; fi
  echo ".include $root/circuits/slicer.sp"
  edits=(-e "1d" -e "s|^\.include stimulus.inc|.include $here/stimulus.inc|")
  [[ -n $vcm ]] && edits+=(-e "s|^\.param vcm=[^ ]*|.param vcm=$vcm|")
  sed "${edits[@]}" "$body"
} > "$deck"

TIMEFORMAT=%U
if ! { time ngspice -b "$deck" > "$log" 2>&1; } 2> "$log.cpu"; then
  echo "slicer run: ngspice failed, see $log" >&2
  exit 1
fi
cpu=$(< "$log.cpu")

grep -E "^(resolution|trim|aperture|supply):" "$log" >&2 && exit 1
figures=$(grep -E "^(figure|code) " "$log" || true)
[[ -n $figures ]] || { echo "slicer run: $bench printed no figure, see $log" >&2; exit 1; }
echo "$figures" | sed 's/^figure //'
if [[ $bench == trim ]]; then
  summary=$root/build/bin/slicer_trim_summary
  [[ -x $summary ]] || { echo "slicer run: $summary is not built (make all)" >&2; exit 1; }
  "$summary" "$log"
fi
echo "cpu_s $cpu"
