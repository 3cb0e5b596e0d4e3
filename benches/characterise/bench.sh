#!/bin/bash
# the characterisation alone as a sign-off command bench, with the lane's seed and boost code
set -euo pipefail
root=$(pwd)
: "${SIGNOFF_DIR:?}"
export seed=${seed:-1}
export boost=${boost:-$(cat "$root/benches/lane/boost_code")}
cd "$SIGNOFF_DIR"
bash "$root/benches/characterise/run.sh" char
