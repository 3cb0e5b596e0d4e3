#!/bin/bash
# bench slicer_history: the flip of a slicer after periods of +50 mV and of -50 mV at its input,
# among its lane neighbours, at three trim levels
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

# d0 and d1 are measured, and e1 and e0 sample a quarter period before each of them. Set 0 puts
# d0 and d1 near the two ends of the trim range and set 1 both at level 64. The neighbours sit
# near the ends in both sets (e0 at level 4, e1 at level 123), so that each makes the same decision
# at every sample and its kick on the line is the same after both histories.
slicers=(d0 d1 e0 e1)
targets=(d0 d1)
target_quarter=(0 2)
set_levels=("${SLICER_HISTORY_LOW:-4} ${SLICER_HISTORY_HIGH:-123} 4 123" "64 64 4 123")
history_mv=50
history_periods=${SLICER_HISTORY_PERIODS:-16}
first_halvings=7
first_window_mv=128
reach_mv=200
rounds=${SLICER_HISTORY_ROUNDS:-7}
first_step_mv=1
step_limits=${SLICER_HISTORY_STEPS:-4p 3p}
# At reltol 3e-4 a flip near the ends of the trim range moved by 7 mV against a run whose steps the
# charge error set, and the change with the history by 0.67 mV. At 1e-4 the change moved by 0.03 mV.
accuracy=${SLICER_HISTORY_ACCURACY:-reltol=1e-4}

vcm=$(ctle_common_mode) || fail "no CTLE common mode"
rload=$(sed -nE 's/^\.subckt ctle_stage .* rload=([0-9.]+).*/\1/p' "$root/circuits/ctle_stage.sp")
[ -n "$rload" ] || fail "no default rload in circuits/ctle_stage.sp"

require_lines 'xslicer_(d0|d1|e0|e1)' 4
require_lines 'xretime_(d0|d1|e0a|e1)' 4
require_lines 'cw_ctle[pn]' 2

# A measured slicer's test value is put on the line 46 ps ahead of its sample and kept until 16 ps
# after it. Behind the CTLE's resistance the line settles with a time constant of up to 6.5 ps
# (ss_0p665v_125c, doubled wires), and there a change of the line up to 12 ps after the clock
# still moves the decision.
period_ps=125
d0_sample_ps=105
hold_ps=16
read_ps=99
started=0
ps() { awk -v t="$1" 'BEGIN { printf "%.2fp", t }'; }
sample_ps() { awk -v d="$d0_sample_ps" -v p="$period_ps" -v n="$1" -v q="$2" 'BEGIN { print d + n * p + q * p / 4 }'; }
after() { awk -v t="$1" -v d="$2" 'BEGIN { print t + d }'; }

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

history_line() {
    line_to "$([ "$1" = 0 ] && echo "${history_mv}e-3" || echo "-${history_mv}e-3")"
}

# target $1's decision at time $2 into "one", 1 for q high
read_decision() {
    echo "let decision = -1"
    echo "meas tran decision find v(${targets[$1]}) at=$(ps "$2")"
    echo "if decision lt -0.5"
    echo "  echo \"slicer_history: no decision of ${targets[$1]} at $(ps "$2")\""
    echo "  quit 1"
    echo "end"
    echo "let one = decision gt $SIGNOFF_VDD/2"
}

set_trims() {
    local levels=(${set_levels[$1]}) k
    for k in 0 1 2 3; do trim_alters "${slicers[$k]}" "${levels[$k]}"; done
}

# first flips of set 0 by bisection, each test after a period of the line at 0
first_slot() { echo $(( 2 * $1 + $2 )); }

first_update() {
    echo "if one gt 0"
    echo "  let first_high[$1] = first_test[$1]"
    echo "else"
    echo "  let first_low[$1] = first_test[$1]"
    echo "end"
}

# flips after the history, searched from the first flip (or 0) outwards in steps that double until a
# decision of each side brackets the flip, then by halving
slot() { echo $(( 4 * $1 + 2 * $2 + $3 )); }

update() {
    echo "if one gt 0"
    echo "  let high[$1] = test[$1]"
    echo "  let high_found[$1] = 1"
    echo "else"
    echo "  let low[$1] = test[$1]"
    echo "  let low_found[$1] = 1"
    echo "end"
}

next_test() {
    echo "if low_found[$1] + high_found[$1] gt 1.5"
    echo "  let test[$1] = (low[$1] + high[$1])/2"
    echo "else"
    echo "  if high_found[$1] gt 0.5"
    echo "    let test[$1] = high[$1] - step[$1]"
    echo "  else"
    echo "    let test[$1] = low[$1] + step[$1]"
    echo "  end"
    echo "  if abs(test[$1]) gt ${reach_mv}e-3"
    echo "    let test[$1] = sgn(test[$1]) * ${reach_mv}e-3"
    echo "  end"
    echo "  let step[$1] = 2*step[$1]"
    echo "end"
}

sets=${#set_levels[@]}
blocks=$(( 2 * sets * rounds ))
stop_ps=$(sample_ps $(( 2 * first_halvings + blocks * (history_periods + 1) + 3 )) 0)

# the test of the last block, read in the next one: kind, set, sign, test period
pending=()

read_pending() {
    local target=$1
    (( ${#pending[@]} )) || return 0
    read_decision "$target" "$(after "$(sample_ps "${pending[3]}" "${target_quarter[$target]}")" "$read_ps")"
    if [ "${pending[0]}" = first ]; then
        first_update "$(first_slot "${pending[1]}" "$target")"
    else
        update "$(slot "${pending[1]}" "${pending[2]}" "$target")"
    fi
}

# One block: the set's trims and the line at the block's level for its periods, then a test
# period. Each test value goes on the line 46 ps ahead of its sample.
# p is the block's first period and moves past its test period.
block() {
    local kind=$1 set=$2 sign=$3 periods=$4 round=$5 target i k t test_period
    advance "$(after "$(sample_ps $(( p - 1 )) 2)" "$hold_ps")"
    set_trims "$set"
    if [ "$kind" = first ]; then line_to 0; else history_line "$sign"; fi
    test_period=$(( p + periods ))
    for target in 0 1; do
        t=$(sample_ps "$test_period" "${target_quarter[$target]}")
        advance "$(after "$t" $(( hold_ps - period_ps / 2 )))"
        read_pending "$target"
        k=$(first_slot "$set" "$target")
        if [ "$kind" = first ]; then
            echo "let first_test[$k] = (first_low[$k] + first_high[$k])/2"
            line_to "first_test[$k]"
        else
            i=$(slot "$set" "$sign" "$target")
            if (( round == 0 )); then
                echo "let test[$i] = (first_low[$k] + first_high[$k])/2"
                echo "let low[$i] = test[$i]"
                echo "let high[$i] = test[$i]"
            else
                next_test "$i"
            fi
            line_to "test[$i]"
        fi
    done
    pending=("$kind" "$set" "$sign" "$test_period")
    p=$(( test_period + 1 ))
}

control() {
    local set target sign round k i positive negative levels
    local width=$(( 2 * sets )) slots=$(( 4 * sets ))
    echo "let vcm = $vcm"
    echo "let first_low = unitvec($width) * 0"
    echo "let first_high = unitvec($width) * 0"
    echo "let first_test = unitvec($width) * 0"
    for target in 0 1; do
        echo "let first_low[$(first_slot 0 "$target")] = -${first_window_mv}e-3"
        echo "let first_high[$(first_slot 0 "$target")] = ${first_window_mv}e-3"
    done
    for name in low high test low_found high_found; do echo "let $name = unitvec($slots) * 0"; done
    echo "let step = unitvec($slots) * ${first_step_mv}e-3"

    # level 64 sits within a few mV of zero at every corner, so set 1 starts its search at 0
    p=1
    for (( k = 0; k < first_halvings; k++ )); do
        echo "* first flips of set 0, halving $k"
        block first 0 0 1 0
    done
    for (( round = 0; round < rounds; round++ )); do
        for (( set = 0; set < sets; set++ )); do
            for sign in 0 1; do
                echo "* round $round, set $set, $([ "$sign" = 0 ] && echo positive || echo negative) history"
                block history "$set" "$sign" "$history_periods" "$round"
            done
        done
    done
    advance "$(after "$(sample_ps $(( p - 1 )) 2)" "$hold_ps")"
    line_to 0
    advance "$(after "$(sample_ps $(( p - 1 )) 2)" "$(( read_ps + 1 ))")"
    for target in 0 1; do read_pending "$target"; done

    echo "rusage all"
    echo "let reached_time = time[length(time) - 1]"
    echo "echo \"reached_time = \$&reached_time\""
    for (( set = 0; set < sets; set++ )); do
        levels=(${set_levels[$set]})
        for target in 0 1; do
            k=$(first_slot "$set" "$target")
            positive=$(slot "$set" 0 "$target")
            negative=$(slot "$set" 1 "$target")
            echo "let start_mv = 500*(first_low[$k] + first_high[$k])"
            echo "let after_positive = 500*(low[$positive] + high[$positive])"
            echo "let after_negative = 500*(low[$negative] + high[$negative])"
            echo "let bracket_positive = abs(high[$positive] - low[$positive])"
            echo "let bracket_negative = abs(high[$negative] - low[$negative])"
            echo "let bracket = 500*(bracket_positive + bracket_negative + abs(bracket_positive - bracket_negative))"
            echo "let unbracketed = (2 - low_found[$positive]*high_found[$positive] - low_found[$negative]*high_found[$negative]) gt 0.5"
            echo "echo \"slicer ${targets[$target]}_level${levels[$target]} start_mv \$&start_mv after_positive_mv \$&after_positive after_negative_mv \$&after_negative bracket_mv \$&bracket unbracketed \$&unbracketed\""
        done
    done
    echo "echo \"done = 1\""
}

{
    deck_head "slicer history: flips after periods of +50 mV and of -50 mV, two slicers at three trim levels among their neighbours" "$accuracy" gear "$slicer_shunt"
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

    lane_lines 'cw_ctle[pn]|xslicer_(d0|d1|e0|e1)|cw_clk_(dp|dn|ep|en)|cw_[de][01](_b)?|xretime_(d0|d1|e0a|e1)|cw_(d0_r|d1_r|e0_ab|e1_r)'
    echo ".control"
    echo "save v(d0) v(d1)"
    control
    echo ".endc"
    echo ".end"
} > history.sp

run_deck history.sp searched "$step_limits"
{
    for (( set = 0; set < sets; set++ )); do
        levels=(${set_levels[$set]})
        for target in 0 1; do echo "level ${targets[$target]}_level${levels[$target]} ${levels[$target]}"; done
    done
    grep '^slicer ' history.log
} > history_flips.txt
figures=$("$summary" history_flips.txt) || fail "history_flips.txt could not be read"
awk '{ print $1 " = " $2 }' <<< "$figures"
unbracketed=$(awk '$1 == "unbracketed" { print $2 }' <<< "$figures")
# a flip without a decision on each side is beyond the search's reach, so the change is not known
[ "$unbracketed" = 0 ] || fail "$unbracketed flips were not bracketed by the search, see history.log"
echo "ctle_common_mode_v = $vcm"
echo "cpu_s = $(deck_cpu history.sp)"
