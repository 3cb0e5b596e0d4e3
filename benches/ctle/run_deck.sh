#!/bin/bash
# usage (as a signoff command bench): bash benches/ctle/run_deck.sh DECK
set -euo pipefail

root=$(pwd)
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}"
deck=$(readlink -f "${1:?usage: run_deck.sh DECK}")
name=$(basename "$deck" .sp)
cd "$SIGNOFF_DIR"

# the retime_ff slaves of the slicer load float with their clocks held, so every node gets a shunt
{
    echo "$name"
    echo ".option rshunt=1e10"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/circuits/rx_frontend.sp"
    echo ".include $root/benches/ctle/slicer_load.sp"
    echo ".include $deck"
    echo ".end"
} > "$name.cir"

# ngspice's notes go to stderr, which would otherwise break into the table lines
TIMEFORMAT=%U
if ! { time ngspice -b "$name.cir" > "$name.log" 2> "$name.err"; } 2> cpu.txt ||
    grep -qE "^Error|aborted" "$name.log" "$name.err"; then
    echo "run_deck: $name failed, see $SIGNOFF_DIR/$name.log" >&2
    exit 1
fi
grep -q "^done$" "$name.log" || { echo "run_deck: $name did not finish, see $SIGNOFF_DIR/$name.log" >&2; exit 1; }
grep -E "^(code|state|clock) " "$name.log" || true
grep -E "^[a-z_0-9]+ = " "$name.log"
echo "cpu_s = $(< cpu.txt)"
