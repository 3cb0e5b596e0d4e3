#!/bin/bash
# runs a command bench of signoff/edesel.toml outside signoff, with the header, cells and
# environment that signoff would hand it
# usage: benches/local.sh BENCH CORNER [WSCALE]; STANDINS lists cells taken from benches/standins
set -euo pipefail
bench=${1:?bench}
corner=${2:?corner}
wscale=${3:-1.0}
root=$(pwd)
standins=${STANDINS:-}
dir=$root/build/$bench/${corner}_w${wscale}${standins:+_standins}
rm -rf "$dir"
mkdir -p "$dir"

read -r command cells < <(/usr/bin/python3 - "$root/signoff/edesel.toml" "$bench" <<'PY'
import sys, tomllib

config, name = sys.argv[1:]
benches = {b["name"]: b for b in tomllib.load(open(config, "rb"))["bench"]}
if name not in benches:
    sys.exit(f"local.sh: no bench named {name} in {config}")
cells = benches[name]["cell"]
cells = [cells] if isinstance(cells, str) else cells
print(benches[name]["command"].split()[-1], " ".join(cells))
PY
)

"$root/benches/header.sh" "$corner" "$wscale" > "$dir/header.spice"
for cell in $cells; do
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
    SPICE_USERINIT_DIR=$dir bash "$root/$command"
