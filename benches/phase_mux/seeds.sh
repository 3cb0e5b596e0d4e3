#!/bin/bash
# mismatch run of both phase muxes as the lane places them, outside the sign-off run: the
# characterisation's mux deck and reading on each seed
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
bin=$root/build/bin
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
: "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"
: "${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}"
source "$root/benches/characterise/lib.sh"
source "$root/benches/characterise/clock.sh"
for tool in mismatch char_clock; do
    [ -x "$bin/$tool" ] || fail "$bin/$tool is missing, run make first"
done

seeds=${PHASE_MUX_SEEDS:-$(seq 1 20)}
limit_ps=3

# the slicers' inputs sit at the CTLE output common mode, which the lane's characterisation takes
# from its pulse run; this run has no front end and holds them at 0.75 vdd
ctle_cm=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print 0.75 * v }')

# one seed in its own folder, its line of figures in line.txt once it has run through
run_seed() {
    local work=$SIGNOFF_DIR/seed_$1
    mkdir -p "$work"
    (
        seed=$1
        cd "$work"
        clock_part
        awk -v seed="$seed" -v cpu="$cpu_clock" '
            $1 == "edge_spacing_error_ps" { spacing = $3 }
            $1 == "odd_skew_ps" { skew = $3 }
            $1 == "odd_codes" { odd = $3 }
            $1 == "first_pulse_codes" { first = $3 }
            END {
                if (spacing == "" || skew == "" || odd == "" || first == "" || cpu == "") exit 1
                printf "seed %d spacing_error_ps %s odd_skew_ps %s odd_codes %s first_pulse_codes %s cpu_s %.0f\n",
                    seed, spacing, skew, odd, first, cpu
            }' clock_summary.txt > line.txt || fail "char_clock gave no spacing or skew for seed $seed"
    ) > "$work/seed.out" 2>&1
}

# two seeds at a time, each ngspice on one thread
running=0
for seed in $seeds; do
    run_seed "$seed" &
    running=$((running + 1))
    if [ "$running" -ge 2 ]; then wait -n || true; running=$((running - 1)); fi
done
wait || true

cd "$SIGNOFF_DIR"
: > seeds.txt
for seed in $seeds; do
    line=$SIGNOFF_DIR/seed_$seed/line.txt
    [ -s "$line" ] || { cat "$SIGNOFF_DIR/seed_$seed/seed.out" >&2; fail "seed $seed failed, see $SIGNOFF_DIR/seed_$seed"; }
    cat "$line" >> seeds.txt
done
cat seeds.txt

# worst of each figure over the seeds, against the lane's rows of 3 ps
awk -v limit="$limit_ps" -f "$here/seeds_summary.awk" seeds.txt || fail "the seeds' figures could not be summed up"
