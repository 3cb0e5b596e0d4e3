# helpers of the lane bench scripts, sourced with root set

gray() { echo $(( $1 ^ ($1 >> 1) )); }
level() { if (( ($1 >> $2) & 1 )); then echo "{vdd}"; else echo 0; fi; }

# ngspice can give up with "timestep too small" where the channel's T line meets a sharp kink,
# at one step limit and not at another; such a run is repeated at the next smaller limit until one
# goes through. At ff_0p735v_m40c the first Newton iterate of a slicer's evaluation overshoots the
# rail at 5 and 4 ps and the run stops part way, so that corner starts at 3 ps.
run_spice() {
    local deck=$1 stop_time=$2 log=${1%.sp}.log limits="5p 4p 3p 2p" limit reached reruns=0
    [[ ${SIGNOFF_CORNER:?} == ff_* ]] && limits="3p 2p"
    for limit in $limits; do
        sed -i "s/^\.tran [0-9.]*p /.tran $limit /" "$deck"
        if ngspice -b "$deck" > "$log" 2>&1; then
            reached=$(awk '/^reached_time/ {print $3}' "$log" | tail -n 1)
            if [ -n "$reached" ] && awk -v r="$reached" -v s="$stop_time" 'BEGIN { exit !(r >= s * 0.999) }'; then
                echo "$deck $limit $reruns" >> step_limits.txt
                return 0
            fi
        fi
        if ! grep -q "Timestep too small" "$log"; then
            echo "lane: ngspice failed on $deck or stopped short of $stop_time s, see $log" >&2
            exit 1
        fi
        cp "$log" "${log%.log}_$limit.log"
        reruns=$(( reruns + 1 ))
    done
    echo "lane: $deck stopped short of $stop_time s at every step limit, see $log" >&2
    exit 1
}

# the last time point, which run_spice compares with the stop time
reached_time() {
    echo 'let reached_time = time[length(time) - 1]'
    echo 'echo "reached_time = $&reached_time"'
}

# one figure printed by ngspice as "name = value" in a log
figure() {
    local value
    value=$(awk -v name="$1" '$1 == name { print $3 }' "$2" | tail -n 1)
    [ -n "$value" ] || { echo "lane: no $1 in $2" >&2; exit 1; }
    echo "$value"
}

# The phase muxes' dynamic flops float at DC, so every node gets 10 Gohm to ground. The
# trapezoidal rule takes about a third fewer Newton iterations than gear here, and KLU factors
# the lane's matrix in a third of the time of the default solver.
common() {
    cat <<EOF
.option rshunt=1e10 method=trap klu
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/circuits/rx_frontend.sp
.include $root/benches/channel/channel.sp
.include $SIGNOFF_DIR/far_end_smooth.inc
EOF
}

# The far end's pwl legs as behavioural sources of the same points, which set no breakpoints.
# A breakpoint at every edge corner cost about a tenth of the lane's Newton iterations and moved
# the steps around each clock edge from one edge to the next.
smooth_far_end() {
    awk '
        function fail(text) { print "lane: " text " in " FILENAME > "/dev/stderr"; bad = 1; exit 1 }
        function number(text,   value) {
            value = text
            if (sub(/p$/, "", value)) return value * 1e-12
            if (value !~ /^[-+]?[0-9.]+(e[-+]?[0-9]+)?$/) fail("no number " text)
            return value + 0
        }
        inside && /^\+/ {
            closing = sub(/\)[ \t]*$/, "")
            if (NF != 3) fail("no time and level on a pwl line")
            points = points sprintf(", %.10g, %.10g", number($2), number($3))
            if (closing) {
                printf "B%s %s %s v = pwl(time%s)\n", substr(name, 2), plus, minus, points
                inside = 0
                sources++
            }
            next
        }
        inside { fail("pwl source not closed") }
        /^V[^ ]+ [^ ]+ [^ ]+ pwl\($/ { inside = 1; name = $1; plus = $2; minus = $3; points = ""; next }
        { print }
        END {
            if (bad) exit 1
            if (inside || sources != 2) fail("not two pwl sources")
        }' "$1"
}

# a static code on nets prefix0, prefix1 and so on, each bit behind 100 ohm
code_sources() {
    local prefix=$1 value=$2 width=$3 i
    for ((i = 0; i < width; i++)); do
        echo "V$prefix$i $prefix${i}_drive 0 $(level "$value" "$i")"
        echo "R$prefix$i $prefix${i}_drive $prefix$i 100"
    done
}

# the sources of a code written by code_sources whose bit is 1, which deliver current to the lane
high_sources() {
    local prefix=$1 value=$2 width=$3 i
    for ((i = 0; i < width; i++)); do
        (( (value >> i) & 1 )) && printf 'v%s%d\n' "$prefix" "$i"
    done
    return 0
}


# The rows of a wrdata table up to a time, ending with a row interpolated at that time, so the
# measurements of the compared window see the record that a run stopped there would leave.
window_cut() {
    awk -v stop="$2" '
        NR == 1 { print; next }
        $1 + 0 <= stop + 0 { print; last = $0; next }
        {
            if (last != "") {
                split(last, before)
                previous = before[1] + 0
                if (previous < stop + 0) {
                    fraction = (stop - previous) / ($1 - previous)
                    row = sprintf("%.9e", stop)
                    for (i = 2; i <= NF; i++) row = row sprintf(" %.9e", before[i] + fraction * ($i - before[i]))
                    print row
                }
            }
            cut = 1
            exit
        }
        END { if (!cut) { print "lane: " FILENAME " ends before " stop > "/dev/stderr"; exit 1 } }' "$1"
}
