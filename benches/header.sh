#!/bin/bash
# writes the corner header that signoff hands a command bench, for runs outside signoff
# usage: benches/header.sh CORNER [WSCALE]
set -euo pipefail
corner=${1:?corner}
wscale=${2:-1.0}
root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}"

# the corners are read from the locked limits, so they cannot drift from the sign-off run
/usr/bin/python3 - "$root/signoff/edesel.limits.toml" "$corner" "$wscale" "$PDK_ROOT" <<'PY'
import sys, tomllib

limits, name, wscale, pdk = sys.argv[1:]
corners = {c["name"]: c for c in tomllib.load(open(limits, "rb"))["corner"]}
if name not in corners:
    sys.exit(f"header.sh: unknown corner {name}")
corner = corners[name]
params = dict(corner.get("params", {}))
params["wscale"] = float(wscale)
print(f"* {name}")
print(f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm")
print(".option seed=1")
print(f".temp {corner['temp']}")
print(f".param vdd={corner['vdd']}")
for key in ("rscale", "cscale", "wscale"):
    print(f".param {key}={params[key]}")
PY
