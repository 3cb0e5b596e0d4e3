#!/bin/bash
# bench slicer_offset: for each mismatch seed, one ngspice run of the front end and the four
# slicers that searches every trim with the line idle and then measures each slicer's residual
# offset on a slow far-end ramp
set -euo pipefail

root=$(pwd)
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_RSCALE:?}" "${SIGNOFF_CSCALE:?}"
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

# seed 1 is the lane's seed
seeds=${SLICER_OFFSET_SEEDS:-$(seq 1 20)}
boost=$(cat "$root/benches/lane/boost_code")

# Search: every trial is judged by the majority of three decisions, as the logic judges it by its
# ones count, because near its flip a slicer's decisions are mixed over a band of a few mV and one
# decision can fall either way. The first trial votes on the second to fourth decisions. Each later
# trial moves the level by 16, 8, 4, 2 and 1 and is held until the trim ladders, which settle with
# a time constant of about 270 ps at typical and scale with rscale and cscale, are within 0.15 level
# of it, and then for the two more decisions of its vote.
first_periods=4
votes=3
ladder_ps=$(awk -v r="$SIGNOFF_RSCALE" -v c="$SIGNOFF_CSCALE" 'BEGIN { print 270 * r * c }')
hold_periods=()
for move in 16 8 4 2 1; do
    hold_periods+=($(awk -v tau="$ladder_ps" -v m="$move" -v v="$votes" 'BEGIN {
        n = (tau * log(m / 0.15) + 65) / 125; printf "%d", (n == int(n) ? n : int(n) + 1) + v - 1 }'))
done
declare -A clock_edge_ps=([d0]=105 [e0]=136.25 [d1]=167.5 [e1]=198.75)
read_ps() {
    awk -v e="${clock_edge_ps[$1]}" -v n="$2" 'BEGIN { printf "%.2f", e + (n - 1) * 125 + 65 }'
}
read_periods=($first_periods)
for hold in "${hold_periods[@]}"; do read_periods+=($(( ${read_periods[-1]} + hold ))); done
search_end_ps=$(read_ps e1 "${read_periods[5]}")

# Residual: the far end steps down at the end of the search and rests for three periods, then
# ramps up in three parts, a fine ramp of 20 periods over about +-12 mV at the CTLE output between
# two coarse ramps of three periods that reach about +-60 mV, and rests again for three periods,
# because the channel's slow tail leaves the CTLE output well short of the far end at the end of
# the ramp. A flip far from the idle level thus still gives a figure, and one beyond 12 mV reads
# beyond 12 mV.
ctle_gain=0.7
fine_mv=12
coarse_mv=60
down_ps=$(awk -v t="$search_end_ps" 'BEGIN { printf "%.0f", t + 10 }')
ramp_from_ps=$(( down_ps + 100 + 3 * 125 ))
fine_from_ps=$(( ramp_from_ps + 3 * 125 ))
fine_to_ps=$(( fine_from_ps + 20 * 125 ))
ramp_to_ps=$(( fine_to_ps + 3 * 125 ))
stop_ps=$(( ramp_to_ps + 3 * 125 + 100 ))

# the 6-bit code of each trim is set from the level in level_<slicer>: bit 5 is the complement of
# the level's bit 5, and bits 4..0 are the level's own bits for a positive sign and their
# complement for a negative one
level_alters() {
    local slicer=$1 i
    echo "let sign = floor(level_$slicer/32)"
    echo "let bit = (1 - sign)*$SIGNOFF_VDD"
    echo "alter vt${slicer}_5 dc = \$&bit"
    for i in 0 1 2 3 4; do
        echo "let level_bit = floor(level_$slicer/$(( 1 << i ))) % 2"
        echo "let bit = (level_bit*sign + (1 - level_bit)*(1 - sign))*$SIGNOFF_VDD"
        echo "alter vt${slicer}_$i dc = \$&bit"
    done
}

# Every slicer tries one level bit at a time from the top, starting at level 32, and keeps it
# when most of its decisions are 0, since a higher level lowers the flip. The four searches run a
# quarter period apart, each on its own clock. The chosen levels go to a file of their own, because
# in the log ngspice's messages on stderr can split a line of its buffered output.
search_control() {
    local step slicer events time vote started=0
    echo "echo \"* levels chosen by the search\" > levels.txt"
    for slicer in d0 d1 e0 e1; do
        echo "let kept_$slicer = 0"
        echo "let level_$slicer = 32"
        echo "let ones_$slicer = 0"
    done
    events=$(for step in 0 1 2 3 4 5; do
        for slicer in d0 e0 d1 e1; do
            for vote in $(seq $(( votes - 1 )) -1 0); do
                echo "$(read_ps "$slicer" $(( read_periods[step] - vote ))) $step $slicer $vote"
            done
        done
    done | sort -n -k1,1)
    while read -r time step slicer vote; do
        echo "delete all"
        echo "stop when time > ${time}p"
        if (( started == 0 )); then
            echo "tran 5p ${stop_ps}p"
            started=1
        else
            echo "resume"
        fi
        echo "if v($slicer)[length(time) - 1] gt $SIGNOFF_VDD/2"
        echo "  let ones_$slicer = ones_$slicer + 1"
        echo "end"
        (( vote == 0 )) || continue
        echo "if ones_$slicer lt $votes/2"
        echo "  let kept_$slicer = level_$slicer"
        echo "end"
        echo "let ones_$slicer = 0"
        if (( step < 5 )); then
            echo "let level_$slicer = kept_$slicer + $(( 16 >> step ))"
        else
            echo "let level_$slicer = kept_$slicer"
            echo "echo \"level_$slicer = \$&level_$slicer\" >> levels.txt"
        fi
        level_alters "$slicer"
    done <<< "$events"
    echo "delete all"
    echo "resume"
}

# the coupling capacitors of the board pass every change of the far end and block its own level
far_end() {
    local leg sign
    echo ".subckt far_end outp outn"
    for leg in p n; do
        sign=$([ $leg = p ] && echo 1 || echo -1)
        awk -v s="$sign" -v g="$ctle_gain" -v fine="$fine_mv" -v coarse="$coarse_mv" -v leg="$leg" \
            -v t="$down_ps $ramp_from_ps $fine_from_ps $fine_to_ps $ramp_to_ps" 'BEGIN {
            split(t, at, " ")
            a = s * fine / g * 1e-3
            b = s * coarse / g * 1e-3
            printf "Vfar%s source%s 0 pwl(0 0 %dp 0 %dp %g %dp %g %dp %g %dp %g %dp %g)\n", leg, leg, at[1], at[1] + 100,
                -b, at[2], -b, at[3], -a, at[4], a, at[5], b }'
        echo "Rfar$leg source$leg out$leg 50"
    done
    echo ".ends far_end"
}

# one seed: the lane's front end with the board channel, the four slicers with their clock, input
# and output wires as in the lane, no retimers, and the lane's clocks from the bench phases
# A transient that stops with a time step too small leaves the control lines to run on, so "done"
# is printed only at the last time point, and run_deck then repeats the seed at the next step limit.
seed_deck() {
    local slicer i
    deck_head "slicer offset: trim search and residual through the front end, mismatch seed $seed" \
        "$slicer_accuracy" gear "$slicer_shunt"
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
    for slicer in d0 d1 e0 e1; do trim_sources "$slicer" 0; done
    lane_lines 'xfront|cw_ctle[pn]|xslicer_(d0|d1|e0|e1)|cw_clk_(dp|dn|ep|en)|cw_[de][01](_b)?'
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "* alters"
    search_control
    echo "rusage all"
    echo "wrdata offset_waves.txt v(ctlep) v(ctlen) v(d0) v(d1) v(e0) v(e1) v(clk_dp) v(clk_dn) v(clk_ep) v(clk_en)"
    echo "let reached_time = time[length(time) - 1]"
    echo "echo \"reached_time = \$&reached_time\""
    echo "if reached_time ge ${stop_ps}e-12*0.999"
    echo '  echo "done = 1"'
    echo "end"
    echo ".endc"
    echo ".end"
}

require_lines 'xslicer_(d0|d1|e0|e1)' 4
require_lines 'cw_ctle[pn]' 2
# one seed in its own folder, its line of figures in line.txt once it has run through
run_seed() {
    local seed=$1 work=$SIGNOFF_DIR/seed_$1
    mkdir -p "$work"
    (
        cd "$work"
        rm -f line.txt
        far_end > far_end.inc
        seed_deck > offset.sp
        apply_mismatch offset.sp
        run_deck offset.sp "${stop_ps}e-12" "5p 3p"
        ! grep -q '^Error' offset.log || fail "ngspice reported an error for seed $seed, see offset.log"
        "$bin/char_residual" offset_waves.txt --vdd "$SIGNOFF_VDD" --idle-from-ps 225 --idle-to-ps "$search_end_ps" \
            --ramp-from-ps "$ramp_from_ps" > residual.txt || fail "the residual scan of seed $seed failed"
        {
            printf "seed %s cpu_s %s" "$seed" "$(deck_cpu offset.sp)"
            for slicer in d0 d1 e0 e1; do
                printf " level_%s %s residual_mv_%s %s" "$slicer" "$(figure "level_$slicer" levels.txt)" \
                    "$slicer" "$(figure "residual_mv_$slicer" residual.txt)"
            done
            printf "\n"
        } > line.tmp
        mv line.tmp line.txt
    ) > "$work/seed.out" 2>&1
}

# Seeds run as separate ngspice processes of one thread each, two at a time, so that a run
# of 20 seeds does not hold up the end of the sign-off run; the figures do not depend on the order.
parallel=${SLICER_OFFSET_JOBS:-2}
for seed in $seeds; do
    while (( $(jobs -rp | wc -l) >= parallel )); do wait -n || true; done
    run_seed "$seed" &
done
wait || true

: > seeds.txt
for seed in $seeds; do
    line=$SIGNOFF_DIR/seed_$seed/line.txt
    [ -s "$line" ] || { cat "$SIGNOFF_DIR/seed_$seed/seed.out" >&2; fail "seed $seed failed, see $SIGNOFF_DIR/seed_$seed"; }
    cat "$line" >> seeds.txt
done

"$bin/slicer_offset_summary" seeds.txt seed_table.txt > summary.txt || fail "the summary of seeds.txt failed"
cat summary.txt
