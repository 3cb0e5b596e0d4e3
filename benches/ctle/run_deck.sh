#!/bin/bash
# usage: benches/ctle/run_deck.sh DECK CORNER [WSCALE]
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
deck=$(readlink -f "${1:?usage: run_deck.sh DECK CORNER [WSCALE]}")
corner=${2:?usage: run_deck.sh DECK CORNER [WSCALE]}
wscale=${3:-1.0}
name=$(basename "$deck" .sp)_${corner}_w${wscale}
run=${RUN_FOLDER:-$root/build/frontend/$name}
mkdir -p "$run"

if [ ! -f "$run/.spiceinit" ]; then
    printf 'osdi %s/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n' "${PDK_ROOT:?PDK_ROOT is not set}" > "$run/.spiceinit"
fi
{
    "$root/benches/header.sh" "$corner" "$wscale"
    echo ".include $deck"
    echo ".end"
} > "$run/$name.cir"

cd "$run"
if ! ngspice -b "$name.cir" > "$name.log" 2>&1 || grep -qE "^Error|aborted" "$name.log"; then
    echo "run_deck: $name failed, see $run/$name.log" >&2
    exit 1
fi
grep -vE "^(Doing analysis|Using SPARSE|No\. of Data Rows|Note:|Circuit:|Warning|unrecognized|  \.model| Reference value|$)" "$name.log" |
    grep -vE "^[a-z_0-9]+ += " || true
grep -E "^(worst_db|linear_output_mvppd) = " "$name.log" || true
