#!/bin/bash
# usage: benches/demux/run.sh DECK CORNER [WSCALE] [RUNDIR]
# runs a deck of this folder at one corner outside signoff, from the project root
set -euo pipefail

deck=${1:?deck}
corner=${2:?corner}
wscale=${3:-1.0}
root=$(cd "$(dirname "$0")/../.." && pwd)
rundir=${4:-$(mktemp -d)}
mkdir -p "$rundir"
name=$(basename "$deck" .sp)
out=$rundir/${name}_${corner}_w${wscale}

# title line first, then the corner header, then the deck with its includes made absolute
{
    head -n 1 "$deck"
    "$root/benches/header.sh" "$corner" "$wscale"
    tail -n +2 "$deck" | sed "s#^\.include \.\./\.\./#.include $root/#"
} > "$out.sp"

if [ ! -f "$rundir/.spiceinit" ]; then
    printf 'osdi %s/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n' "${PDK_ROOT:?}" > "$rundir/.spiceinit"
fi

cd "$rundir"
TIMEFORMAT='cpu_seconds = %U'
{ time ngspice -b "$out.sp" > "$out.log" 2>&1; } 2> "$out.cpu" || { echo "run.sh: ngspice failed, see $out.log" >&2; exit 1; }
cat "$out.cpu"
grep -aE '^[a-z_0-9]+ = [-0-9]|^start state' "$out.log"
grep -aq '^done' "$out.log" || { echo "run.sh: $out.sp failed a check or stopped short, see $out.log" >&2; exit 1; }
