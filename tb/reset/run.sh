#!/bin/bash
# command bench "reset": rx_core in Icarus from unknown flops through a reset
set -u
cd "$(dirname "$0")/../.."

out=${SIGNOFF_DIR:-build/sim/reset}
mkdir -p "$out"

fail() {
    echo "reset: $1" >&2
    exit 1
}

command -v iverilog > /dev/null || fail "iverilog is not on PATH"
command -v vvp > /dev/null || fail "vvp is not on PATH"

iverilog -g2012 -Wall -o "$out/tb_reset.vvp" -s tb_reset rtl/*.sv tb/reset/tb_reset.sv > "$out/iverilog.log" 2>&1 ||
    { cat "$out/iverilog.log" >&2; fail "iverilog failed"; }
vvp -n "$out/tb_reset.vvp" > "$out/vvp.log" 2>&1 ||
    { cat "$out/vvp.log" >&2; fail "vvp failed"; }

grep -q '^reset test finished$' "$out/vvp.log" || { cat "$out/vvp.log" >&2; fail "the simulation stopped short"; }

# a bench that sees no unknown before the reset could not see one after it either
before=$(sed -n 's/^outputs unknown before reset: \([0-9][0-9]*\)$/\1/p' "$out/vvp.log")
[ -n "$before" ] || fail "no count of unknown outputs before reset in vvp.log"
[ "$before" -gt 0 ] || fail "no output is unknown before reset, so the test cannot see unknowns"

figure=$(grep -c '^unknown_outputs = [0-9][0-9]*$' "$out/vvp.log")
[ "$figure" -eq 1 ] || fail "expected one unknown_outputs line in vvp.log, found $figure"

grep '^unknown: ' "$out/vvp.log" >&2
grep '^unknown_outputs = ' "$out/vvp.log"
