#!/bin/bash
# bench slicer_history: the flip of a slicer after 16 periods of +50 mV and after 16 periods of
# -50 mV at its input, among its lane neighbours, at three trim levels
set -euo pipefail

root=$(pwd)
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}"
bin=$root/build/bin
summary=$bin/slicer_history_summary
[ -x "$summary" ] || { echo "slicer_history: $summary is missing; run make first" >&2; exit 2; }
cd "$SIGNOFF_DIR"
source "$root/benches/characterise/lib.sh"
source "$root/benches/slicer/common_mode.sh"

fail() {
    echo "slicer_history: $*" >&2
    exit 1
}

# d0 and d1, half a period apart, are measured in the same test period, and e0 and e1 between
# them stay at level 64 and see the line at its history value, so that no neighbour decides near
# its flip just before a measured sample. Set 0 puts d0 and d1 near the two ends of the trim range,
# set 1 both at level 64.
targets=(d0 d1)
target_quarter=(0 2)
set_levels=("${SLICER_HISTORY_LOW:-4} ${SLICER_HISTORY_HIGH:-123}" "64 64")
history_mv=50
history_periods=16
first_halvings=10
first_window_mv=200
halvings=${SLICER_HISTORY_HALVINGS:-6}
window_mv=6

vcm=$(ctle_common_mode) || fail "no CTLE common mode"
rload=$(sed -nE 's/^\.subckt ctle_stage .* rload=([0-9.]+).*/\1/p' "$root/circuits/ctle_stage.sp")
[ -n "$rload" ] || fail "no default rload in circuits/ctle_stage.sp"

require_lines 'xslicer_(d0|d1|e0|e1)' 4
require_lines 'xretime_(d0|d1|e0a|e1)' 4
require_lines 'cw_ctle[pn]' 2

# The search is written out in full, one stop at each change of the line, because ngspice's
# control language has no functions. Each stop must lie ahead of the time reached.
period_ps=125
d0_sample_ps=105
started=0
ps() { awk -v t="$1" 'BEGIN { printf "%.2fp", t }'; }
advance() {
    echo "delete all"
    echo "stop when time = $(ps "$1")"
    if (( started )); then echo "resume"; else echo "tran 4p $(ps "$stop_ps")"; started=1; fi
    echo "let reached = time[length(time) - 1]"
    echo "if reached lt $(ps "$1") - 0.1p"
    echo "  echo \"slicer_history: transient stopped at \$&reached\""
    echo "  rusage all"
    echo "  quit 1"
    echo "end"
}
line_to() {
    echo "let value_p = vcm + ($1)/2"
    echo "let value_n = vcm - ($1)/2"
    echo "alter vlinep dc = \$&value_p"
    echo "alter vlinen dc = \$&value_n"
}
# reads target $1's decision at time $2 into "one", 1 for q high
read_decision() {
    echo "let decision = -1"
    echo "meas tran decision find v(${targets[$1]}) at=$(ps "$2")"
    echo "if decision lt -0.5"
    echo "  echo \"slicer_history: no decision of ${targets[$1]} at $(ps "$2")\""
    echo "  quit 1"
    echo "end"
    echo "let one = decision gt $SIGNOFF_VDD/2"
}
sample_ps() { awk -v d="$d0_sample_ps" -v p="$period_ps" -v n="$1" -v t="$2" 'BEGIN { print d + n * p + t * p / 4 }'; }

sets=${#set_levels[@]}
blocks=$(( 2 * sets * halvings ))
stop_ps=$(awk -v d="$d0_sample_ps" -v p="$period_ps" -v n="$(( sets * (first_halvings + 1) + blocks * (history_periods + 1) + 2 ))" 'BEGIN { print d + n * p }')

# trim sources of both measured slicers at the levels of a set
set_trims() {
    local levels=(${set_levels[$1]}) target
    for target in 0 1; do trim_alters "${targets[$target]}" "${levels[$target]}"; done
}

# bisection index of a target in a set
slot() { echo $(( 2 * $1 + $2 )); }

control() {
    echo "let vcm = $vcm"
    echo "let first_low = unitvec($(( 2 * sets ))) * -${first_window_mv}e-3"
    echo "let first_high = unitvec($(( 2 * sets ))) * ${first_window_mv}e-3"
    echo "let test = unitvec($(( 2 * sets ))) * 0"

    # phase 1: a first flip of each target, one test a period, read 99 ps after its sample
    local set step target t i period=0
    for (( set = 0; set < sets; set++ )); do
        echo "* first flips of set $set"
        for (( step = 0; step <= first_halvings; step++ )); do
            for target in 0 1; do
                i=$(slot "$set" "$target")
                t=$(sample_ps "$period" "${target_quarter[$target]}")
                advance "$(awk -v t="$t" 'BEGIN { print t - 25 }')"
                if (( step == 0 && target == 0 )); then set_trims "$set"; fi
                if (( step > 0 )); then
                    read_decision "$target" "$(awk -v t="$t" -v p="$period_ps" 'BEGIN { print t - p + 99 }')"
                    echo "if one gt 0"
                    echo "  let first_high[$i] = test[$i]"
                    echo "else"
                    echo "  let first_low[$i] = test[$i]"
                    echo "end"
                fi
                if (( step < first_halvings )); then
                    echo "let test[$i] = (first_low[$i] + first_high[$i])/2"
                    line_to "test[$i]"
                    advance "$(awk -v t="$t" 'BEGIN { print t + 6.25 }')"
                    line_to 0
                fi
            done
            period=$(( period + 1 ))
        done
    done
    echo "let first = (first_low + first_high)/2"
    for sign in positive negative; do
        echo "let low_$sign = first - ${window_mv}e-3"
        echo "let high_$sign = first + ${window_mv}e-3"
    done

    # phase 2: blocks of 16 periods at +50 or -50 mV and a test period; the history starts just
    # after the last sample of the test period before and the decisions of that test are read
    # early in the new history
    local block sign history test_period previous="" previous_set=0 bit
    local start_period=$period
    block=0
    for (( bit = 0; bit <= halvings; bit++ )); do
        for (( set = 0; set < sets; set++ )); do
            for sign in positive negative; do
                echo "* block $block"
                if (( block == 0 )); then
                    t=$(sample_ps "$start_period" 0)
                    advance "$(awk -v t="$t" -v p="$period_ps" 'BEGIN { print t - p / 4 - 25 }')"
                fi
                if (( bit < halvings )); then
                    set_trims "$set"
                    line_to "$([ "$sign" = positive ] && echo "${history_mv}e-3" || echo "-${history_mv}e-3")"
                else
                    line_to 0
                fi
                if [ -n "$previous" ]; then
                    advance "$(awk -v t="$(sample_ps "$start_period" 1)" 'BEGIN { print t + 15 }')"
                    for target in 0 1; do
                        i=$(slot "$previous_set" "$target")
                        read_decision "$target" "$(awk -v t="$(sample_ps $(( start_period - 1 )) "${target_quarter[$target]}")" 'BEGIN { print t + 99 }')"
                        echo "if one gt 0"
                        echo "  let high_$previous[$i] = test[$i]"
                        echo "else"
                        echo "  let low_$previous[$i] = test[$i]"
                        echo "end"
                    done
                fi
                if (( bit == halvings )); then break 3; fi
                test_period=$(( start_period + history_periods ))
                for target in 0 1; do
                    i=$(slot "$set" "$target")
                    t=$(sample_ps "$test_period" "${target_quarter[$target]}")
                    advance "$(awk -v t="$t" 'BEGIN { print t - 25 }')"
                    echo "let test[$i] = (low_$sign[$i] + high_$sign[$i])/2"
                    line_to "test[$i]"
                    advance "$(awk -v t="$t" 'BEGIN { print t + 6.25 }')"
                    (( target == 1 )) || line_to "$([ "$sign" = positive ] && echo "${history_mv}e-3" || echo "-${history_mv}e-3")"
                done
                previous=$sign
                previous_set=$set
                start_period=$(( test_period + 1 ))
                block=$(( block + 1 ))
            done
        done
    done

    echo "rusage all"
    echo "let reached_time = time[length(time) - 1]"
    echo "echo \"reached_time = \$&reached_time\""
    for (( set = 0; set < sets; set++ )); do
        local levels=(${set_levels[$set]})
        for target in 0 1; do
            i=$(slot "$set" "$target")
            echo "let first_mv = 1000*first[$i]"
            echo "let after_positive = 1000*(low_positive[$i] + high_positive[$i])/2"
            echo "let after_negative = 1000*(low_negative[$i] + high_negative[$i])/2"
            echo "let bracket = 1000*max(high_positive[$i] - low_positive[$i], high_negative[$i] - low_negative[$i])"
            echo "let edge = (low_positive[$i] le first[$i] - ${window_mv}e-3) or (high_positive[$i] ge first[$i] + ${window_mv}e-3) or (low_negative[$i] le first[$i] - ${window_mv}e-3) or (high_negative[$i] ge first[$i] + ${window_mv}e-3)"
            echo "echo \"slicer ${targets[$target]}_level${levels[$target]} first_mv \$&first_mv after_positive_mv \$&after_positive after_negative_mv \$&after_negative bracket_mv \$&bracket at_window_edge \$&edge\""
        done
    done
    echo "echo \"done = 1\""
}

# Every slicer samples the line on its own phase, d0 at 105 ps + n x 125 ps and e0, d1 and e1 a
# quarter period apart. A test holds the line at a target's test value from just after the
# previous slicer's sample to just after its own, so each target has a test value of its own in one
# period, and the line settles within about 5 ps behind the CTLE's output resistance.
{
    deck_head "slicer history: flips after 16 periods of +50 mV and of -50 mV, three slicers at three trim levels" "$slicer_accuracy" gear "$slicer_shunt"
    echo ".include $root/benches/phases.sp"
    echo "Vdd vdd 0 {vdd}"
    echo "Vss vss 0 0"
    echo "xphases clk_dp ph1 clk_rp ph3 clk_ep ph5 ph6 ph7 clk_dn ph9 clk_rn ph11 clk_en ph13 ph14 ph15 phase_source16 start=100p"

    echo "* the line from a source behind the CTLE's output resistance"
    echo "Vlinep linep_drive 0 dc $vcm"
    echo "Vlinen linen_drive 0 dc $vcm"
    echo "Rlinep linep_drive ctlep {${rload}*rscale}"
    echo "Rlinen linen_drive ctlen {${rload}*rscale}"
    for slicer in d0 d1 e0 e1; do trim_sources "$slicer" 64; done

    # the lane's lines, slicer trims widened to seven pins where the lane still has six
    lane_lines 'cw_ctle[pn]|xslicer_(d0|d1|e0|e1)|cw_clk_(dp|dn|ep|en)|cw_[de][01](_b)?|xretime_(d0|d1|e0a|e1)|cw_(d0_r|d1_r|e0_ab|e1_r)' |
        sed -E 's/ (t[de][01]_)5 (vdd )/ \15 \16 \2/'
    echo ".control"
    control
    echo ".endc"
    echo ".end"
} > history.sp

run_deck history.sp searched "4p 3p"
{
    for (( set = 0; set < sets; set++ )); do
        levels=(${set_levels[$set]})
        for target in 0 1; do echo "level ${targets[$target]}_level${levels[$target]} ${levels[$target]}"; done
    done
    grep '^slicer ' history.log
} > history_flips.txt
figures=$("$summary" history_flips.txt) || fail "history_flips.txt could not be read"
awk '{ print $1 " = " $2 }' <<< "$figures"
edges=$(awk '$1 == "window_edges" { print $2 }' <<< "$figures")
# a flip at the edge of its window is somewhere beyond it, so the change is not known
[ "$edges" = 0 ] || fail "$edges flips left their search window of +-${window_mv} mV about the first flip, see history.log"
echo "ctle_common_mode_v = $vcm"
echo "cpu_s = $(deck_cpu history.sp)"
