#!/bin/bash
# command bench "flow": rx_core through the stock ORFS flow on ASAP7, then the routed design timed
# at each Liberty corner on its own
set -euo pipefail
cd "$(dirname "$0")/.."

root=$(pwd)
work=$root/build/flow
out=${SIGNOFF_DIR:-$work/bench}
python=${PYTHON:-/usr/bin/python3}

fail() {
    echo "flow: $1" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the ORFS flow"
for tool in make yosys openroad klayout; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
orfs=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# the detailed router spends about a fifth of its processor time in glibc's allocator, and under
# jemalloc the same pass gives the same violations in that much less time
jemalloc=$(ldconfig -p | awk '$1 == "libjemalloc.so.2" { print $NF; exit }')
[ -n "$jemalloc" ] && [ -f "$jemalloc" ] || fail "libjemalloc.so.2 is not installed (Debian package libjemalloc2)"

rm -rf "$work"
mkdir -p "$work" "$out"

# the whole flow from synthesis to the final report, with jemalloc in detailed routing alone,
# because timing repair after the clock tree crashed under it
"${orfs[@]}" grt > "$out/flow.log" 2>&1 &&
    LD_PRELOAD=$jemalloc "${orfs[@]}" 5_2_route >> "$out/flow.log" 2>&1 &&
    "${orfs[@]}" >> "$out/flow.log" 2>&1 ||
    { tail -n 40 "$out/flow.log" >&2; fail "the ORFS flow failed ($out/flow.log)"; }

results=$work/results/asap7/rx_core/base
logs=$work/logs/asap7/rx_core/base

# one openroad session a corner, with that corner's Liberty alone
for corner in slow fast; do
    variable=$(echo "${corner}_LIB_FILES" | tr a-z A-Z)
    libraries=$("${orfs[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
    [ -n "$libraries" ] || fail "no $variable from the flow's configuration"
    FLOW_SDC=$root/flow/constraint.sdc FLOW_RESULTS=$results FLOW_CORNER=$corner FLOW_LIB_FILES=$libraries FLOW_REPORT=$out/timing_$corner.txt \
        openroad -exit -no_init -threads 1 flow/report.tcl > "$out/timing_$corner.log" 2>&1 ||
        { tail -n 20 "$out/timing_$corner.log" >&2; fail "timing at the $corner corner failed"; }
done

"$python" flow/flow_figures.py --slow "$out/timing_slow.txt" --fast "$out/timing_fast.txt" \
    --route "$logs/5_2_route.json" || fail "the flow's reports were not read"

# processor time of the flow and the timing runs, from this shell so that no subshell resets it
times > "$out/times.txt"
awk 'NR == 2 {
    cpu = 0
    for (i = 1; i <= 2; i++) {
        split($i, part, "m")
        sub("s", "", part[2])
        cpu += part[1] * 60 + part[2]
    }
    printf "flow_cpu_s = %.0f\n", cpu
}' "$out/times.txt"
