#!/bin/bash
# runs the return-loss bench outside signoff, with the header and cells that signoff would hand it
# usage: benches/return_loss/local.sh CORNER [WSCALE]; RUN_FOLDER overrides the run folder
set -euo pipefail
corner=${1:?corner}
wscale=${2:-1.0}
root=$(pwd)
dir=${RUN_FOLDER:-$root/build/return_loss/${corner}_w${wscale}}
mkdir -p "$dir"

"$root/benches/header.sh" "$corner" "$wscale" > "$dir/header.spice"
cat "$root/circuits/rx_term.sp" "$root/circuits/ctle_stage.sp" > "$dir/cells.spice"
printf 'osdi %s\nset num_threads=1\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > "$dir/.spiceinit"

SIGNOFF_HEADER=$dir/header.spice SIGNOFF_NETLIST=$dir/cells.spice SIGNOFF_DIR=$dir \
    SIGNOFF_CORNER=$corner SIGNOFF_WSCALE=$wscale \
    SPICE_USERINIT_DIR=$dir bash "$root/benches/return_loss/run.sh"
