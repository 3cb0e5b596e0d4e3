#!/bin/bash
# bench slicer_offset: one ngspice run a mismatch seed of the front end and the four slicers,
# which searches the common code and then the slicer levels with the line idle, and reads each
# slicer's residual offset on a far-end ramp
set -euo pipefail

root=$(pwd)
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}"
bin=$root/build/bin
for tool in mismatch char_residual slicer_offset_summary; do
    [ -x "$bin/$tool" ] || { echo "slicer_offset: $bin/$tool is missing; run make first" >&2; exit 2; }
done
cd "$SIGNOFF_DIR"
source "$root/benches/characterise/lib.sh"

fail() {
    echo "slicer_offset: $*" >&2
    exit 1
}

# seed 1 is the lane's seed, and the trim gain is measured on the first seed alone
seeds=${SLICER_OFFSET_SEEDS:-$(seq 1 20)}
gain_seeds=${SLICER_OFFSET_GAIN_SEEDS:-$(echo $seeds | cut -d' ' -f1)}
boost=$(cat "$root/benches/lane/boost_code")

# Every trial is judged on the decisions of the clock edges that follow it by at least
# settle_ps, so no trial waits for a trim to settle. The settings below the two fixed times
# change the bench only for its own checks: more periods of waiting or more decisions a trial,
# and other step limits, tolerances or integration methods.
read_ps=65
settle_ps=60
hold=${SLICER_OFFSET_HOLD:-0}
votes=${SLICER_OFFSET_VOTES:-1}
# reltol 3e-4 at a 5 ps limit, the tolerance of the characterisation's slicer decks, moved the
# common code by one and residuals by up to 6 mV against this one
step_limits=${SLICER_OFFSET_STEP:-2p 1p}
accuracy=${SLICER_OFFSET_ACCURACY:-reltol=1e-4}
method=${SLICER_OFFSET_METHOD:-gear}
shift_codes=6
slicers="d0 e0 d1 e1"
declare -A clock_edge_ps=([d0]=105 [e0]=136.25 [d1]=167.5 [e1]=198.75)

# the first edge of a slicer at or after a time, as the count of periods since its first edge
first_edge() {
    awk -v e="${clock_edge_ps[$1]}" -v t="$2" 'BEGIN { n = (t - e) / 125; k = int(n); if (k < n) k++; if (k < 0) k = 0; print k }'
}

edge_ps() {
    awk -v e="${clock_edge_ps[$1]}" -v n="$2" 'BEGIN { printf "%.2f", e + n * 125 }'
}

later() {
    awk -v a="$1" -v b="$2" 'BEGIN { print (a > b ? a : b) }'
}

plus() {
    awk -v a="$1" -v b="$2" 'BEGIN { printf "%.2f", a + b }'
}

# reads of one trial of one slicer applied at a time, one line "time kind slicer step last"
trial_reads() {
    local kind=$1 slicer=$2 step=$3 applied=$4 n j last
    n=$(first_edge "$slicer" "$(plus "$applied" $(( settle_ps + 125 * hold )))")
    for (( j = 0; j < votes; j++ )); do
        last=$(( j == votes - 1 ? 1 : 0 ))
        echo "$(plus "$(edge_ps "$slicer" $(( n + j )))" $read_ps) $kind $slicer $step $last"
    done
}

# Schedule: the common code from 64 by seven trials, each judged by the four slicers at once and
# applied after the last read of the one before; then the levels of the four slicers, each on its
# own clock; on the seeds that measure the trim gain, the same search again with the common code
# moved by shift_codes; then the ramp.
schedule() {
    local step slicer applied=0 end search from
    : > events.txt
    for step in 0 1 2 3 4 5 6; do
        for slicer in $slicers; do trial_reads common "$slicer" "$step" "$applied"; done > trial.txt
        end=$(sort -n -k1,1 trial.txt | tail -n 1 | cut -d' ' -f1)

        # only the read that ends the trial decides it
        awk -v t="$end" '{ $5 = ($1 == t) } { print }' trial.txt >> events.txt
        applied=$end
        [ "$step" = 0 ] && first_trial_end=$end
    done
    rm -f trial.txt
    common_end=$applied

    end=$common_end
    gain_end=
    for search in level $([ "$with_gain" = 1 ] && echo gain); do
        from=$end
        for slicer in $slicers; do
            applied=$from
            for step in 0 1 2 3 4 5 6; do
                trial_reads "$search" "$slicer" "$step" "$applied" >> events.txt
                applied=$(tail -n 1 events.txt | cut -d' ' -f1)
            done
            end=$(later "$end" "$applied")
        done
        [ "$search" = level ] && level_end=$end
        [ "$search" = gain ] && gain_end=$end
    done
    search_end=$end
    sort -n -k1,1 events.txt > events.tmp && mv events.tmp events.txt
}

# Residual: the far end drops 60 ps before the last read of the searches, which the channel
# delays by more than that, to 40 mV below the idle level at the CTLE output, and ramps up: a
# coarse part to 8 mV below the idle level over three periods, a fine part to 16 mV above it over
# nine periods and a coarse part to 60 mV above it over two periods.
# The far end moves by the CTLE output's span over a DC gain of 0.7, and the channel's slow tail
# leaves the CTLE output well short of that and about 250 ps late, which does not matter because
# the decisions are read against the CTLE output itself. The first read of the ramp is taken 280 ps
# after the drop, near the bottom of the dip, so that a slicer far from its flip still reads one.
# The run ends 520 ps after the fine part, once every slicer has decided on the upper coarse part,
# at least 16 mV above the idle level at typical, so that a flip beyond the ramp still gives a bound
# that fails the row.
ctle_gain=0.7
ramp_levels_mv="40 8 16 60"
ramp_times() {
    awk -v g="$search_end" 'BEGIN {
        drop = g - 60; low = drop + 60; fine = low + 375; high = fine + 9 * 125; top = high + 250
        printf "%.0f %.0f %.0f %.0f %.0f %.0f %.0f\n", drop, low, fine, high, top, high + 520, drop + 280 }'
}

# the coupling capacitors of the board pass every change of the far end and block its own level
far_end() {
    local leg sign
    echo ".subckt far_end outp outn"
    for leg in p n; do
        sign=$([ $leg = p ] && echo 1 || echo -1)
        awk -v s="$sign" -v g="$ctle_gain" -v leg="$leg" -v t="$drop $low $fine $high $top" -v mv="$ramp_levels_mv" 'BEGIN {
            split(t, at, " "); split(mv, level, " ")
            for (i = 1; i <= 4; i++) v[i] = s * level[i] / g * 1e-3
            printf "Vfar%s source%s 0 pwl(0 0 %dp 0 %dp %g %dp %g %dp %g %dp %g)\n", leg, leg, at[1], at[2], -v[1],
                at[3], -v[2], at[4], v[3], at[5], v[4] }'
        echo "Rfar$leg source$leg out$leg 50"
    done
    echo ".ends far_end"
}

# control lines that put the level in the vector level_<slicer> on its seven sources
level_alters() {
    local slicer=$1 vector=${2:-level_$1} i
    for i in 0 1 2 3 4 5 6; do
        echo "let bit = (floor($vector/$(( 1 << i ))) % 2)*$SIGNOFF_VDD"
        echo "alter vt${slicer}_$i dc = \$&bit"
    done
}

cos_vector_alters() {
    local i
    for i in 0 1 2 3 4 5 6; do
        echo "let bit = (floor(cos_code/$(( 1 << i ))) % 2)*$SIGNOFF_VDD"
        echo "alter vcos$i dc = \$&bit"
    done
}

# One transient with a stop at every read. A trial keeps its bit while its ones are fewer than
# half its decisions, since a higher code or level gives more ones, so the search ends at the
# highest code or level whose decisions stay below half. The common code counts the decisions of
# all four slicers. What the searches find goes to a file of its own, because ngspice's messages
# on stderr can split a line of the log.
search_control() {
    local time kind slicer step last started=0 bit
    echo "echo \"* found by the searches\" > found.txt"
    echo "let cos_kept = 0"
    echo "let cos_code = 64"
    echo "let ones_common = 0"
    for slicer in $slicers; do
        echo "let kept_$slicer = 0"
        echo "let level_$slicer = 64"
        echo "let found_$slicer = 64"
        echo "let ones_$slicer = 0"
    done
    while read -r time kind slicer step last; do
        echo "delete all"
        echo "stop when time > ${time}p"
        if (( started == 0 )); then
            echo "tran 5p ${stop_ps}p"
            started=1
        else
            echo "resume"
        fi
        bit=$(( 64 >> step ))
        case $kind in
        common)
            echo "if v($slicer)[length(time) - 1] gt $SIGNOFF_VDD/2"
            echo "  let ones_common = ones_common + 1"
            echo "end"
            (( last )) || continue
            echo "if ones_common lt $(( 2 * votes ))"
            echo "  let cos_kept = cos_code"
            echo "end"
            echo "let ones_common = 0"
            if (( step < 6 )); then
                echo "let cos_code = cos_kept + $(( bit >> 1 ))"
            else
                echo "let cos_code = cos_kept"
                echo "echo \"cos = \$&cos_code\" >> found.txt"
            fi
            cos_vector_alters
            ;;
        level|gain)
            echo "if v($slicer)[length(time) - 1] gt $SIGNOFF_VDD/2"
            echo "  let ones_$slicer = ones_$slicer + 1"
            echo "end"
            (( last )) || continue
            echo "if ones_$slicer lt $votes/2"
            echo "  let kept_$slicer = level_$slicer"
            echo "end"
            echo "let ones_$slicer = 0"
            if (( step < 6 )); then
                echo "let level_$slicer = kept_$slicer + $(( bit >> 1 ))"
                level_alters "$slicer"
            elif [ "$kind" = level ]; then
                echo "let found_$slicer = kept_$slicer"
                echo "echo \"level_$slicer = \$&found_$slicer\" >> found.txt"
                level_alters "$slicer" "found_$slicer"
                # the gain search starts once the last slicer has found its level
                if [ "$with_gain" = 1 ] && awk -v t="$time" -v e="$level_end" 'BEGIN { exit !(t >= e) }'; then
                    gain_start
                fi
            else
                echo "echo \"shifted_level_$slicer = \$&kept_$slicer\" >> found.txt"
                level_alters "$slicer" "found_$slicer"
                if awk -v t="$time" -v e="$gain_end" 'BEGIN { exit !(t >= e) }'; then
                    echo "let cos_code = cos_kept"
                    cos_vector_alters
                fi
            fi
            ;;
        esac
    done < events.txt
    echo "delete all"
    echo "resume"
}

# The common code moves by shift_codes to the side that leaves the slicers the more room, so that
# no slicer's second search runs into an end of its range.
gain_start() {
    local slicer
    echo "let lowest = 127"
    echo "let highest = 0"
    for slicer in $slicers; do
        echo "if found_$slicer lt lowest"
        echo "  let lowest = found_$slicer"
        echo "end"
        echo "if found_$slicer gt highest"
        echo "  let highest = found_$slicer"
        echo "end"
        echo "let kept_$slicer = 0"
        echo "let level_$slicer = 64"
        level_alters "$slicer"
    done
    # a lower common code lowers the CTLE output and sends the levels up
    echo "let cos_code = cos_kept + $shift_codes"
    echo "if 127 - highest ge lowest"
    echo "  let cos_code = cos_kept - $shift_codes"
    echo "end"
    echo "if cos_code lt 0"
    echo "  let cos_code = cos_kept + $shift_codes"
    echo "end"
    echo "if cos_code gt 127"
    echo "  let cos_code = cos_kept - $shift_codes"
    echo "end"
    echo "echo \"shifted_cos = \$&cos_code\" >> found.txt"
    cos_vector_alters
}

# The idle level of each search is the mean CTLE output over whole periods that end at its last
# read: the last period of the first trial (code 64), the level search and the gain search.
idle_windows() {
    awk -v a="$first_trial_end" -v c="$common_end" -v l="$level_end" -v g="${gain_end:-0}" -v s="$settle_ps" 'BEGIN {
        n = int((l - c - s) / 125); m = int((g - l - s) / 125)
        printf "%.2f %.2f %.2f %.2f %.2f %.2f\n", a - 125, a, l - 125 * n, l, g - 125 * m, g }'
}

seed_circuit() {
    local slicer i
    echo ".include $root/circuits/rx_frontend.sp"
    echo ".include $root/benches/channel/channel.sp"
    echo ".include $root/benches/phases.sp"
    echo ".include $work/far_end.inc"
    echo "Vdd vdd 0 {vdd}"
    echo "Vss vss 0 0"
    echo "xphases clk_dp ph1 ph2 ph3 clk_ep ph5 ph6 ph7 clk_dn ph9 ph10 ph11 clk_en ph13 ph14 ph15 phase_source16 start=100p"
    echo "xfar farp farn far_end"
    echo "xchannel farp farn padp padn board_channel"
    for i in 0 1 2; do digital_source "b$i" $(( (boost >> i) & 1 )); done
    cos_sources 64
    for slicer in d0 d1 e0 e1; do trim_sources "$slicer" 64; done
    lane_lines "$lane_pattern"
}

# one seed: the lane's front end with the board channel, the four slicers on the CTLE output with
# their clock, input and output wires, the clock buffers and the retiming rank behind them, all
# under the lane's names, and the lane's clocks from the bench phases. A transient that stops with
# a time step too small leaves the control lines to run on, so "done" is printed only at the last
# time point, and run_deck then repeats the seed at the next step limit.
seed_deck() {
    local slicer
    deck_head "slicer offset: common and slicer trim searches and residual, mismatch seed $seed" \
        "$accuracy" "$method" "$slicer_shunt"
    seed_circuit
    echo ".include $start_point"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "* alters"
    search_control
    echo "rusage all"
    echo "let line = v(ctlep) - v(ctlen)"
    echo "meas tran idle_64 avg line from=${idle64_from}p to=${idle64_to}p"
    echo "meas tran idle_trimmed avg line from=${level_from}p to=${level_to}p"
    [ "$with_gain" = 1 ] && echo "meas tran idle_shifted avg line from=${gain_from}p to=${gain_to}p"
    for slicer in idle_64 idle_trimmed $([ "$with_gain" = 1 ] && echo idle_shifted); do
        echo "let value = 1000*$slicer"
        echo "echo \"${slicer}_mv = \$&value\" >> found.txt"
    done
    echo "wrdata offset_waves.txt v(ctlep) v(ctlen) v(d0) v(d1) v(e0) v(e1) v(clk_dp) v(clk_dn) v(clk_ep) v(clk_en)"
    echo "let reached_time = time[length(time) - 1]"
    echo "echo \"reached_time = \$&reached_time\""
    echo "if reached_time ge ${stop_ps}e-12*0.999"
    echo '  echo "done = 1"'
    echo "end"
    echo ".endc"
    echo ".end"
}

# the lane's lines from the CTLE output to the retiming rank; the divider and the demuxes behind
# the rank are left out, and the buffered data clocks keep their wire to the divider
lane_pattern='xfront|cw_ctle[pn]|xslicer_(d0|d1|e0|e1)|cw_clk_(dp|dn|ep|en)|cw_[de][01](_b)?'
lane_pattern+='|xclkbuf_(data|edge)|xretime_(d0|d1|e0a|e0b|e1)|cw_(d0|d1|e0|e1)_r|cw_e0_ab|cw_clkdiv_[pn]'
require_lines 'xfront' 1
require_lines 'xslicer_(d0|d1|e0|e1)' 4
require_lines 'cw_ctle[pn]' 2
require_lines 'xclkbuf_(data|edge)' 2
require_lines 'xretime_(d0|d1|e0a|e0b|e1)' 5
lane_lines 'xslicer_(d0|d1|e0|e1)' | grep -q ' td0_6 \| td1_6 \| te0_6 \| te1_6 ' \
    || fail "the lane's slicers have no seventh trim pin"
lane_lines 'xfront' | grep -q ' cos6 ' || fail "the lane's front end has no common code pins"

# one seed in its own folder, its line of figures in line.txt once it has run through
run_seed() {
    local seed=$1 work=$SIGNOFF_DIR/seed_$1 slicer with_gain=0
    [[ " $gain_seeds " == *" $1 "* ]] && with_gain=1
    mkdir -p "$work"
    (
        cd "$work"
        rm -f line.txt found.txt
        schedule
        read -r idle64_from idle64_to level_from level_to gain_from gain_to <<< "$(idle_windows)"
        read -r drop low fine high top stop_ps ramp_from <<< "$(ramp_times)"
        far_end > far_end.inc
        seed_deck > offset.sp
        apply_mismatch offset.sp
        run_deck offset.sp "${stop_ps}e-12" "$step_limits"
        ! grep -q '^Error' offset.log || fail "ngspice reported an error for seed $seed, see offset.log"
        "$bin/char_residual" offset_waves.txt --vdd "$SIGNOFF_VDD" --idle-from-ps "$level_from" \
            --idle-to-ps "$level_to" --ramp-from-ps "$ramp_from" --outside-ramp bound > residual.txt \
            || fail "the residual scan of seed $seed failed"
        {
            printf "seed %s cpu_s %s cos %s" "$seed" "$(deck_cpu offset.sp)" "$(figure cos found.txt)"
            printf " idle_64_mv %s idle_trimmed_mv %s" "$(figure idle_64_mv found.txt)" "$(figure idle_trimmed_mv found.txt)"
            if [ "$with_gain" = 1 ]; then
                printf " shifted_cos %s idle_shifted_mv %s" "$(figure shifted_cos found.txt)" \
                    "$(figure idle_shifted_mv found.txt)"
            fi
            for slicer in d0 d1 e0 e1; do
                printf " level_%s %s residual_mv_%s %s" "$slicer" "$(figure "level_$slicer" found.txt)" \
                    "$slicer" "$(figure "residual_mv_$slicer" residual.txt)"
                [ "$with_gain" = 1 ] && printf " shifted_level_%s %s" "$slicer" "$(figure "shifted_level_$slicer" found.txt)"
            done
            printf "\n"
        } > line.tmp
        mv line.tmp line.txt
    ) > "$work/seed.out" 2>&1
}

# The operating point of the deck without mismatch is every seed's nodeset, so that a seed finds
# its own in a few Newton iterations rather than by gmin or source stepping. KLU missed an
# operating point that ngspice's own solver finds on one seed, so a failed one is tried without it.
start_point=$SIGNOFF_DIR/start/nodeset.inc
find_start_point() {
    local work=$SIGNOFF_DIR/start with_gain=0
    mkdir -p "$work"
    cd "$work"
    schedule
    read -r drop low fine high top stop_ps ramp_from <<< "$(ramp_times)"
    far_end > far_end.inc
    {
        deck_head "slicer offset: operating point without mismatch, the nodeset of every seed" \
            "$accuracy" "$method" "$slicer_shunt"
        seed_circuit
        echo ".control"
        echo "op"
        echo "wrnodev start.ic"
        echo "rusage all"
        echo ".endc"
        echo ".end"
    } > start.sp
    rm -f start.ic
    ngspice -b start.sp > start.log 2>&1 || true
    if [ ! -s start.ic ] || grep -q 'aborted' start.log; then
        rm -f start.ic
        cp start.log start_klu.log
        sed -i -E '/^\.option/ s/ klu( |$)/\1/' start.sp
        ngspice -b start.sp > start.log 2>&1 || true
    fi
    [ -s start.ic ] && ! grep -q 'aborted' start.log || fail "no operating point without mismatch, see $work/start.log"
    cpu_seconds start.log > start.cpu
    if [ -f start_klu.log ] && grep -q '^Total analysis time' start_klu.log; then
        cpu_seconds start_klu.log >> start.cpu
    fi
    awk '$1 == ".ic" && $2 !~ /#/ { sub(/^\.ic/, ".nodeset"); print }' start.ic > nodeset.inc
    [ -s nodeset.inc ] || fail "the operating point without mismatch gave no node voltages"
    cd "$SIGNOFF_DIR"
}
find_start_point

# Seeds run as separate ngspice processes of one thread each, two at a time, so that a run
# of 20 seeds does not hold up the end of the sign-off run; the figures do not depend on the order.
parallel=${SLICER_OFFSET_JOBS:-2}
for seed in $seeds; do
    while (( $(jobs -rp | wc -l) >= parallel )); do wait -n || true; done
    run_seed "$seed" &
done
wait || true

echo "start cpu_s $(deck_cpu "$SIGNOFF_DIR/start/start.sp")" > seeds.txt
for seed in $seeds; do
    line=$SIGNOFF_DIR/seed_$seed/line.txt
    [ -s "$line" ] || { cat "$SIGNOFF_DIR/seed_$seed/seed.out" >&2; fail "seed $seed failed, see $SIGNOFF_DIR/seed_$seed"; }
    cat "$line" >> seeds.txt
done

"$bin/slicer_offset_summary" seeds.txt seed_table.txt > summary.txt || fail "the summary of seeds.txt failed"
cat summary.txt

# a flip beyond the ramp enters the figure as the end of the ramp, so the figure is then a bound
unbracketed=0
for seed in $seeds; do
    count=$(figure unbracketed "$SIGNOFF_DIR/seed_$seed/residual.txt") || exit 1
    unbracketed=$(( unbracketed + count ))
done
echo "unbracketed_slicers = $unbracketed"
[ "$unbracketed" -eq 0 ] || echo "slicer_offset: $unbracketed flips lie beyond the ramp, so residual_mv is a lower bound" >&2
