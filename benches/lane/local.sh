#!/bin/bash
# runs the lane bench outside signoff, with the header and cells that signoff would hand it
# usage: benches/lane/local.sh CORNER [WSCALE]; STANDINS lists cells taken from benches/standins
set -euo pipefail
corner=${1:?corner}
wscale=${2:-1.0}
root=$(pwd)
standins=${STANDINS:-}
dir=$root/build/lane/${corner}_w${wscale}${standins:+_standins}
rm -rf "$dir"
mkdir -p "$dir"

"$root/benches/header.sh" "$corner" "$wscale" > "$dir/header.spice"
for cell in rx_term ctle_stage slicer phase_mux16 retime_ff clkdiv4 demux14; do
    if [[ " $standins " == *" $cell "* ]]; then
        cat "$root/benches/standins/$cell.sp"
    else
        cat "$root/circuits/$cell.sp"
    fi
    echo
done > "$dir/cells.spice"
printf 'osdi %s\nset num_threads=1\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > "$dir/.spiceinit"

vdd=$(awk '/^\.param vdd=/ {sub(/.*=/, ""); print}' "$dir/header.spice")
SIGNOFF_HEADER=$dir/header.spice SIGNOFF_NETLIST=$dir/cells.spice SIGNOFF_DIR=$dir \
    SIGNOFF_CORNER=$corner SIGNOFF_VDD=$vdd SIGNOFF_WSCALE=$wscale \
    SPICE_USERINIT_DIR=$dir bash "$root/benches/lane/run.sh"
