#!/bin/bash
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
bench=$root/benches/channel

fail() {
    echo "FAIL $1"
    echo "channel: 0 passed, 1 failed"
    exit 1
}

command -v ngspice >/dev/null || fail "ngspice is not on the path"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$work" || fail "no work folder"
echo "set num_threads=1" > .spiceinit

for deck in pulse_tran pulse_ac channel_ac; do
    ngspice -b "$bench/$deck.sp" > "$deck.log" 2>&1 || fail "ngspice $deck exited with $?"
    grep -qi error "$deck.log" && fail "ngspice $deck reported an error: $(grep -i -m1 error "$deck.log")"
done

/usr/bin/python3 "$bench/pulse_check.py" pulse_tran.txt pulse_ac.txt pulse_ac_dc.txt channel_loss.txt
