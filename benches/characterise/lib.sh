# helpers of the characterisation scripts, sourced with root, bin and work set

# Every slicer of the threshold and aperture decks decides at the same instant, the mid-swing
# crossing of ph0, so that ngspice takes the short steps of the four latches once a period and a
# search acts on all four between one decision and the next.
slicer_crossing_ps=105

# ph0 of a set of bench phases of its own on each slicer's clock, so that each sees one load
slicer_clocks() {
    local slicer clock
    for slicer in d0 d1 e0 e1; do
        case $slicer in d0) clock=clk_dp ;; d1) clock=clk_dn ;; e0) clock=clk_ep ;; e1) clock=clk_en ;; esac
        echo "xclock_$slicer $clock $(printf "clock_${slicer}_%d " $(seq 1 15))phase_source16 start=100p"
    done
}

fail() {
    echo "characterise: $*" >&2
    exit 1
}

gray() { echo $(( $1 ^ ($1 >> 1) )); }

# body lines of rx_lane whose instance name matches the extended regex, continuation lines
# joined, so that a bench places what the lane places under the lane's own names and nets
lane_lines() {
    awk -v pattern="^($1)\$" '
        function flush() {
            if (line != "" && line !~ /^[ \t]*\*/) {
                split(line, field, /[ \t]+/)
                if (tolower(field[1]) ~ pattern) print line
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

# every lane line must be there, so a renamed instance fails here rather than leaving a load out
require_lines() {
    local pattern=$1 count=$2 found
    found=$(lane_lines "$pattern" | wc -l)
    [ "$found" -eq "$count" ] || fail "circuits/rx_lane.sp has $found lines matching '$pattern', expected $count"
}

# a static digital input behind 100 ohm
digital_source() {
    local net=$1 level=$2
    echo "V$net ${net}_drive 0 $([ "$level" -eq 1 ] && echo '{vdd}' || echo 0)"
    echo "R$net ${net}_drive $net 100"
}

# the 7-bit trim level of one slicer on its lane nets t<slicer>_0 .. t<slicer>_6
trim_sources() {
    local slicer=$1 level=$2 i
    for i in 0 1 2 3 4 5 6; do digital_source "t${slicer}_$i" $(( (level >> i) & 1 )); done
}

# ngspice control lines that set the trim level of one slicer on sources written by trim_sources
trim_alters() {
    local slicer=$1 level=$2 i
    for i in 0 1 2 3 4 5 6; do
        echo "alter vt${slicer}_$i dc = $( (( (level >> i) & 1 )) && echo "$SIGNOFF_VDD" || echo 0)"
    done
}

# the 7-bit common offset code of the front end on the lane nets cos0 .. cos6
cos_sources() {
    local code=$1 i
    for i in 0 1 2 3 4 5 6; do digital_source "cos$i" $(( (code >> i) & 1 )); done
}

# ngspice control lines that set the common offset code on sources written by cos_sources
cos_alters() {
    local code=$1 i
    for i in 0 1 2 3 4 5 6; do
        echo "alter vcos$i dc = $( (( (code >> i) & 1 )) && echo "$SIGNOFF_VDD" || echo 0)"
    done
}

# The common head of every deck, with more options, the integration method and the shunt on every
# node after the title where a deck needs them. The slicer decks (threshold, aperture, residual)
# take 1 Gohm: at 10 Gohm the internal nodes of some devices left the matrix near singular, and
# operating points failed at ff_0p735v_m40c after gmin and source stepping. The mux deck keeps
# 10 Gohm for the charge on its dynamic flop nodes.
slicer_shunt=1e9

deck_head() {
    cat <<EOF
$1
.option rshunt=${4:-1e10} method=${3:-gear} klu ${2:-}
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
EOF
}

# a slicer's flip moves by 1 to 3 mV with its time steps at the default reltol of 1e-3, and by
# less than 0.5 mV at 3e-4, so the decks that find flips run at 3e-4
slicer_accuracy="reltol=3e-4"

# the mismatch of the seed on every device of a deck, put where the deck has the line "* alters"
apply_mismatch() {
    local deck=$1 alters=${1%.sp}.alters
    "$bin/mismatch" --seed "$seed" --sigma-mv 10 "$deck" > "$alters" || fail "mismatch could not read $deck"
    grep -q '^\* alters$' "$deck" || fail "$deck has no place for its alter lines"
    sed -i -e "/^\* alters\$/r $alters" -e '/^\* alters$/d' "$deck"
}

# runs one deck; it must print "done = 1" at its end and the last time point as reached_time,
# unless its stop is "searched", where a search ends each analysis as it finds its answer.
# ngspice can give up with a time step too small at a kink of the clipped-sine phases, at one step
# limit and not at another, so a deck runs at the first of its step limits (4 ps, unless it names
# others) and is repeated at the next; the analysis time of every attempt is kept in its .cpu file
run_deck() {
    local deck=$1 stop=$2 limits=${3:-4p 3p 2p} log=${1%.sp}.log cpu=${1%.sp}.cpu limit
    : > "$cpu"
    for limit in $limits; do
        sed -i -E "s/^( *\.?tran) [0-9.]+p /\1 $limit /" "$deck"
        deck_passed "$deck" "$stop" "$limit" && return 0

        # KLU missed an operating point that ngspice's own solver finds (one mismatch seed of the
        # offset run), so a failed operating point is tried once more without it
        if grep -q 'Transient op failed' "$log" && grep -Eq '^\.option.* klu( |$)' "$deck"; then
            cpu_seconds "$log" >> "$cpu" 2> /dev/null || echo 0 >> "$cpu"
            cp "$log" "${log%.log}_klu_$limit.log"
            sed -i -E '/^\.option/ s/ klu( |$)/\1/' "$deck"
            echo "$deck $limit" >> solver_fallbacks.txt
            deck_passed "$deck" "$stop" "$limit" && return 0
        fi

        grep -q 'Timestep too small' "$log" || fail "ngspice failed on $deck, see $log"
        cpu_seconds "$log" >> "$cpu" 2> /dev/null || echo 0 >> "$cpu"
        cp "$log" "${log%.log}_$limit.log"
    done
    fail "$deck stopped with a time step too small at every step limit, see $log"
}

# one ngspice run of a deck that ended, found every operating point and reached its stop time
deck_passed() {
    local deck=$1 stop=$2 limit=$3 log=${1%.sp}.log cpu=${1%.sp}.cpu reached
    ngspice -b "$deck" > "$log" 2>&1 && grep -q '^done = 1' "$log" || return 1

    # a deck of several transients goes on to its end after one of them lost its operating point
    ! grep -q 'Transient op failed' "$log" || return 1
    cpu_seconds "$log" >> "$cpu"
    if [ "$stop" != searched ]; then
        reached=$(awk '$1 == "reached_time" { value = $3 } END { print value }' "$log")
        [ -n "$reached" ] && awk -v r="$reached" -v s="$stop" 'BEGIN { exit !(r >= s * 0.999) }' \
            || fail "$deck stopped short of $stop s, see $log"
    fi
    echo "$deck $limit" >> step_limits.txt
}

# analysis time of every attempt at a deck
deck_cpu() {
    awk '{ total += $1 } END { printf "%.1f\n", total }' "${1%.sp}.cpu"
}

# ngspice analysis time of one log; rusage prints it as a running total
cpu_seconds() {
    awk -F '= ' '/^Total analysis time/ { total = $2; found = 1 } END { if (!found) exit 1; printf "%.1f\n", total }' "$1" \
        || fail "no analysis time in $1"
}

# one value printed by ngspice as "name = value"
figure() {
    local value
    value=$(awk -v name="$1" '$1 == name && $2 == "=" { value = $3 } END { print value }' "$2")
    [ -n "$value" ] || fail "no $1 in $2"
    echo "$value"
}
