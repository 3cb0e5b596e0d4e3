#!/bin/bash
# mismatch run of both phase muxes as the lane places them, outside the sign-off run
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
: "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"
bin=$root/build/bin
for tool in mismatch char_clock; do
    [ -x "$bin/$tool" ] || { echo "phase_mux seeds: $bin/$tool is missing, run make first" >&2; exit 1; }
done
fail() { echo "phase_mux seeds: $*" >&2; exit 1; }

seeds=${PHASE_MUX_SEEDS:-$(seq 1 20)}
limit_ps=3

# Select timing of the characterisation's mux deck, which char_clock reads: the data mux steps up
# through every code, holding each for two periods and one phase step, and the edge mux runs two
# codes ahead and 15.625 ps later, so that no select change falls on an edge that is read.
setup=105
hold=257.8125
edge_offset=2
edge_delay=15.625
first=$(awk -v s="$setup" 'BEGIN { print 167.5 + 6 * 125 - s }')
stop=$(awk -v f="$first" -v d="$edge_delay" -v h="$hold" -v s="$setup" 'BEGIN { printf "%.0f", f + d + 14 * h + s + 257.8125 + 155 }')

gray() { echo $(( $1 ^ ($1 >> 1) )); }
rail() { [ "$1" -eq 1 ] && echo '{vdd}' || echo 0; }

# one select bit of a mux starting at code offset, as the logic's Gray code behind 100 ohm
select_source() {
    local net=$1 bit=$2 offset=$3 delay=$4 k level next points
    level=$(( ($(gray $(( offset % 16 ))) >> bit) & 1 ))
    points="0 $(rail "$level")"
    for k in $(seq 1 15); do
        next=$(( ($(gray $(( (k + offset) % 16 ))) >> bit) & 1 ))
        if [ "$next" -ne "$level" ]; then
            points="$points $(awk -v f="$first" -v d="$delay" -v h="$hold" -v k="$k" -v r="$(rail "$level")" -v n="$(rail "$next")" \
                'BEGIN { t = f + d + (k - 1) * h; printf "%.4fp %s %.4fp %s", t - 10, r, t + 10, n }')"
            level=$next
        fi
    done
    echo "V$net ${net}_drive 0 pwl($points)"
    echo "R$net ${net}_drive $net 100"
}

# the lane's clocking: both muxes with their phase and output wires, the four slicers, both clock
# buffers, the retimers and the divider, under the lane's own names
clock_lines() {
    awk '
        function flush() {
            if (line != "" && line !~ /^[ \t]*\*/) {
                split(line, field, /[ \t]+/)
                name = tolower(field[1])
                if (name !~ /^(xfront|xdemux_[0-9]+|cw_din[0-9]+|cw_c2p_logic)$/) print line
            }
            line = ""
        }
        /^\.subckt[ \t]+rx_lane([ \t]|$)/ { inside = 1; ports = 1; next }
        !inside { next }
        ports && /^\+/ { next }
        { ports = 0 }
        /^\.ends/ { flush(); exit }
        /^\+/ { line = line " " substr($0, 2); next }
        { flush(); line = $0 }
    ' "$root/circuits/rx_lane.sp"
}

gate_vectors() {
    local mux gate j
    for mux in xmux_data xmux_edge; do
        for gate in np nn; do
            for j in $(seq 0 15); do printf ' v(%s.%s%d)' "$mux" "$gate" "$j"; done
        done
    done
}

deck() {
    local bit slicer i
    echo "* phase muxes of the lane stepping through every code, mismatch seed $1"
    echo ".option rshunt=1e10 method=trap klu"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/benches/phases.sp"
    echo "Vdd vdd 0 {vdd}"
    echo "Vss vss 0 0"
    echo "xphases $(printf 'ph%d ' $(seq 0 15))phase_source16 start=100p"
    for bit in 0 1 2 3; do
        select_source "sd$bit" "$bit" 0 0
        select_source "se$bit" "$bit" "$edge_offset" "$edge_delay"
    done
    for slicer in d0 d1 e0 e1; do
        for i in 0 1 2 3 4 5 6; do
            echo "Vt${slicer}_$i t${slicer}_${i}_drive 0 $([ "$i" -eq 6 ] && echo '{vdd}' || echo 0)"
            echo "Rt${slicer}_$i t${slicer}_${i}_drive t${slicer}_$i 100"
        done
    done
    echo "Vcm cm_drive 0 {0.75*vdd}"
    echo "Rcm_p cm_drive ctlep {250*rscale}"
    echo "Rcm_n cm_drive ctlen {250*rscale}"
    clock_lines
    cat <<EOF
.tran 5p ${stop}p uic
.control
set wr_singlescale
set wr_vecnames
* alters
run
rusage all
wrdata clock_waves.txt v(clk_dp) v(clk_dn) v(clk_ep) v(clk_en)$(gate_vectors)
let reached_time = time[length(time) - 1]
echo "reached_time = \$&reached_time"
echo "done = 1"
.endc
.end
EOF
}

# one seed in its own folder, its line of figures in line.txt once it has run through
run_seed() {
    local seed=$1 work=$SIGNOFF_DIR/seed_$1
    mkdir -p "$work"
    (
        cd "$work"
        deck "$seed" > clock.sp
        "$bin/mismatch" --seed "$seed" --sigma-mv 10 clock.sp > clock.alters || fail "mismatch could not read seed $seed's deck"
        sed -i -e '/^\* alters$/r clock.alters' -e '/^\* alters$/d' clock.sp
        # the lane's step limit; a run that gives up with a time step too small is repeated at the
        # next limit, and every attempt's analysis time is kept
        : > cpu.txt
        for step in 5p 4p 3p; do
            sed -i -E "s/^\.tran [0-9.]+p /.tran $step /" clock.sp
            status=0
            ngspice -b clock.sp > clock.log 2>&1 || status=$?
            awk -F "= " '/^Total analysis time/ { print $2 }' clock.log >> cpu.txt
            if [ "$status" -eq 0 ] && grep -q '^done = 1' clock.log &&
                awk -v stop="$stop" '$1 == "reached_time" { found = 1; if ($3 < (stop - 1) * 1e-12) exit 1 } END { exit !found }' clock.log; then
                break
            fi
            grep -q "Timestep too small" clock.log && [ "$step" != 3p ] || fail "ngspice failed on seed $seed or stopped short of ${stop} ps, see $work/clock.log"
            cp clock.log "clock_$step.log"
        done
        ! grep -q '^Error' clock.log || fail "ngspice reported an error on seed $seed, see $work/clock.log"
        "$bin/char_clock" clock_waves.txt --first-ps "$first" --hold-ps "$hold" --edge-delay-ps "$edge_delay" \
            --edge-offset "$edge_offset" --threshold "$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')" \
            --rows rows.txt --shapes shapes.txt --trace trace.txt > summary.txt || fail "char_clock failed on seed $seed"
        cpu=$(awk '{ total += $1; found = 1 } END { if (found) printf "%.0f", total }' cpu.txt)
        [ -n "$cpu" ] || fail "no analysis time in seed $seed's logs"
        awk -v seed="$seed" -v cpu="$cpu" '
            $1 == "edge_spacing_error_ps" { spacing = $3 }
            $1 == "odd_skew_ps" { skew = $3 }
            $1 == "odd_codes" { odd = $3 }
            $1 == "first_pulse_codes" { first = $3 }
            END {
                if (spacing == "" || skew == "" || odd == "" || first == "") exit 1
                printf "seed %d spacing_error_ps %s odd_skew_ps %s odd_codes %s first_pulse_codes %s cpu_s %.0f\n",
                    seed, spacing, skew, odd, first, cpu
            }' summary.txt > line.txt || fail "char_clock gave no spacing or skew for seed $seed"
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
